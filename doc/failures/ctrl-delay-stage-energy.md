# Controller: MIM-loaded delay chain costs the most energy

## What failed

The controller's chain of 45 clkdlybuf4s50_1 stages, each with a 100 fF MIM load, took 8.1 pJ a transfer on the rail at tt. It was the largest single loss of the converter, and the efficiency at 100 uA met its 55 % limit by 0.01 %. The MIM loads also kept the controller out of reach of the stock flow, which places kit cells only.

## Cause

Every transfer swung 4.5 pF of MIM load across the rail twice, once down the chain and once back.

## Fix

T_p and T_r now come from a 13-stage ring of a2111oi_0 cells that runs only while a transfer or its re-arm time is in progress, and a 3-bit Johnson counter of its laps. The a2111oi_0 is used as an inverter with three of its inputs tied low, because its four series pfets give a small cell a slow rising edge. The controller uses sky130_fd_sc_hd cells only and takes about 3 pJ a transfer (see the controller note for the figures at each corner).

## Run

`signoff sim signoff/maevolt.toml ctrl --corner tt`, figure energy_pj.
