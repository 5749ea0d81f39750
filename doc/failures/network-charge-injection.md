# Network: flying-capacitor nodes kicked out of range at the phase edges

## What failed

The first cut of mv_network drove S1 to S4 open together at the end of phi1 and switched S6 and S7 with fast gate edges. The network bench (benches/network.sp) then gave node_max_v = 3.73 V at tt (vin + 0.43 V) and 4.05 V at ff_hot (vin + 0.45 V), and node_min_v = -0.30 V at tt and -0.33 V at ff_hot. The limit is -0.3 V to vin + 0.3 V.

## Cause

During each non-overlap gap both plates of a flying capacitor float together. The pair t1 and b1 (or t2 and b2) then has only about 0.3 pF to ground, mostly the bottom plate, while S3 and S4 are 105 um wide. The channel charge and the overlap coupling of the switches that open into this gap move the whole pair. At the end of phi1 every gate rises, so both pairs jumped up by about 0.4 V from t = vin. At the start of phi1 the falling gates of S6, S7 and then S3, S4 pushed the pair t2, b2 below ground.

## Fix

Each pair is now released last by a switch whose other side is a stiff node and whose gate moves slowly, so that its channel charge returns to that node:

- at the end of phi1, S3 and S4 open first while S1 and S2 still hold the t nodes at vin, and S1 and S2 follow on a slow rising gate (4 um final pull-up in mv_switch_driver_s12),
- at the start of phi1, S7 opens last on a slow falling gate (0.42/1 um pull-down in mv_switch_driver_s67). S6 shares the gate but turns off earlier because of its higher source voltage.

S1 and S2 now follow S3 and S4 in both directions (mv_phase senses g34 with a low threshold). With the fix the bench gives node_min_v = -0.24 V and node_max_v = vin + 0.13 V at tt, -0.23 V and vin + 0.13 V at ss_cold, and -0.23 V and vin + 0.13 V at ff_hot. The remaining low excursion comes from the overlap of S4, whose gate must fall to about vout - 1 V before S4 conducts.

## Run

`signoff sim signoff/maevolt.toml network --corner tt` and `--corner ff_hot`, figures node_min_v, node_max_v and node_above_vin_v.
