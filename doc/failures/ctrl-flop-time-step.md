# Controller: toggle register flips or misses under long time steps

## What failed

In the whole-circuit benches the toggle register sometimes missed a clock edge, after which the controller stayed disarmed with `go` high and the rescue switch held the rail. In other runs it toggled with no clock at all, a few microseconds after its last edge, and fired a network with the rail above the threshold.

## Cause

Both are simulation faults, not circuit ones. With trapezoidal integration and 1 ns steps, the fast clock edge rang from point to point and the register did not capture it. With Gear integration and 20 ns steps, the ngspice build on this machine (configured with its predictor) starts each step from an extrapolated solution, and over a long quiet step Newton can settle the register's small internal nodes in the other state.

## Fix

Every whole-circuit bench uses Gear integration and holds the step to 10 ns or less. A 12 us run at 10 uA then gave one register edge for every `go` edge and every `below` crossing, at 2, 5 and 10 ns steps alike. The no-load bench needs longer steps to stay near its budget, so it runs at 50 ns and its post-processing counts fires per crossing, which exposes any flip.

## Run

A 12 us regulation deck at 10 uA and tt with the register's clock, output and the chain taps saved, at 2, 5, 10 and 20 ns maximum steps, with trapezoidal and Gear integration.
