# Controller: a short reset leaves extra edges in the ring

## What failed

In the Icarus logic bench, a reset of 2 to 8 stage delays during a transfer, released with `below` high, was followed by fire pulses of 10 to 51 stage delays and by transfers 42 to 65 stage delays apart. With `below` held the fast transfers went on until `run` stayed low for a pass of the ring. A random reset of 4.5 stage delays in the same run did the same. Resets of 12 stage delays or more, and the 50-stage resets of the reset-in-mid-pulse cases, passed every check.

At transistor level (tt, kit cells extracted) a reset of 1.5 or 3.0 ns, 2.9 ns into a pulse with `below` held, gave one pulse of 17.6 or 14.0 ns against 24.3 ns, and the next fire followed 62.5 or 58.8 ns later against 69.6 ns. The ring's laps were back to 13.9 ns from the next lap on.

## Cause

A reset clears `phase` and `done`, so `run` falls and holds the ring's first stage high, but the edges already in the ring run on until they leave it, which takes one pass (about 13 stage delays). If `rst_n` rises within that pass while `below` is high, `run` rises again at once and the first stage starts a new edge while the old ones are still travelling. The counter, cleared by the low `run`, then counts the old edges too. The same mechanism is behind the restart-margin failure of the counting tap, there through the re-arm.

## Status

Not mended, and rtl/mv_ctrl.sv is unchanged. A fix must keep `go` from firing until the ring is at rest after `run` has fallen, or make a reset hold `run` low for a pass of the ring. Whether mv_start can produce so short a reset is open: its start latch sets again as soon as vin_ok returns with the rail above V_R.

## Run

`make logic-bench` (the directed short resets and the random sequence, seed 7), and for the transistor-level check a scratch deck on the fixture of benches/ctrl.sp through `signoff sim` at tt, 37 CPU s.
