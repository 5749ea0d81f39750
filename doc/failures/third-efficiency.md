# third_efficiency: drive energy of the drawn network in the 1/3 mode

## What failed

With the redrawn network extracted, the 1/3 mode's efficiency at 50 uA, 3.3 V and tt read 30.97 % (run int13: rail preset at 0.88 V, transfers 5 to 8 measured), against our own row of 33 %. The same run on the network's schematic gave 43.96 % (run int5).

## Cause

The redrawn network has a driver for each of S1, S2, S6 and S7 and a chain of interlocks for the 1/3 order, and the wiring of those gate nets and of the interlock logic adds capacitance that each transfer swings from VIN. On the network bench the drive energy from VIN is 6.24 pJ a transfer on the schematic and 16.3 pJ on the extracted network in the 1/3 mode (and 3.4 pJ more than the schematic in the 2/3 mode). At about 0.9 points per pJ a transfer in the 1/3 mode, that is the whole gap. Wider tracks and lanes made no difference, and S6P or S10 smaller saves under 0.2 pJ at up to 6 % of the network charge.

## Where it stands

The CI run, with the rail preset at 0.895 V and transfers 3 to 6 measured, gives 34.96 %, so the row is met there by 2 points. The two runs differ by 4 points, so a window of four transfers leaves this figure uncertain by a few points, and the margin is small. A longer window was not run, for want of CPU time in CI, and a denser layout of the network's logic, with shared taps in place of a guard ring per device, is the next step to cut the drive energy.
