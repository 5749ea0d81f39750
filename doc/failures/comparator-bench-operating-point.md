# Comparator bench: no DC operating point

## What failed

At tt every gmin and source-stepping attempt of the comparator bench failed, and ngspice fell back to a transient operating point. The bias and the idle current that the bench reported came from a start that nothing in the bench chose.

## Cause

Two parts of the bench, not the comparator, had no DC solution. The supply sweeps altered the rail source's dc value, but the source was a PWL with no dc term, so the operating point took the PWL's last value (1.575 V) rather than the 1.66 V at which the transient starts. The transfer source `BQ` read `time`, which is stale in a DC analysis, and its condition on its own output `v(q) < 1.5` switched 100 uA in and out between iterations, so Newton never settled.

## Fix

The rail source has an explicit `dc 1.66`, and the transfer is enabled by a source of its own (`VSTEP`, 0 until 21 us) in place of `time`. The tail current now comes from mv_bias, as in the top level, so the bench's idle current follows the corner, and a 0 V meter (`VMETER`) measures the comparator alone. Every corner now finds its operating point without gmin or source stepping.

## Run

`make comparator-idle` runs the comparator bench and the whole-circuit idle deck at tt, ss_cold and ff_hot and compares the sum of the drain currents of the same eight devices on VIN (figure iq_devices_ua against idle's fire_comparator_iq_ua).
