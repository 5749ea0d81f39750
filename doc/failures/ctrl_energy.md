# ctrl_energy

The row ctrl_energy asks for at most 3.2 pJ a transfer from the rail at tt, taken by the ctrl bench with `below` held, so every transfer is exactly five laps of the ring. The 3-bit counter gave 3.41 pJ (run ctrl5_tt). Every figure below is from `signoff sim signoff/maevolt.toml ctrl --corner tt`, with its run folder, unless a scratch copy of the bench is named.

A scratch copy of the bench with a supply meter for each group of cells (run explore/a1_per) split the energy of attempt 1 as follows.

| Part | pJ a transfer |
|---|---|
| ring, 13 a2111oi_0 stages | 1.99 |
| two counter flops | 0.63 |
| late latch | 0.09 |
| fire outputs, with 40 fF and a level shifter on each line | 0.17 |
| phase and done latches, decodes, `run` | 0.42 |

Each flop takes about 63 fJ a lap, nearly all of it on the clock edges, against 15 fJ for each edge of a ring stage. A transfer held back to back is 130 stage delays whatever the ring's length, because T_r from rest must stay at 120 stage delays and the re-arm tap ten stages ahead of the ring's end. The ring's share can then only fall with a cheaper stage edge, and we found no kit cell with a slower edge for its capacitance than the a2111oi_0 with its four series pfets.

## Attempt 1

The 3-bit Johnson counter became a 2-bit Johnson count with a dlrtp_1 latch (`late`) set by the first rise of count[1], so two flops instead of three see every lap. `late` tells the fifth counting edge from the first. The ring runs faster with one clock pin less on its tap (lap 13.58 ns against 13.8 ns).

3.30 pJ (run a1_tt). Every other ctrl row held at tt.

This design is kept. With both fire outputs gated by rst_n (and2_2 in place of buf_2, which the logic bench needed, see the controller note) it gives 3.30 pJ (run b1_tt).

## Attempt 2

A ripple count: count[0] toggles on each counting edge and count[1] on each fall of count[0] (dfrtn_1), with `late` kept. Only one flop sees every lap.

3.41 pJ (run a2_tt). The toggling flop took 0.47 pJ against 0.34 pJ for a Johnson flop, and count[1] still took 0.26 pJ for its five clock edges a transfer, so the count and its inverters cost 0.15 pJ more than in attempt 1 (scratch run explore/ripple_per).

## Attempt 3

`late` from an o21a_1 that holds itself through its own input, set by a nor2_1 decode of the third counting edge (count at 10), in place of the latch.

3.41 pJ with one counting edge missed in two of the five held transfers (held jitter 12.7 %, run a3_tt). With the step tolerances and the largest step halved every edge was counted and the figure was 3.315 pJ (scratch run explore/a3_per_half), against 3.301 pJ for attempt 1 at the same settings. The o21a_1 and the nor2_1 together cost as much as the latch. The missed edge is the one described in the failure note on the lap counter at long time steps.

## Attempt 4

A 65-stage ring, so that one lap is one transfer and no flop sees the ring at all. From rest ring[42] first rises after 42 stage delays (T_p) and ring[55] after 120 (T_r), a latch on ring[42] marks the end of the pulse, and ring[41] keeps `last` low while that latch rises. T_p, T_r and the back-to-back re-arm are the same 42, 120 and 130 stage delays as with the 13-stage ring.

2.58 pJ (run a4_tt), with every ctrl row at tt met (pulse_max_pct 109.7 % against 110 %). The ctrl bench then took 8.8 CPU minutes against 2.2, over the 6 CPU minutes that one ngspice run may take, because the extracted ring cells quadruple the cost of each time point. The whole-circuit benches would slow down in the same way, and the clean-clone CI run already takes 178 of its 180 CPU minutes. This design was not kept.

## Outcome

3.2 pJ is not reached with the 13-stage ring. The best design kept is attempt 1 with gated outputs at 3.30 pJ (run b1_tt), and the row is listed in signoff/pending with that figure. Reaching the row needs fewer ring stage edges a transfer, such as the one-lap ring of attempt 4, and that needs a larger simulation budget for the controller.
