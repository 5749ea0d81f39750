# Controller: lock-up after a missed edge of go

## What failed

The first controller fired through a toggle register clocked by `go`, and `go` ended only when the toggle reached the end of the delay chain. Whenever the register missed an edge of `go`, whether from a runt `below`, a reset release under `go` or a long simulator step, `go` stayed high with nothing left to end it. The controller then never fired again and the rescue switch held the rail (rows startup_fires and vout_mean_mismatch, and the note on the cold start at ss_cold).

## Cause

The only way out of the fired state was an edge that the failure itself had suppressed.

## Fix

The toggle register is replaced by two level-sensitive latches. `phase` follows `~done` while `go` is high, and `done` follows `phase` at the end of the re-arm time. `run = phase ^ done` ends `go` and closes the `done` latch, so each latch closes through its own output and no state waits for an edge. A runt `go` leaves `phase` either flipped, which starts a normal transfer, or unchanged, in which case the next `below` fires at once. The controller leaves reset with `phase = done`, so a `below` that is already high fires at the release.

## Run

`signoff sim signoff/maevolt.toml ctrl` at tt, ss_cold and ff_hot, figures first_fire_ns, lockups and sweep_failures.
