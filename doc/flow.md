# Controller flow

The controller's netlist is placed and routed by the stock OpenROAD flow on sky130hd and timed at the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate, early and late. `make flow` runs flow/run.sh, which is also the command bench `flow` in signoff/maevolt.toml. A picture of the routed block is in doc/mv_ctrl_layout.png (`make flow-png`).

## Flow

- The flow starts from build/ctrl/mv_ctrl.v, the netlist of `make rtl` that every transistor-level bench simulates, through SYNTH_NETLIST_FILES. The stock synthesis maps each latch to dlxtp_1 and folds its reset into the gate and data logic, so at the reset release the gate closes and the data rises through two gates each. We did not want that race in the layout.
- Every instance and signal net is set dont_touch after synthesis (flow/keep.tcl). The ring keeps its 13 a2111oi_0 stages as drawn, and the latches, decodes and counter stay exactly as simulated. The flow only adds taps, fill and the power grid. Tie fanout repair and port buffers are off for the same reason.
- The die is 40 x 40 um with a 30.8 x 29.9 um core (33 % utilisation), which one met4 and one met5 strap of the stock grid still cross.
- CORNERS = slow fast, HOLD_SLACK_MARGIN = 0.05 ns, SKIP_CTS_REPAIR_TIMING = 1, and POST_CTS_TCL sources the SDC again before repair and legalisation. conb_1 gets one site of padding on each side before every legalisation (npc.2).
- There is no clock tree to build. The tree builder crashed (signal 11) on the dont_touch clock nets, so flow/pre_cts.tcl removes the three clocks for it and flow/post_cts.tcl reads them back.

## Constraints

The ring is the only time base, so every clock is derived from it, and the SDC (flow/mv_ctrl.sdc) computes the lap from the loaded corner each time it is read.

| Clock | Source | Period and edges | Why |
|---|---|---|---|
| lap | output of g_ring[10], the ring node after the loop cut | the ring's own lap at the loaded corner, early derate | the counter's next state must settle within the shortest lap |
| rearm | done latch gate (last & run) | generated from lap, edges 2 3 4 | the re-arm edge is the counting edge traced through the counter and the decode |
| go | phase latch gate (go) | a clock of its own with the lap as period | go opens on `below`, which has no relation to the ring |

- The lap is the arrival of each edge round twelve stages plus the fastest of the other stages for the cut one, all with the early derate. It came to 13.17 ns at slow and 3.73 ns at fast. The counter's tap, ring[3], is five stages after the clock source, so the counter counts on the falling edge of lap plus those stages, which the propagated clock carries.
- The timer breaks every loop at an arc it chooses itself, whatever the SDC disables. The SDC names the four arcs it picks on this netlist (g_ring[10] A1 to Y, u_start A2 to Y, the XNOR's phase input, the re-arm gate's ~run input), and flow/sta.tcl fails if the timer cuts any other arc. Each is a loop the controller closes on purpose.
- Counter: setup to the next counting edge and hold on the same edge. Recovery and removal of its clear (`run`, launched from the done latch at the re-arm) against the counting edges.
- Ring hazard: at a re-arm `run` must fall while ring[13] is low, after its fall three stages before the counting edge and before its rise ten stages after it. A data check at u_start (A2 against A1), with the setup side moved to the rise after the counting edge and the hold side kept on the fall before it, since the timer makes data checks zero-cycle.
- Latches: no time borrowing, so each latch's input must be settled when it opens, because it closes through its own output within a few gates.
- Fire pulses: the outputs must settle within a lap of the counting edge (output delay on the falling edge of lap, referenced to the tap).
- Crossings between go and the ring clocks are bounded by one lap with set_max_delay -ignore_clock_latency and have no hold check, since `phase` changes again only at the next go, after the done latch has closed.
- Reset: rst_n is bounded by one lap to both latches' RESET_B, long before the done latch can open at the fifth counting edge, with no hold check.
- Ring clear: the arcs from `clear` into the six ring stages it drives are disabled. A reset holds the ring at rest through them and their release moves no node, and left in they gave the lap probe a path from rst_n.

## Results

From `bash flow/run.sh` on the design with the 2-bit count, the `late` latch and the outputs gated by rst_n, while other jobs shared the machine:

| Figure | slow | fast |
|---|---|---|
| lap (ns) | 13.17 | 3.73 |
| worst setup-type slack (ns) | 0.623 | 0.092 |
| worst hold-type slack (ns) | 0.923 | 0.268 |
| printed slack (ns) | 0.623 | 0.092 |

- The worst hold at both corners is count[0] to count[1] on one counting edge.
- The worst setup at both corners is the ring hazard, `run` falling 0.092 ns before ring[13] rises at fast and 0.623 ns at slow. The timer traces it from the tap through count[1] and the `late` latch, a path that cannot re-arm, because count[1] is high when `late` rises and the decode of `last` needs it low. The path that re-arms starts at count[0] and skips the latch (0.24 ns at fast, 0.86 ns at slow). The transistor-level runs give 1.8 to 5.9 ns at 1.58 to 1.75 V, so the kit's 1.95 V fast Liberty is the tight case.
- `late` is a latch gated by count[1], which is no clock, so its gate is traced as data from the counting edge.
- violations = 0: no routing DRC and no antenna violation after detailed routing.
- The whole script, the controller's synthesis included, took 99.1 CPU s (`flow CPU time` in its output), on at most 2 threads.

## Not checked

- Operation from rest. The ring is stopped and the first counting edge comes 16 stages after `run` rises, so the clear's release and `phase` are far ahead of it. The timer cannot follow the ring round its loop, so this is not timed.
- The release of the counter's clear at a back-to-back re-arm comes through go and `phase`, and the timer cuts `phase` into `run`. Its recovery is timed only from the re-arm's own change of `run`, which comes earlier.
- go is not traced from the re-arm. A generated go clock made the timer's path search run without end, so go is a clock of its own with bounded crossings.
- `below` only reaches go's gate, upstream of the go clock, so it is not timed. A runt go leaves `phase` flipped or unchanged (see the controller note).
- Minimum pulse widths are not reported, because OpenSTA's pulse-width report is empty for clocks that an exception starts from. The shortest half lap is 1.76 ns at fast.
- The rst_n release against go is bounded, not checked against go's closing edge, because the latch has no arc from the release of its reset to its output, and with `below` held the release itself opens the loop that closes go.
- The Liberty corners are at 1.60 and 1.95 V, while the rail runs from 1.58 to 1.75 V.
- LVS of the routed block is not run (the flow's own LVS fails as installed).
