# Controller: a short reset leaves extra edges in the ring

## What failed

In the Icarus logic bench, a reset of 2 to 8 stage delays during a transfer, released with `below` high, was followed by fire pulses of 10 to 51 stage delays and by transfers 42 to 65 stage delays apart. With `below` held the fast transfers went on until `run` stayed low for a pass of the ring. A random reset of 4.5 stage delays in the same run did the same. Resets of 12 stage delays or more, and the 50-stage resets of the reset-in-mid-pulse cases, passed every check.

At transistor level (tt, kit cells extracted) a reset of 1.5 or 3.0 ns, 2.9 ns into a pulse with `below` held, gave one pulse of 17.6 or 14.0 ns against 24.3 ns, and the next fire followed 62.5 or 58.8 ns later against 69.6 ns. The ring's laps were back to 13.9 ns from the next lap on.

## Cause

A reset clears `phase` and `done`, so `run` falls and holds the ring's first stage high, but the edges already in the ring run on until they leave it, which takes one pass (about 13 stage delays). If `rst_n` rises within that pass while `below` is high, `run` rises again at once and the first stage starts a new edge while the old ones are still travelling. The counter, cleared by the low `run`, then counts the old edges too. The same mechanism is behind the restart-margin failure of the counting tap, there through the re-arm.

## Fix

A reset now drives the B1 input of the six ring stages that drive the even nodes, through an inv_1 on `rst_n` (rtl/mv_ctrl.sv, `clear`). Those nodes go low, the odd nodes follow high, and the ring holds its rest pattern two stages after `rst_n` falls, whatever edges it held. The release changes no node of the ring. The B1 inputs were tied low before, so the stages and their delays are unchanged. A reset shorter than two stage delays is not covered.

mv_start can give a short reset. Its start latch is cleared while vin_ok is low and sets again as soon as vin_ok returns with the rail above V_R, so a short dip of VIN gives a reset about as long as the dip of vin_ok. That case has not been simulated on the whole circuit.

## Runs

- `make logic-bench` (the directed short resets of 2 to 16 stage delays and the random sequence, seed 7) printed `failures = 0` with the clear, against 44 without it.
- A scratch deck on the fixture of benches/ctrl.sp at tt (kit cells extracted, 47 CPU s a run) held `below` high from 151 ns and took `rst_n` low for 1.7, 3.2, 4.7 and 2.2 ns at the controller at 400, 700, 1000 and 1300 ns. The last three fell during a pulse. Without the clear the pulses after those three releases lasted 26.9, 26.1 and 5.8 ns, and with it 23.07, 23.06 and 23.01 ns, against 23.17 ns from rest. The next fire followed 68.1 ns after each release with the clear, the re-arm time from rest.
