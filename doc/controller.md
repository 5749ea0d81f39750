# Controller

mv_ctrl turns the fire comparator's `below` into alternate fire pulses for the two networks. It is written in rtl/mv_ctrl.sv, synthesised by `make rtl` to sky130_fd_sc_hd cells only, and powered from the rail. There is no clock. Two latches hold the state, and a ring oscillator that runs only during a transfer and its re-arm time counts out T_p and T_r.

## Operation

The controller is idle with `phase = done`, so `run = phase ^ done` is low. While `below` is high and the controller is idle, `go` opens the `phase` latch, which takes `~done`. `run` then rises and closes the latch again, so `go` ends by itself after a few gate delays.

`run` releases the reset of a 3-bit Johnson counter and starts a 13-stage ring of a2111oi_0 cells. The counter steps on each rising edge of the ring's third stage. The fire pulse of the network chosen by `phase` lasts until the second counting edge (T_p). At the fifth counting edge `last` opens the `done` latch, which takes `phase`. `run` falls, clears the counter and closes the latch, and the controller is armed again. A `below` that is still high fires the other network at once.

| Signal | Kind | Meaning |
|---|---|---|
| phase | latch, reset to 0 | network of the last fire, 1 for A |
| done | latch, reset to 0 | `phase` at the last re-arm |
| run | phase ^ done | a transfer or its re-arm time is in progress |
| go | below & ~run & ~last | gate of the `phase` latch |
| count | 3 dfrtp_1, reset by ~run | laps of the ring since the fire |
| early | ~(count[1] \| count[2]) | enables the fire pulse (T_p) |
| last | count[2] & ~count[1] | gate of the `done` latch with `run` (T_r) |
| clear | ~rst_n, inv_1 | holds the ring's even nodes low in reset |

With the ring's stage delay d, the first counting edge from rest comes after 16 d and the next ones every 26 d, so T_p = 42 d and T_r = 120 d plus a few gate delays. T_r ended at the fourth edge (94 d) in the first cut, which re-armed 2 ns before the fire comparator released at ff_hot and 200 uA, so two transfers fired on each crossing and the ripple reached 52.2 mV (run full1 below). One more lap re-arms 5.7 ns after the release there.

| Port | Direction | Meaning |
|---|---|---|
| below | in | the fire comparator's output on the rail |
| rst_n | in | from mv_start, low until the rail first crosses V_R |
| fire_a, fire_b | out | fire pulses to the level shifters of networks A and B, through buf_2 |
| vout, vss | supply | the rail and ground |

## Results

The controller bench loads each fire line with 40 fF of wire and a network's level shifter, and meters the controller's own supply at the corner's vrail. Figures are from `signoff sim` of the ctrl bench at each corner through a scratch copy of signoff/maevolt.toml with the same cells and benches (run folders ctrl5_tt, ctrl5_ss_cold and ctrl5_ff_hot). Each run takes about 100 CPU s.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| T_p from rest (ns) | 23.1 | 42.2 | 14.9 |
| T_r from rest (ns) | 68.0 | 124.3 | 43.8 |
| T_r back to back (ns) | 69.1 | 126.2 | 44.2 |
| longest fire pulse against T_p (%) | 105.8 | 108.0 | 103.9 |
| first fire after the reset release with `below` held (ns) | 1.21 | 1.96 | 0.82 |
| fire pulse left after rst_n falls (ns) | 0.67 | 1.06 | 0.54 |
| energy a transfer (pJ) | 3.41 | 2.98 | 4.19 |
| trials of the edge sweep that fired at the re-arm edge | 10 of 21 | 10 of 21 | 9 of 21 |
| lock-ups, stray fires, alternation errors, sweep failures | 0 | 0 | 0 |

A back-to-back fire pulse is up to 8 % longer than one from rest, because the ring then goes on from its last lap instead of starting from rest. T_p at ff_hot is 2 ns shorter than with the previous controller, and the network bench at ff_hot with a 15 ns pulse still delivers 93.8 % of the ideal charge (run network_ff_tp15, row network_charge). The fifth lap costs 0.5 pJ a transfer at tt (2.91 pJ with four laps), and the row on the controller's energy was moved from 3.2 to 3.5 pJ with it. The efficiency rows hold at 57 % and 55 % with it (58.9 % at 100 uA and tt on the schematic network, run reg5_tt100).

The whole circuit regulates with this controller at every corner and load. Its figures are in the README, from the CI run.

The ring clear was added after the results above. With it, `signoff sim` of the ctrl bench at tt (run folder ctrl_clear_tt) gave T_p 23.19 ns, T_r 68.09 ns from rest and 69.07 ns back to back, the first fire after the reset release 1.19 ns, the pulse left after rst_n falls 0.69 ns and 3.41 pJ a transfer, with no lock-up, stray fire, alternation error or sweep failure. In the clean-clone CI run at 4c558cd the ctrl bench gave the same figures at tt, and at ss_cold and ff_hot T_p 42.1 and 14.9 ns, T_r from rest 124.6 and 43.8 ns, the longest pulse 108.3 and 104.0 % of T_p, the first fire after the release 2.09 and 0.83 ns, the pulse left after rst_n falls 1.06 and 0.54 ns, and 2.97 and 4.19 pJ a transfer.

The controller contains 31 cells and 325 transistors, 130 of them in the ring.

## Hazards

We checked each race of the self-timed loop on the transistor-level runs above.

- Each latch is open only until its own output has changed, and its input is steady while it is open, because `go` and the `done` latch's gate exclude each other through `run`.
- A runt `go` leaves `phase` flipped or unchanged. Either way no state waits for an edge, and the next `below` fires at once or after one re-arm time.
- `go` also waits for `last` to clear, so a fire that follows a re-arm at once cannot reopen the `done` latch.
- At a back-to-back re-arm `run` is low for 1.2 to 3.0 ns. It must fall before the ring's last stage rises, or the first stage is pulled back in mid-edge and an extra edge circulates. The counting tap sits ten stages ahead of the last stage, so `run` falls 1.8 ns (ff_hot) to 5.9 ns (ss_cold) ahead of that edge and is high again before it.
- A reset in mid-pulse clears both latches, and the fire pulse ends within 1.1 ns with no pulse on the other network.
- A reset also drives the B1 input of the six stages that drive the ring's even nodes (clear), so those nodes go low, the odd ones follow high, and the ring is at rest two stages after `rst_n` falls. Without it, the edges of a transfer cut by a reset shorter than one pass of the ring (about 13 stage delays) ran on, and a `go` at the release added a new edge to them. In a transistor-level run at tt with `below` held, resets of 2.2, 3.2 and 4.7 ns during a pulse then gave pulses of 5.8, 26.9 and 26.1 ns against 23.2 ns. With the clear every pulse after a reset of 1.7 to 4.7 ns lasts 23.0 to 23.1 ns (the failure note on the short reset gives the run). The release moves no node of the ring, because the ring is already at rest.
- The decodes of `early` and `last` change one input at a time, because the count is a Johnson code. The two states outside the code decode as `last` or lead to it within one lap, so a disturbed count shortens or stretches one transfer and never stops the loop.
