# Comparator: delay doubled with a long mirror and a matched gain stage

## What failed

The first resizing for offset kept the gain-stage nfet XMN5 equal to the mirror nfets, as the first cut had it, and made all three W = 2 um, L = 2 um with a 24 um² input pair. The comparator bench at tt gave delay_ns = 130.0 and recovery_ns = 55.7, against 43.0 and 15.0 before and the rows' 100 and 50 ns. With the mirror at W = 1 um, L = 2 um it was still 113.5 and 41.2.

## Cause

n1 swings about 140 mV between its clamped rest and the gain stage's threshold, driven by the small difference current of a pair that is only partly steered near balance. A long gain-stage nfet adds its gate to n1 and has a lower gm for each unit of current, so n1 must move further on a larger capacitance. The pair's own drain and overlap capacitance added far less: four fingers instead of one changed the delay by 2.5 ns.

## Fix

The mirror stays long (W = 1 um, L = 4 um), where its gm is half the pair's, and the gain-stage nfet is short again (W = 1 um, L = 0.5 um). Its threshold no longer follows n1a, so the low clamp is referred to its own replica XMN6 instead of to n1a. The clamp was made stronger (W = 1 um, L = 1 um) and the replica narrower to keep n1's rest about 150 mV under the trip point. The comparator bench now gives delay_ns = 63.5, 59.1 and 61.0 and recovery_ns = 35.2, 30.7 and 39.0 at tt, ss_cold and ff_hot. The recovery is still about 24 ns longer than in the first cut, and the re-arm margin of the whole circuit pays for it.

## Run

`signoff sim signoff/maevolt.toml comparator --corner CORNER` on each cut, and a copy of the bench that saves n1, n1a and out2 (a development copy, not kept).
