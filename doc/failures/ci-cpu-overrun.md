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

## Over the budget again at f75a18e

The clean-clone CI run at f75a18e, whose circuits and benches are those of 853993b, gave the same table to every printed digit but took 209.8 CPU-minutes and 1797 s (135.8 and 1231 s at 853993b). The run times below come from scripts/run_times.py on both runs.

| Run | 853993b (s) | f75a18e (s) |
|---|---|---|
| linestep, ss_cold, 200 uA | 235 | 497 |
| loadstep, ss_cold | 230 | 459 |
| quiescent, tt | 144 | 329 |
| brownout, ss_cold | 118 | 160 |
| model, controller, tt | 125 | 154 |
| ctrl, ff_hot | 129 | 119 |
| modechange, tt | 152 | 130 |
| quiescent, tt, 1/3 mode | 155 | 128 |
| comparator, tt | 16 | 16 |

Five of the six line-step runs (394 to 497 s) and the load step at ss_cold went over 6 minutes, while some runs took less time than at 853993b. The speed of a run also changed over time on this machine. Afterwards `signoff sim` of the quiescent bench at tt, with its two runs the only ones on the machine, took 366 s for the 2/3 run and 331 s for the 1/3 run, which had taken 128 s in the CI run. The cause is not found, and nothing is mended yet. signoff/pending lists the overrun as ci-cpu-time.
