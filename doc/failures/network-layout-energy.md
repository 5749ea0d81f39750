# Network: extracted wiring over the drive budget

## What failed

With the extracted network in both instances, the regulation bench at tt and 100 uA gave 54.10 % efficiency against the row's 55 %. The schematic network, which no longer carries wire loads, gives 56.30 % in the same run. On the network bench the drive came to about 13.8 pJ a transfer against the 10 pJ of the power budget.

## Cause

The wiring of the nets that swing from 0 to vin in every transfer is two to four times the former estimates. The four gate nets carry 181 fF against 60 fF, and each net between the phase logic and the drivers about 13 fF against 3 fF. The extra load also slows the logic (fire to g34 falling takes 5.5 ns against 2.9 ns), which adds crowbar current in the driver stages. In all the extracted network draws 1.75 pC a transfer more from vin than the schematic: 0.84 pC for the gate nets, 0.54 pC for the logic nets and 0.52 pC for the plates' parasitics.

## Fix

The gate lanes now stop at the driver band, and the metal4 risers alone carry the gate nets to the other bands. This took 23 fF off the gate nets and raised the efficiency from 53.98 % to 54.10 %. The rest is open. The row needs about 2.2 pJ a transfer less (5 uW at 2.3 M transfers/s), and 57 % needs about 6.8 pJ less, from the network or elsewhere in a transfer.

## Run

`signoff sim signoff/maevolt.toml regulation --corner tt --at iload=100u --samples 0` with and without `--schematic` (run folders reg_tt, reg_tt2 and reg_tt_schematic), and the network bench at tt on copies of the extracted netlist with groups of wiring capacitors left out (run folder attrib2). doc/layout.md gives the figures.
