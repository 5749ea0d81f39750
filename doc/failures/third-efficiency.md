# third_efficiency: drive energy of the drawn network in the 1/3 mode

## What failed

With the redrawn network extracted, the 1/3 mode's efficiency at 50 uA, 3.3 V and tt read 30.97 % (run int13: rail preset at 0.88 V, transfers 5 to 8 measured), against our own row of 33 %. The same run on the network's schematic gave 43.96 % (run int5).

## Cause

The redrawn network has a driver for each of S1, S2, S6 and S7 and a chain of interlocks for the 1/3 order, and the wiring of those gate nets and of the interlock logic adds capacitance that each transfer swings from VIN. On the network bench the drive energy from VIN is 6.24 pJ a transfer on the schematic and 16.3 pJ on the extracted network in the 1/3 mode (and 3.4 pJ more than the schematic in the 2/3 mode). At about 0.9 points per pJ a transfer in the 1/3 mode, that is the whole gap. Wider tracks and lanes made no difference, and S6P or S10 smaller saves under 0.2 pJ at up to 6 % of the network charge.

## Where it stands

The row is met in the CI runs, but the figure moves with the window of transfers that it is taken over: 30.97 % over transfers 5 to 8 from a preset of 0.88 V (run int13), 34.96 % over transfers 3 to 6 from 0.895 V (clean-clone CI run at a43299f) and 38.91 % over transfers 3 and 4 from 0.895 V (clean-clone CI run at 3f008a6). Over so few transfers the energy that the rail and the flying capacitors still store or give back after the presets is a large share of the input, so the figure is uncertain by several points and the margin over 33 % is not shown. A longer window was not run, for want of CPU time in CI. A denser layout of the network's logic, with shared taps in place of a guard ring per device, is the next step to cut the drive energy.
