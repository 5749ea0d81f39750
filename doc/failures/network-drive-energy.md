# Network: gate drive over its energy budget

## What failed

The first cut of the switch drivers used three-stage chains with a taper of four and final stages of 32/16 um (S1 to S4). The network bench gave 13 pJ a transfer at tt and 16.6 pJ at ff_hot, against the 10 pJ of the power budget.

## Cause

The switch gates themselves take 0.62 pC (S1 and S2) and 0.87 pC (S3 and S4) for a 0 to 3.3 V swing. With separate supplies for each driver in a copy of the cell, the drivers drew 65 % on top of that, in their own gates and junctions and in crowbar current through the large final stages. The phase logic took another 0.54 pC, much of it in a NOR3 with 6 um series pfets.

## Fix

The final stages were cut to 4/8 um (S1 and S2, pfet/nfet) and 12/8 um (S3 and S4), the middle stages to match, and the phase logic pfets to 1 to 2 um. The weak pull-up of the S1 and S2 driver is also what gives their slow turn-off (see the note on the flying-capacitor nodes at the phase edges). The drive charge fell to 3.06 pC a transfer at tt (10.1 pJ), measured with separate driver supplies. The bench figure qin_drive_pc reads 5 % higher because it counts the t nodes' parasitic charge as drive.

## Run

`signoff sim signoff/maevolt.toml network --corner tt`, figures qin_drive_pc and drive_energy_pj and a development copy of the bench with a supply for each sub-block, which is not kept.
