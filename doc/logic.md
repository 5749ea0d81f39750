# Logic bench and reset test of the controller

The controller's logic is checked in Icarus Verilog on the gate-level netlist that Yosys makes from rtl/mv_ctrl.sv with the same script as `make rtl`. The netlist runs on the kit's Verilog cell models, timed by an SDF that OpenSTA writes from the tt Liberty, so the ring oscillates with the kit's stage delays. Two command benches in signoff/maevolt.toml run it: `logic`, a self-checking testbench against a reference model, and `reset`, a test for unknown outputs after reset. Each run synthesises, writes the SDF and compiles again in its own folder, so nothing is carried over from an earlier run.

## Delays

The kit's Verilog models carry specify blocks, but every path in them is 0:0:0, so they give no delay, and a ring of zero-delay gates never lets time advance. The delays therefore come from an SDF. scripts/ctrl_sdf.tcl loads the netlist with the same wire estimates as the SPICE netlist (2 fF a net and 1 fF a pin), puts 40 fF on each fire line as the controller bench does, and drives the inputs from inv_1.

Some points need care:

- STA breaks every combinational loop at one arc, and `write_sdf` gives that arc a delay of zero. Seven arcs are hit here: B to Y of the XNOR (both arc sets), A_N to Y and B to Y of the NAND3B that decodes `last`, A to Y of the NOR2 in the re-arm path, RESET_B to Q of one counter flop, A1 to Y of ring stage 10 and A2 to Y of the ring's first stage. scripts/logic_sim.py asks `report_dcalc -max` for each of them and fills them in, and it fails if any zero delay is left.
- The reset arcs of the latches and flops are left out of timing unless `sta_preset_clear_arcs_enabled` is set, and they would also come out as zero.
- Each min::max pair is cut to its larger value. The max analysis carries the ring's own slews round the loop, while the min analysis starts from a low slew at the break.
- The stage after the break still sees a low input slew in STA, so its rising delay is 0.518 ns against 0.544 ns for the other plain stages.
- Icarus splits an SDF instance name at every dot, even when escaped, so the escaped names of the netlist (`\g_ring[3].u_stage`) are made plain (`g_ring_3_u_stage`) in the copy that the benches simulate.
- The SDF has no COND entries, so the two IOPATHs of each XNOR pin may both land on its conditional paths, an error of up to 0.1 ns on one gate.
- Icarus has no timing checks. A setup, hold or width violation gives no X, and only its effect on the logic is seen.

The Liberty is at 1.80 V and 25 °C while the rail is 1.65 V, so the measured stage delay d is 0.410 ns against about 0.52 ns in the transistor-level controller bench at tt. Every check is made in stage delays, measured from the ring in the same run.

## Reference model

The reference model (tests/logic/mv_ctrl_reference.sv) describes the controller at its ports. It records `below`, `rst_n`, both fire lines and the counting tap `ring[3]`, and judges the whole trace at the end of the run. The stage delay d is the median lap of the tap over the laps with `run` high throughout, divided by 26. Each time is a window in stage delays:

| Quantity | Window |
|---|---|
| fire after its cause: `below` rising while armed, or the reset release with `below` high | at most 8 d |
| fire pulse T_p | 42 to 50 d |
| fire to fire with `below` held, T_r | 120 to 136 d |
| end of a fire pulse after `rst_n` falls | at most 8 d |

The 8 d allow a handful of gates (a latch, a decode and the output buffer). T_p and T_r are the ring's 42 and 120 stage delays plus one and two such paths. The model then applies these rules:

- Network A fires first after every reset, and the networks alternate.
- Nothing fires while `rst_n` is low, and both networks never fire at once.
- A fire needs `below` high at some time in the 8 d before it, at or after the moment the controller can be armed (the reset release, or 112 d after the fire before). With the lower bound on fire to fire, this makes one transfer per crossing.
- Once the controller is surely armed (the reset release, or 128 d after the fire before), `below` high for 8 d must fire within those 8 d. This covers back-to-back transfers with `below` held and the lock-ups that a runt could cause.
- The fire lines are never x or z after the first reset release.

A run is bounded by counts: a fixed number of trials and segments, 16384 edges a traced signal and 2,000,000 counting edges of the ring. Going past either limit counts as a failure.

## Stimulus

The testbench (tests/logic/mv_ctrl_bench.sv) uses a fixed seed (7).

| Case | Trials |
|---|---|
| `below` high through the reset release and held for 600 ns | 1 |
| lone crossings of 2, 20 and 100 d | 3 |
| runts of 0.001 to 8 d, each followed by a 20 d crossing that must fire | 40 |
| `below` rising again 110 to 140 d after a crossing, in steps of 0.5 d | 61 |
| `below` held from a crossing and falling 110 to 140 d later | 61 |
| reset of 50 d, 1 to 132 d into a transfer, `below` released or held | 24 |
| reset of 2, 4, 6, 8, 12 and 16 d, 5 d into a pulse, `below` held | 6 |
| random segments with high and low times drawn from 0.01 to 5, 5 to 60, 60 to 200 and 200 to 800 d, one in 16 with a reset of 1 to 100 d | 400 |

