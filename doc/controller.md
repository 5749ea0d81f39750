# Controller

mv_ctrl turns the fire comparator's `below` into alternate fire pulses for the two networks. It is written in rtl/mv_ctrl.sv, synthesised by `make rtl` to sky130_fd_sc_hd cells only, and powered from the rail. There is no clock. Two latches hold the state, and a ring oscillator that runs only during a transfer and its re-arm time counts out T_p and T_r.

## Operation

The controller is idle with `phase = done`, so `run = phase ^ done` is low. While `below` is high and the controller is idle, `go` opens the `phase` latch, which takes `~done`. `run` then rises and closes the latch again, so `go` ends by itself after a few gate delays.

`run` releases the reset of a 2-bit Johnson counter and of the `late` latch, and starts a 13-stage ring of a2111oi_0 cells. The counter steps on each rising edge of the ring's third stage. The fire pulse of the network chosen by `phase` lasts until the second counting edge (T_p), where count[1] first rises and sets `late`. The count has four states, so it reads 01 again at the fifth counting edge, and `late` tells that edge from the first. There `last` opens the `done` latch, which takes `phase`. `run` falls, clears the counter and `late` and closes the latch, and the controller is armed again. A `below` that is still high fires the other network at once.

| Signal | Kind | Meaning |
|---|---|---|
| phase | latch, reset to 0 | network of the last fire, 1 for A |
| done | latch, reset to 0 | `phase` at the last re-arm |
| run | phase ^ done | a transfer or its re-arm time is in progress |
| go | below & ~run & ~last | gate of the `phase` latch |
| count | 2 dfrtp_1, reset by ~run | laps of the ring since the fire, as a Johnson count |
| late | dlrtp_1 gated by count[1], reset by ~run | the second counting edge has passed |
| early | ~(count[1] \| late) | enables the fire pulse (T_p) |
| last | late & count[0] & ~count[1] | gate of the `done` latch with `run` (T_r) |
| clear | ~rst_n, inv_1 | holds the ring's even nodes low in reset |

With the ring's stage delay d, the first counting edge from rest comes after 16 d and the next ones every 26 d, so T_p = 42 d and T_r = 120 d plus a few gate delays. T_r ended at the fourth edge (94 d) in the first cut, which re-armed 2 ns before the fire comparator released at ff_hot and 200 uA, so two transfers fired on each crossing and the ripple reached 52.2 mV (run full1 below). One more lap re-arms 4.6 ns after the release there (run b1_reg_ff200).

| Port | Direction | Meaning |
|---|---|---|
| below | in | the fire comparator's output on the rail |
| rst_n | in | from mv_start, low until the rail first crosses V_R |
| fire_a, fire_b | out | fire pulses to the level shifters of networks A and B, through and2_2 with rst_n |
| vout, vss | supply | the rail and ground |

## Results

The controller bench loads each fire line with 40 fF of wire and a network's level shifter, and meters the controller's own supply at the corner's vrail. Figures are from `signoff sim signoff/maevolt.toml ctrl` at each corner (run folders b1_tt, b1_ss_cold and b1_ff_hot). Each run takes about 130 CPU s.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| T_p from rest (ns) | 22.8 | 41.4 | 14.6 |
| T_r from rest (ns) | 66.5 | 121.4 | 42.9 |
| T_r back to back (ns) | 67.6 | 123.2 | 43.4 |
| longest fire pulse against T_p (%) | 107.1 | 108.1 | 105.4 |
| first fire after the reset release with `below` held (ns) | 1.25 | 2.12 | 0.87 |
| fire pulse left after rst_n falls (ns) | 0.38 | 0.57 | 0.28 |
| energy a transfer (pJ) | 3.30 | 2.87 | 4.01 |
| trials of the edge sweep that fired at the re-arm edge | 11 of 21 | 10 of 21 | 11 of 21 |
| lock-ups, stray fires, alternation errors, sweep failures | 0 | 0 | 0 |

