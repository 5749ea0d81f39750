# Controller: ring restart close to its own edge

## What failed

With the counting tap at stage 7 of 13, `run` was low at each back-to-back re-arm until 0.9 ns after the ring's last stage had risen (tt). The ring then waited for `run` instead of running on. A `run` that falls after that edge pulls the first stage back in mid-edge, and the runt can circulate as an extra pair of edges, which shortens every later lap.

## Cause

`run` falls about 2.4 ns after the counting edge, through the counter, the `last` decode, the `done` latch and the XNOR, and rises again 1.2 to 3 ns later. Six stages after the tap left too little time at tt.

## Fix

The tap moved to stage 3, ten stages ahead of the ring's end. `run` has fallen and risen again 0.45 ns (ff_hot), 1.1 ns (tt) and 3 ns (ss_cold) before the last stage rises, and it falls 1.8 ns or more ahead of it at every corner. T_p and T_r fell from 46 and 98 to 42 and 94 stage delays.

## Run

`signoff sim signoff/maevolt.toml ctrl` at tt with the tap at stage 7 (run folder ctrl_tt1) and at stage 3 (ctrl_tt2), and at ss_cold and ff_hot with the tap at stage 3 (ctrl_ss_cold, ctrl_ff_hot). The bench writes out `run` and the ring's last stage.