In the rising sweep, 33 trials fired at the re-arm edge and 28 at the crossing, so the sweep straddles the edge. In the falling sweep, 25 trials fired a second transfer.

## Results

`python3 scripts/logic_sim.py logic` printed `failures = 0`, with every one of 1075 transfers meeting every check.

| Figure | Value |
|---|---|
| stage delay d | 0.4098 ns (26 d = 10.65 ns) |
| T_p from rest | 43.29 to 46.17 d |
| T_p back to back | 46.09 to 46.17 d |
| T_r, first interval with `below` held | 127.13 to 130.07 d |
| T_r, later intervals with `below` held | 129.93 to 130.07 d |
| fire after a crossing while armed | at most 3.10 d |
| fire after a reset release with `below` high (34 releases) | at most 3.10 d |
| end of a fire pulse after `rst_n` falls (27 pulses) | at most 0.75 d |

A back-to-back interval is a whole number of laps (5 × 26 d), because `run` is low for too short a time at a back-to-back re-arm to stop the ring.

### Short resets

The first run of this bench listed 44 misses, all in transfers after resets of 2 to 8 d during a transfer (the directed ones of 2, 4, 6 and 8 d, and a random one of 4.5 d). A reset cleared both latches and `run` fell, but the edges already in the ring ran on for up to one pass (about 13 d). With `below` high at the release, `go` fired at once and the first stage added a new edge to the old ones, so the counter stepped two or three times a lap. Pulses lasted 10 to 51 d and transfers followed 42 to 65 d apart until `run` stayed low for a pass of the ring.

A reset now holds the ring's even nodes low through the B1 inputs of their stages (`clear` in rtl/mv_ctrl.sv), so the ring is at rest two stages after `rst_n` falls. The failure note on the short reset gives the transistor-level runs before and after the change.

### Reset just after a crossing

With the 2-bit count the ring is about 2 % faster in STA, and the directed reset 3 d after a crossing then fell 3 ps before the fire it raced, so the reference model saw network A fire while `rst_n` was low, with a pulse of 1.4 d (two misses). The fire had left `go` 1.2 ns before, through the `phase` latch and the 4-input NOR of the pulse decode. A faster decode (and3b) moved the race to a random reset instead. rst_n now also gates both outputs (and2_2 in place of buf_2), so a fire still on its way when the reset falls is cut at the output, and the bench printed `failures = 0`.

## Reset test

tests/logic/mv_ctrl_reset.sv simulates five copies of the controller at once, all from an unknown state (the latches, the counter and `late` are checked to be x at the start, or the test stops without a count). `rst_n` is low for the first 100 ns. Each fire output is checked from 20 ns on and on every change, in reset and for 1 µs after the release, and each output that is x or z in either interval counts once. A copy whose ring passes 100,000 counting edges also stops the test without a count.

| Case | `below` in reset | `below` at the release | Fires after the release | Unknown outputs |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 |
| 1 | 1 | 1 | 19 | 0 |
| 2 | x | 0 | 0 | 0 |
| 3 | x | 1 | 19 | 0 |
| 4 | toggling through 0, 1 and x | 1 | 19 | 0 |

`below` may be x while `rst_n` is low, since the fire comparator can be unsettled while the rail is low. It must be 0 or 1 from 10 ns before the release. An unknown `below` after the release would carry x through `go` into the `phase` latch by the rules of the simulation, which says nothing about the controller, and `rst_n` rises only after the rail has crossed V_R, when the comparator's output is valid. The test printed `unknown_outputs = 0`.

## Planted fault

tests/faults/done_latch_no_reset.patch drops the reset of the `done` latch and is aimed at the reset test. With the patch, `signoff sim signoff/maevolt.toml reset --corner tt` on a patched copy of the project gave `unknown_outputs = 13` (row logic_reset missed), against 0 without it, and `python3 scripts/logic_sim.py reset` on a patched copy of the design with the ring clear gave 13 again. `signoff run signoff/maevolt.toml --only faults` starts by running the whole specification on a clean copy, so the faults check is left to the full sign-off run.

## Running

| Command | What it does | CPU time |
|---|---|---|
| `make logic-bench` or `python3 scripts/logic_sim.py logic` | the logic bench, in build/logic/logic | 2.7 s |
| `make logic-reset` or `python3 scripts/logic_sim.py reset` | the reset test, in build/logic/reset | 2.0 s |
| `make logic` | both | 4.7 s |
| `signoff sim signoff/maevolt.toml logic --corner tt` | the logic bench as the row logic_bench sees it | 4.4 s |
| `signoff sim signoff/maevolt.toml reset --corner tt` | the reset test as the row logic_reset sees it | 3.7 s |

The CPU time is user and system time, with the children, for one run on this machine while other jobs shared it. Synthesis, the two STA runs and compiling the kit's Verilog take most of it, and the simulation itself about 1 s. `signoff run --only spec:logic_bench` is not a form that signoff accepts (`--only` takes whole groups or checks), and `--only spec` runs every row. The script exits non-zero when synthesis, STA, compilation or simulation fails, when the SDF is not applied cleanly, or when its count line is missing or given twice. The Python steps are tested in tests/test_logic_sim.py.
