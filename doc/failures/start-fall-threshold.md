# mv_start: falling threshold under the comparators' lowest supply

## What failed

With a replica of W = 0.42 um and L = 10 um, vin_ok rose at 2.32 V and fell at 2.15 V at tt. The comparator testbench gives a lowest working VIN of 2.205 V at tt and 2.375 V at ss_cold, so on a slow fall vin_ok stayed high while the comparators could no longer decide.

## Cause

The hysteresis is about 0.2 V, and the replica ran at a current density close to that of the comparator's input pair, so the falling threshold sat below the comparator's limit.

## Fix

The replica is now three L = 20 um devices in series, and the hysteresis path is three more switched in parallel. That lifts both thresholds by about 0.25 V. The replica bodies were later tied to vin so that the source node follows a fast vin ramp. The falling threshold is now 2.36 V at tt, 2.48 V at ss_cold and 2.25 V at ff_hot, and the rising one (2.59, 2.69 and 2.50 V) stays under 2.9 V at every corner.

## Run

`signoff sim signoff/maevolt.toml start --corner CORNER` for tt, ss_cold and ff_hot.
