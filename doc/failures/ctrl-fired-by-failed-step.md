# Controller: fires ahead of `below` in whole-circuit runs

This failure is open.

## What failed

In the no-load bench at tt, with the largest step at 50 ns, the controller fired about every 37 us although `below` never rose, and each pulse lasted 9 ns instead of 23 ns. The post-processing found fewer than two crossings of the fire threshold and gave no figure. With the largest step at 20 ns, 10 of the 11 fires of network B still came a few ns ahead of `below`, and once both latches cleared together. Some crossings then had no edge of `below`, and the row quiescent_fires read 2. The regulation bench at 10 ns steps showed one such fire in 25 at each load at tt, and two in 25 at 100 uA with its step control halved, at other fires. At ss_cold and 10 uA the `done` latch flipped instead, with its gate closed, so network A fired twice in a row.

## Cause

The simulator. Each early fire comes at the step in which the fire comparator begins to trip. That step fails to converge, ngspice cuts it, and the point it then accepts has the controller's latches in another state with every input of the controller unchanged. At 50 ns the counter's first bit was set too, so the pulse ended at the next counting edge. The accepted point is far from anything the circuit can reach in the step, so we take it that the retry starts from the iterate that failed. Extracted capacitance is already in place for every kit cell of the controller. More Newton iterations (itl4 = 50) and backward Euler (maxord = 1) left the 50 ns case unchanged.

## Fix so far

At 20 ns the no-load bench kept every pulse whole and gives iin_ua again, at 297 CPU s against 154 s. An early fire is at most a few ns ahead of `below`, so the regulation figures are not moved by it, and the post-processing opens each crossing 20 ns ahead of its edge. Settings that keep the latches through a rejected step are not found yet. With truncation judged on node voltages as well (newtrunc), the no-load bench at 20 ns ran in 193 CPU s, its row quiescent_fires read 1 and iin_ua 4.94 uA, but 4 of 10 fires still came 3 to 14 ns ahead of `below` (run qnt, see the step-control note). The bench in CI ran so until the CI run at f1a21c7, where one of these flips came with no crossing and quiescent_fires read 2. At 10 ns the no-load bench kept every fire 1.6 to 1.9 ns behind `below` in 257 CPU s (run q_t10), and it now runs so, as every other whole-circuit bench does.

## Run

`signoff sim signoff/maevolt.toml quiescent --corner tt` at 20 ns (run folder quiescent_tt20) and at 50 ns (quiescent_tt). `signoff sim signoff/maevolt.toml regulation` at tt (reg_tt) and at ss_cold and 10 uA (reg_ss_10u). A development copy of the no-load bench at tt ending at 56 us, with the controller's latches, counter and `go` written out (run folders qdbg_tt at 50 ns, q_qmax=20n, q_itl50 and q_be). The regulation runs of the step-control check (regulation_default and regulation_halved).
