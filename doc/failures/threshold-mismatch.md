# Thresholds: fire and rescue crossed over under mismatch

## What failed

In the first cut both comparators were copies of mv_comparator, with a 1 um² input pair, 0.5 um² mirror nfets and a gain-stage nfet of the mirror's size. A 30-sample mismatch run of the reference path alone at tt (thresholds bench) gave a fire threshold of 1.646 V mean with 32.7 mV sigma at the rail and a rescue threshold of 1.597 V mean with 37.2 mV sigma. The separation spread by 45 mV around its 50 mV design value and was negative in several samples (lowest -35.7 mV), so in those samples the rescue switch turned on before the networks fired. In the 10-sample whole-circuit run, sample 5 fired once after the reset release at both loads and then left the rail to the rescue switch, which is what a rescue threshold above the fire threshold does.

## Cause

The offset-setting devices were sized for delay alone. Thick-oxide devices of 1 um² or less mismatch by 12 mV (pfet) and 8 to 12 mV (nfet) in threshold, and the mirror nfets ran in weak inversion with a gm close to the pair's, so their mismatch reached the input almost unscaled. Referred to the rail, that is more than 20 mV sigma for each comparator against a separation of 50 mV.

## Fix

The devices that set the offset were sized from a mismatch budget (see the note on thresholds), the rescue comparator got its own cell, and the divider was regenerated with 66 units so that the rescue threshold could move down to 1.584 V. The same 30-sample run now gives 5.6 mV sigma for the fire threshold, 6.3 mV for the rescue threshold and 7.6 mV for the separation, whose lowest sample is 52.4 mV.

## Run

`signoff sim signoff/maevolt.toml thresholds --corner tt --samples 30 -j 2`, before the change (run folder base_mc30) and after it (run folder thresholds_mc30).
