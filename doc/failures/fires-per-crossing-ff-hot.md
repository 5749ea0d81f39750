# Regulation: a second fire without a crossing at ff_hot

## What failed

After the comparators were resized for offset, the regulation bench at ff_hot and 10 uA gave fires_per_crossing = 2 (13 crossings, rearm_margin_ns = 25.9). Every fourth or so crossing, network B fired about 4.3 us after network A with no crossing between them. The same bench with the first comparators gave 1 (rearm_margin_ns = 33.3).

## Cause

At 9.95 us the controller's register fell from 1 to 0 within one step, with `below` low, rst_n at the rail and low_hv low, so pulse_b fired for one T_p. The step before it was 10 ns, the bench's bound. The comparators changed the timing of the run but not the controller's inputs at that moment. A rerun with the largest step at 5 ns fired exactly once per crossing, with the same rail mean (1.6664 V) and ripple (30.6 mV).

## Fix

None in the comparators. The latch-pair controller, which has no register that waits for an edge, replaced the toggle register, and the row fires_per_crossing reads 1 at every corner in the CI run (ff_hot at 10 uA included), so it is no longer listed in signoff/pending.

## Run

`signoff sim signoff/maevolt.toml regulation --corner ff_hot --at iload=10u --samples 0` on both cuts, and copies of that bench saving rst_n and low_hv with the largest step at 10 ns and at 5 ns (development copies, not kept).
