# Controller: no transfer after a cold start at ss_cold

This failure is closed at 10 uA. The 200 uA case is not rerun yet.

## What failed

In the startup bench at ss_cold the rail settles at 1.61 V on the rescue switch and no network ever fires, at 10 and 200 uA. The row startup_fires reads 0 there. At tt and ff_hot the same bench fires at once.

## Cause

`below` is high and rst_n rises with the rail at 1.61 V, as intended. The simulator steps from 2.6 ns before the release to 4.0 ns after it in one step, across the rise of rst_n, rst_late and `go`. At the next point `go` is high and the toggle register still holds 0, and no later edge arrives, so the controller stays disarmed. Three loaded stages in place of two bare cells for rst_late did not change the result, so the register's recovery time is not the cause. The time-step control counts charge, and the controller's nodes hold less than its 10 fC tolerance, so nothing forces a shorter step.

## Fix

The edge-clocked toggle register was replaced by the latch pair (see the note on the lock-up after a missed edge), which fires from the level of `go`. The startup bench at ss_cold and 10 uA now settles in 28.5 us and fires 14 transfers after settling (run folder startup_ss_10u, 172 CPU s with the late-VREF case, which gives 1.611 V at the release of rst_n).

## Run

The startup bench at ss_cold and 10 uA, with the controller's internal nets written out from a development copy of the deck.
