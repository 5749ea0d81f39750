# third_efficiency: drive energy of the drawn network in the 1/3 mode

## What failed

The 1/3 mode's efficiency at 50 uA, 3.3 V and tt is 30.97 % on the extracted network (run int13), against our own row of 33 %. The same run on the network's schematic gave 43.96 % (run int5). The rail mean (0.904 V) and ripple (13.8 mV) hold.

## Cause

The redrawn network has a driver for each of S1, S2, S6 and S7 and a chain of interlocks for the 1/3 order, and the wiring of those gate nets and of the interlock logic adds capacitance that each transfer swings from VIN. On the network bench the drive energy from VIN is 6.24 pJ a transfer on the schematic and 16.3 pJ on the extracted network in the 1/3 mode (and 3.4 pJ more than the schematic in the 2/3 mode). At about 0.9 points per pJ a transfer in the 1/3 mode, that is the whole gap. Wider tracks and lanes made no difference, and S6P or S10 smaller saves under 0.2 pJ at up to 6 % of the network charge.

## Fix

Not mended. The layout's logic is drawn with a guard ring per device, and a denser logic layout with shared taps is the next step. The row is listed in signoff/pending with its figure.