A back-to-back fire pulse is up to 8 % longer than one from rest, because the ring then goes on from its last lap instead of starting from rest. The 3-bit counter before it put three clock pins on the ring's tap, and with two the ring runs about 2 % faster, so T_p and T_r are 0.3 ns and 0.9 ns shorter at ff_hot. The network bench at ff_hot with a 15 ns pulse delivered 93.8 % of the ideal charge (run network_ff_tp15, row network_charge).

The energy a transfer is 3.30 pJ at tt against the row's 3.2 pJ, so the row is open (see the failure note on the controller's energy, which records the attempts). A scratch copy of the bench with a supply meter for each group of cells, run before the outputs took rst_n, gave 1.99 pJ for the ring, 0.63 pJ for the two counter flops, 0.09 pJ for the `late` latch, 0.17 pJ for the fire outputs and 0.42 pJ for the rest. The 3-bit counter took 3.41 pJ, of which the fifth lap cost 0.5 pJ (2.91 pJ with four laps).

The whole circuit at 100 uA and tt regulates at 1.658 V with 32.6 mV of ripple, 62.6 % efficiency, one transfer for each crossing and a re-arm 14.5 ns after the comparator's release (run b1_reg_tt). At 10 uA one transfer fires on each crossing at ss_cold and ff_hot, with the re-arm 59.5 and 24.2 ns after the release (runs b1_reg_ss10 and b1_reg_ff10), and at 200 uA the ripple is 19.4 and 26.4 mV (runs b1_reg_ss200 and b1_reg_ff200). The other figures are in the README, from the CI run of the 3-bit counter.

The controller contains 31 cells and 323 transistors, 130 of them in the ring.

## Hazards

We checked each race of the self-timed loop on the transistor-level runs above.

- Each latch is open only until its own output has changed, and its input is steady while it is open, because `go` and the `done` latch's gate exclude each other through `run`.
- A runt `go` leaves `phase` flipped or unchanged. Either way no state waits for an edge, and the next `below` fires at once or after one re-arm time.
- `go` also waits for `last` to clear, so a fire that follows a re-arm at once cannot reopen the `done` latch.
- At a back-to-back re-arm `run` is low for 1.1 to 2.7 ns. It must fall before the ring's last stage rises, or the first stage is pulled back in mid-edge and an extra edge circulates. The counting tap sits ten stages ahead of the last stage, so `run` falls 1.7 ns (ff_hot) to 5.9 ns (ss_cold) ahead of that edge and is high again before it (held runs of the ctrl bench above).
- A reset in mid-pulse clears both latches, and the fire pulse ends within 0.6 ns with no pulse on the other network, because rst_n also gates each output (and2_2). Without that gate a fire already on its way from `go` when rst_n fell could leave the controller a few ps after the reset, which the logic bench reported once when the ring became faster.
- A reset also drives the B1 input of the six stages that drive the ring's even nodes (clear), so those nodes go low, the odd ones follow high, and the ring is at rest two stages after `rst_n` falls. Without it, the edges of a transfer cut by a reset shorter than one pass of the ring (about 13 stage delays) ran on, and a `go` at the release added a new edge to them. In a transistor-level run at tt with `below` held, resets of 2.2, 3.2 and 4.7 ns during a pulse then gave pulses of 5.8, 26.9 and 26.1 ns against 23.2 ns. With the clear every pulse after a reset of 1.7 to 4.7 ns lasts 23.0 to 23.1 ns (the failure note on the short reset gives the run). The release moves no node of the ring, because the ring is already at rest.
- The count is a Johnson code, so each counting edge changes one of its bits. The decode of `last` has one more input, `late`, which rises with count[1] at the second counting edge, while count[0] is high. `late` comes through the latch (0.56 ns at tt) and ~count[1] through one inverter inside the nand3b, so `last` stays low there. In the tt run the decode's output did not leave the rail at any second counting edge.
- The 2-bit count has no state outside its code. A missed counting edge stretches one transfer by a lap, and `run` clears the count and `late` at every re-arm, so a disturbed count never stops the loop.
