# CI over its CPU budget with the redrawn network

## What failed

The first clean-clone CI run with the 1/3 mode and the redrawn network (at f99e0d1) took 240.4 CPU-minutes against 180, and single runs went over 6 minutes (the load step at ss_cold 1009 s, the line step at ss_cold and 200 uA 519 s). A whole-circuit run with the new network took about 1.7 times as long as with the old one at the same count of transfers (121 s against 70 s for regulation at 100 uA and tt, run alone), with about the same number of time points: the cost is in each step, from 171 transistors a network against 59 and about four times the extracted capacitors.

Three more runs failed on the way, each in a CI run:

- With four measured transfers the regulation run at ss_cold and 200 uA held fewer than two crossings of the fire threshold, because the transfers run back to back there, and its post-processing stopped (run at f99e0d1).
- In the model bench the network bench at ss_cold and 3.0 V stopped on "timestep too small" at the fire edge of its fifth transfer (run at f99e0d1).
- With two transfers after the reset release, the 1/3 start-up at 50 uA ended with the rail still under its window (run at a43299f).

## Fix

- Whole-circuit benches measure fewer transfers, the load step uses shorter steps, and the brown-out's fall is a make target (README, CPU time).
- The regulation post-processing leaves out the crossing and re-arm figures of a window that holds no whole crossing, so a row that needs them fails while the others are judged.
- The network bench uses the gear method.
- The start-up bench waits for the rail to be 10 mV inside its window before its last two transfers.

The clean-clone run at 3f008a6 took 144.3 CPU-minutes, with its longest run at 280 s.
