# Bias: bias_ok read high below 1 V of vin before the core ran

## What failed

The bias bench gave vin_bias_ok_v = 0.74 V (tt), 1.03 V (ss_cold) and 0.50 V (ff_hot) on the 1 ms ramp. At that moment the bias outputs carried a few pA, less than 1e-5 of their settled value. The core itself starts near vin = 1.0 V at tt and reaches 90 % of its current near 1.7 V.

## Cause

The detector compares a two-unit replica of the core current with a weak always-on pull-up of eight long pfets. Below about 1 V every device is subthreshold, the pull-up cannot lift det, and det stays near vss, which the output inverters read as a running core. Moving the pull-up to fewer devices or gating it by ng changed the crossing by less than 50 mV. A detector that compared a pfet copy of the core current with a leak to vss failed in another way, because the start-up kick pulls the pfet gate down before the core's nfet side conducts, so the copy read a running core too early.

## Fix

A 100 fF MIM capacitor from vin to det holds det up with a rising vin while the pull-up is still off, so det only falls once the replica sink, that is the core's own nfet side, conducts. The bias bench now prints ib_at_ok_pct, the current of one bias sink (its receiver on a settled supply, so that headroom does not hide it) when bias_ok rises, as a share of its settled value. It reads 3.2 % (tt), 6.2 % (ss_cold) and 1.3 % (ff_hot) on the 1 ms ramp, where bias_ok now rises at 0.93, 1.11 and 0.77 V of vin as the core starts, and 73 %, 100 % and 43 % on the 20 us ramp. The row bias_ok_started holds it at 1 % or more, against 1e-5 % before the fix.

## Run

`signoff sim signoff/maevolt.toml bias --corner CORNER` for tt, ss_cold and ff_hot (both ramps), and a development copy of the bench that wrote det, pg, ng and bias_ok, which is not kept.
