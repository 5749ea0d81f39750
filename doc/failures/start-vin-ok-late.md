# mv_start: vin_ok late at ss_cold

## What failed

In the start-up bench at ss_cold, vin_ok rose about 13.9 us after VIN had reached its final value, and the rail entered its window at 40.3 us of the 50 us allowed. The start-up time was set by the detector and not by the converter.

## Cause

vin_ok waited for the settling ramp of DR15 (240 fF on one 25 nA unit, 10.6 us at ff_hot and 13.8 us at ss_cold), which has to outlast a VREF that rises with VIN. The rescue switch is enabled by vin_ok, so the rail did not start to charge until the whole ramp had passed.

## Fix

The settling ramp is cut to about 25 fF (1 to 1.4 us), which still covers a bias_ok that reads high before the bias current flows. A second delay (`hold`) starts when vin_ok rises and gates only the set term of the start latch, so the rescue switch charges the rail while VREF finishes its ramp. The detector's mirror is four units and its tail and load two units each, so cmp slews on a larger current. vin_ok now rises about 1.0 us after VIN crosses the detector's level at every corner (row vin_ok_lag).

The first `hold` was a ramp of about 170 fF on one 25 nA unit. The bias current spreads by about 2.5 times from ss_cold to ff_hot, and in the whole circuit at ff_hot the ramp lasted only 3.5 us, so with VREF rising with VIN the start latch set at a rescue threshold of 1.35 V and rst_n rose with the rail at 1.19 V (row startup_vref_ramp, run su2). The converter then fired back to back behind a rising fire threshold, and each such run took about 475 s. `hold` is now an RC of about 7.9 MOhm of res_high_po and 2 pF of MIM, which spreads far less: 8.7, 10.3 and 7.5 us at tt, ss_cold and ff_hot on the start bench (figure start_delay_us, run st2). The rail is at least 1.577 V when rst_n rises in every start-up case at every corner, and the worst start-up at ss_cold is 27.2 us (row startup_fast, at most 35 us, runs su3 and su4).

## Run

`signoff sim signoff/maevolt.toml start --corner CORNER` (figure vin_ok_lag_us) and `signoff sim signoff/maevolt.toml startup --corner ss_cold` (figure settle_us, 22.4 us at 10 uA and 27.2 us at 200 uA).
