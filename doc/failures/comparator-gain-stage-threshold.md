# Comparator: gain stage held half on by the n1 clamp

## What failed

The first cut of mv_comparator had a low clamp on n1 fed by about 50 nA, with the clamp and its replica of equal size, a gain-stage nfet of half the load's density and a 0.25 uA pull-up. The comparator bench (fire comparator through mv_divider, rail at 0.1 mV/ns) gave delay_ns = 99.7 and recovery_ns = 58.6 at tt against 50 and 25. A later cut with the gain-stage nfet at L = 0.5 um and the mirror load at L = 1 um never switched at all, because out_hv stayed high with the rail 25 mV above the threshold.

## Cause

With equal devices the clamp holds n1 within about 30 mV of balance, where the gain-stage nfet still carries half of the pull-up current. Thick-oxide nfets need about 64 mV for each factor e of current here, so out2 sat in mid-range and the recovery was a slow fight between the pull-up and a gain stage that was never off. In the second cut the shorter gain-stage nfet had a lower threshold than the load, so its trip point lay below the clamped rest level of n1.

## Fix

The load, the mirror and the gain-stage nfet now share W = 1 um and L = 0.5 um, so the gain stage trips at balance. The clamp (L = 2 um) is longer than its replica (L = 1 um), so it is nearly off at balance and holds n1 further below the trip point when the rail is high. The pull-up and the tail are 0.5 uA and 1.0 uA mirror units. The bench gives delay_ns = 43.0, recovery_ns = 15.0 and offset_mv = 0.24 at tt.

## Run

`signoff sim signoff/maevolt.toml comparator --corner tt`, figures delay_ns, recovery_ns and offset_mv.
