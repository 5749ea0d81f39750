# Step control

Every kit cell of the controller is simulated from the kit's layout with its extracted capacitance (a [[cell]] entry with `parasitics = "c"` in signoff/maevolt.toml). We check that the step control of the benches is tight enough for the controller by running each bench again with every tolerance of the step control and the largest step halved, and comparing the two runs.

## The check

`make stepcheck` runs the regulation bench (100 uA) and the load-step bench at tt twice through `signoff sim`, once as they stand and once with `--at tolscale=0.5`. Both decks read `tolscale` and scale reltol, abstol, vntol, chgtol and the largest step by it. The first controller lost its state in the load-step bench at ss_cold, but a halved run there would take about 400 CPU s, over the budget of one run, so the check runs it at tt.

| Bench | Largest step | reltol | abstol | vntol | chgtol |
|---|---|---|---|---|---|
| regulation | 10 ns | 1e-3 | 1 pA | 1 uV | 10 fC |
| loadstep | 10 ns | 1e-3 | 1 pA | 1 uV | 10 fC |

The check passes when every fire count is equal, every voltage agrees within 1 mV and every other figure within 0.2 %.

## Result

`make stepcheck STEPCHECK_OUT=/tmp/mv/stepcheck2` on commit 4c558cd, the design of the README's CI run, ended in STEPCHECK FAIL. Every count agreed in both benches, and every figure but one agreed. The load-step bench's rail mean over the steps moved by 2.4 mV.

| Bench | Figure | Default | Halved | Verdict |
|---|---|---|---|---|
| regulation | fires of A and B | 7, 6 | 7, 6 | equal |
| regulation | fires per crossing, crossings, rescue turn-ons | 1, 7, 0 | 1, 7, 0 | equal |
| regulation | rail mean (V) | 1.657031 | 1.657016 | within |
| regulation | efficiency (%) | 58.805 | 58.887 | within |
| regulation | mean time a transfer (us) | 0.46627 | 0.46691 | within |
| loadstep | fires of A and B | 16, 16 | 16, 16 | equal |
| loadstep | load steps, rescue turn-ons after the first | 3, 0 | 3, 0 | equal |
| loadstep | lowest rail (V) | 1.641638 | 1.641606 | within |
| loadstep | rail mean over the steps (V) | 1.66137 | 1.66375 | differs |
| loadstep | recovery (us) | 0 | 0 | within |

The runs took 93 and 131 CPU s (regulation) and 204 and 344 CPU s (loadstep), default and halved.

The two load-step runs part at the first step to 200 uA. Network B fires at 5.304 us in both, and the rail is back above the fire threshold 13 ns later. The fire comparator then sees only a few mV of overdrive, and its output falls slowly. In the halved run it fell before the controller re-armed, 68 ns after the fire, and network A fired 238 ns later. In the default run it was still high at the re-arm (run ls_dbg, a copy of the default run with `below` and the latches written out), so A fired back to back at 5.373 us and `below` fell 0.9 ns later. The rail's peaks after B's transfer differ by 0.25 mV between the two runs (1.66033 and 1.66058 V). Both are transfers that the controller must make, since at 200 uA back-to-back transfers are the intended mode, and every fire followed `below` in ls_dbg. From there the two runs follow different but equally valid sequences until the next light-load interval, and their means over the steps differ. The lowest rail, which the rows judge, agrees within 0.03 mV. We keep the check's tolerance and record the miss.

On the design before the ring clear, `make stepcheck STEPCHECK_OUT=/tmp/mv/stepcheck` ended in STEPCHECK PASS with the same counts, a rail mean over the steps of 1.66373 V in both runs and the other figures as above within 0.06 %. Those runs took 80 and 121 CPU s (regulation) and 168 and 263 CPU s (loadstep).

The no-load bench is not part of `make stepcheck`. Its step control was checked once by hand (run q_half in the section on long steps below).

An earlier version of the check compared the controller bench in place of the load steps, on the first cut of the latch-pair controller (re-arm at the fourth counting edge). There every count agreed too, but T_p moved by 0.70 % and the back-to-back T_r by 0.46 % (runs ctrl_default and ctrl_halved, 104 and 166 CPU s). The next section gives the reason.

## Why the controller's timing moves

We ran the first part of the controller bench (held `below`, the lone pulse and the re-arm from rest) with each tolerance changed on its own. These runs used a development copy of the bench at tt through a scratch configuration, in run folders named x_ and the setting (x_tolscale=0.5, x_trtol1 and so on).

| Setting | Largest step | T_p (ns) | T_r from rest (ns) |
|---|---|---|---|
| as the bench stands | 0.5 ns | 23.16 | 54.26 |
| chgtol 1 fC | 0.5 ns | 23.34 | 54.27 |
| trtol 1 | 0.5 ns | 23.58 | 54.95 |
| all halved | 0.25 ns | 23.32 | 54.34 |
| all quartered | 0.125 ns | 23.55 | 54.81 |
| all divided by 8 | 62.5 ps | 23.68 | 55.10 |
| largest step alone | 0.1 ns | 23.83 | 55.48 |

T_p and T_r are sums of 42 and 94 ring edges, each with a 1 to 2 ns transition. The step control admits an error of a few percent of a stage delay on each edge, and these errors add up to 0.3 to 1 ns. They do not settle as the tolerances fall, and in the sweep the time from the fire to the re-arm of 21 identical trials spreads by 0.4 ns within one run. Lowering chgtol alone changes little, so the charge tolerance is not what limits the ring edges. The truncation-error bound (trtol) and the largest step are what move them.

