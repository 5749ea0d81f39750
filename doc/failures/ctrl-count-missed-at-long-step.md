# Controller: lap counter misses a ring edge at 1 ns steps

## What failed

With the largest step of the controller bench at 1 ns, one transfer in the held run at tt re-armed after 69.5 ns instead of 55 ns. The first bit of the lap counter did not change at the fourth counting edge, although its input had been steady for 13 ns, and it changed one lap later.

## Cause

The simulator, not the circuit. The counting edge is slow (about 2 ns from 10 to 90 %), and the flip-flop's internal nodes hold less charge than the step control looks at, so a step of 0.3 to 0.4 ns across the edge left its master and slave unresolved. The same run with the largest step at 0.5 ns counted every edge.

## Fix

The controller bench runs with a largest step of 0.5 ns. A miscount costs one lap (about 14 ns at tt) of T_p or T_r and never stops the loop, because `run` clears the counter at every re-arm. The row ctrl_rearm_steady bounds the change of the back-to-back re-arm time at 5 %, so a missed edge in the held run fails it.

## Run

`signoff sim signoff/maevolt.toml ctrl --corner tt` with the largest step at 1 ns (run folder ctrl_tt2) and at 0.5 ns, with the counter bits written out from a development copy of the bench.
