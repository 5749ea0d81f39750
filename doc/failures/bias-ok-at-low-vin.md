# Bias: bias_ok reads high below 1 V of vin before the core runs

## What failed

The bias bench gives vin_bias_ok_v = 0.74 V (tt), 1.03 V (ss_cold) and 0.50 V (ff_hot) on the 1 ms ramp. At that moment ib_fire is only a few pA, less than 1e-5 of its settled value. The core itself starts near vin = 1.0 V at tt and reaches 90 % of its current near 1.7 V. This is not yet solved.

## Cause

The detector compares a two-unit replica of the core current with a weak always-on pull-up of eight long pfets. Below about 1 V every device is subthreshold, the pull-up cannot lift det, and the output inverters read the low det as a running core. Moving the pull-up to fewer devices or gating it by ng changed the crossing by less than 50 mV.

## Fix

None yet. vin_ok in mv_start carries its own vin threshold (at least 2.6 V), so the false bias_ok does not arm the start latch. A real fix needs a reference current that holds det high at low vin, or a vin qualification inside mv_bias.

## Run

`signoff sim signoff/maevolt.toml bias --corner tt --at tramp=1m`, figure vin_bias_ok_v, with ib_fire and det written out from a development copy of the bench, which is not kept.
