# mv_start: reset released while VREF was still rising

## What failed

With VREF rising with VIN over a 20 us ramp (the start-up bench's default), rst_n rose with the rail at 1.18 V at ff_hot and 10 uA. The row on the rail at the reset release needs at least 1.5 V.

## Cause

The VREF detector is an nfet against one 25 nA unit, so it trips at the nfet's threshold: 0.70 V at ff_hot and 0.95 V at ss_cold (start bench, case B). The settling delay that follows took 5.4 us at ff_hot, so `vin_ok` rose about 17 us into the ramp with VREF near 1.0 V. The rescue threshold is a fixed fraction of VREF, and the start latch sets once the rail is above it, so the latch set with the rail well below its final rescue threshold.

## Fix

The settling capacitor went from 120 fF to 240 fF (an 11 by 11 um MIM). The delay is now 10.6 us at ff_hot and 13.8 us at ss_cold, which covers the 8.4 us between the detector tripping and the end of a 20 us ramp at ff_hot. The rail at the reset release is then set by the rescue threshold with VREF at 1.2 V.

## Runs

- `signoff sim signoff/maevolt.toml start --corner ff_hot` and `--corner ss_cold`: vref_trip_v 0.695 and 0.947 V, settle_us 10.6 and 13.8 us.
- `signoff sim signoff/maevolt.toml startup --corner ff_hot --at iload=10u`: rail_at_reset_v 1.5515 V (was 1.181 V), settle_us 19.2 us, 11 fires after settling.
