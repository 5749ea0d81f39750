# Controller: fires ahead of `below` at no load

## What failed

In the no-load bench at tt, with the largest step at 50 ns, the controller fired about every 37 us although `below` never rose. The pulses lasted 9 ns instead of 23 ns. The post-processing then found fewer than two crossings of the fire threshold and gave no figure.

## Cause

The simulator. Each spurious fire came at the step in which the fire comparator began to trip. That 50 ns step failed to converge, ngspice cut it to 0.78 ns, and the accepted point already had `phase`, `run` and the first counter bit high. The controller had started a transfer from a failed Newton iterate, with the count in its second state, so the pulse ended at the next counting edge.

## Fix

The no-load bench holds its largest step at 20 ns. A 56 us development copy of the bench then fired 1.8 ns after `below` rose, with a full 23 ns pulse. The step-control note has both runs.

## Run

A development copy of benches/quiescent.sp at tt through a scratch configuration, ending at 56 us with the controller's latches, counter and `go` written out (run folders qdbg_tt and q_qmax=20n).