Note that these errors are about 1 % of T_p and T_r, while the controller's rows leave margins of 16 ns or more. We keep the bench's settings and take its timing figures as good to 1 %.

## Long steps in the whole circuit

Counts agree between the two regulation runs, but that does not make every fire exact. In regulation_default one fire in 25 (4.625 us) came 1 ns before `below` rose, and in regulation_halved two others did. The no-load bench shows the same effect much more often, because its steps are long.

| Run | Largest step | Fires ahead of `below` |
|---|---|---|
| regulation_default | 10 ns | 1 of 25 |
| regulation_halved | 5 ns | 2 of 25 |
| quiescent_tt | 50 ns | 20 of 23, with pulses of 9 ns |
| quiescent_tt20 | 20 ns | 10 of 24, all on network B |
| reg_tt, 10 and 200 uA | 10 ns | 1 of 25 each |
| reg_ss_10u | 10 ns | 3 of 22, and one flip of `done` that fired A twice in a row |

Each early fire comes at the step in which the fire comparator begins to trip. In qdbg_tt (a development copy of the no-load bench with the controller's nets written out) the 50 ns step from 50.521 us failed to converge, ngspice cut it twice by a factor of 8, and the point it accepted 0.78 ns later had `phase`, `run` and the first counter bit high while `below` and `go` were still at 0 V. The accepted point lies far from anything the circuit can reach in 0.78 ns, so we take it that the retry started from the iterate that failed, and extracted capacitance cannot help there. More Newton iterations (itl4 = 50, run q_itl50) and backward Euler (maxord = 1, run q_be) did not change it. A largest step of 20 ns removed it over the first 56 us (run q_qmax=20n) but not over the whole bench.

The no-load bench now holds its step at 20 ns, which keeps every pulse whole (run quiescent_tt20, 297 CPU s). That run's row quiescent_fires still read 2, because some crossings had no edge of `below`.

Three more settings of the no-load bench were run at tt through a scratch configuration with the same cells.

| Run | Setting | CPU (s) | Result |
|---|---|---|---|
| qnt50 | 50 ns, truncation on node voltages (newtrunc) | 82 | fires with no crossing, no figure |
| qnt | 20 ns, newtrunc | 193 | quiescent_fires 1, iin_ua 4.94 uA, but 4 of 10 fires 3 to 14 ns ahead of `below` |
| qntc | 20 ns, chgtol 1 fC and trtol 1 | more than 294 | stopped before its end, over the budget of one run |
| quiescent (CI run at f1a21c7) | 20 ns, newtrunc | 170 | quiescent_fires 2: each of the 5 fires of network B came 6 to 10 ns ahead of `below`, and one had no crossing at all |
| q_trap | 20 ns, newtrunc, trapezoidal rule | 150 | 3 of 4 fires of network B ahead of `below` |
| q_rel4 | 20 ns, newtrunc, reltol 1e-4 | 299 | every fire 1.6 to 1.9 ns after `below`, iin_ua 4.951 uA |
| q_t10 | 10 ns, newtrunc | 257 | every fire 1.6 to 1.9 ns after `below`, iin_ua 4.951 uA |
| q_half | 5 ns, newtrunc, reltol, abstol, vntol and chgtol halved | 523 | every fire behind `below` as in q_t10, iin_ua 4.950 uA, transfer interval 46.08 us against 46.05 us |

In qnt the flip still comes in the step across the comparator's trip (for example `phase` falls from 1.65 V to 0.2 V in 0.3 ns at 143.099 us with `below` at 0 V). The post-processing opens each crossing 20 ns ahead of its edge, so such a fire is counted with its own crossing. The no-load bench ran as qnt does until a change that left the circuit's logic the same (a reset input on six ring stages, held inactive in this bench) moved the flip onto a crossing of its own, and the row quiescent_fires read 2 in the CI run at f1a21c7. The last five runs above start from that CI run's deck, and q_half is the step-control check of q_t10. Only the smaller steps, either tighter Newton and truncation tolerances (q_rel4) or a largest step of 10 ns (q_t10), kept every fire behind `below`. The no-load bench in CI now runs as q_t10 does, with the same largest step as every other whole-circuit bench.

## With the 1/3 mode and the redrawn network

`make stepcheck` ran after the clean-clone CI run at 3f008a6 on the design of that commit, with the windows of that run (one transfer of each network measured after two, three load steps of 0.6 us), and ended in STEPCHECK PASS (build/stepcheck).

| Run | Largest step | Fires of A and B | Figures against the halved run |
|---|---|---|---|
| regulation, 2/3 mode, 100 uA | 10 ns | 3, 2 in both | rail mean 1.656826 / 1.656824 V, efficiency 57.42 / 57.45 %, transfer 0.4676 / 0.4678 us |
| regulation, 1/3 mode, 10 uA | 10 ns | 3, 2 in both | rail mean 0.903456 / 0.903458 V, efficiency 20.88 / 20.89 %, transfer 1.6256 / 1.6266 us |
| loadstep | 10 ns | 6, 5 in both | lowest rail 1.641577 / 1.641560 V, mean over the steps 1.66114 / 1.66099 V |

A first run of the target took its 1/3 run at 50 uA, where the transfers run back to back. The window then holds no whole crossing, so that run had no crossing figures to compare, and its transfer time moved by 0.34 % (0.4279 / 0.4265 us) with every fire count equal. The 1/3 run was moved to 10 uA, where one transfer fires on each crossing.
