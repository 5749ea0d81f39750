# Comparator: crowbar current in the first inverter on slow rail ramps

## What failed

With the rail crossing the fire threshold at 1 mV/us, the first vin inverter (XMP7, XMN7) drew up to 20 uA, and the comparator took 92 pC more from vin than its 1.9 uA of bias during one crossing at tt. At no load the rail falls at about 0.5 mV/us, so this would add about 1 uA to the quiescent input current. This is not yet solved.

## Cause

The low clamp on n1 compresses the first stage logarithmically near balance, so out2 moves only about 0.25 V for each mV of rail. On a slow ramp out2 spends microseconds near the threshold of the inverter that follows.

## Fix so far

The inverter devices were lengthened from 0.5 to 1 um, which cuts the extra charge to 26 pC a crossing (INV1 25.7 pC, the second inverter 3.4 pC) and costs 3 ns of delay. The following alternatives were tried and rejected:

| Change | delay_ns | recovery_ns | Extra charge a crossing |
|---|---|---|---|
| inverter L = 2 um | 42 | 20.5 | 16 pC |
| inverter current-starved to 0.5 uA from n1a | 47 | 31 | 18 pC |
| pfet side current-starved to 0.5 uA | 79 | 21 | 9 pC |
| both sides starved to 1 uA from a fixed nfet bias | 31 | 34 | 10 pC, offset +4.8 mV |
| keeper latch on out2 or x1 | stuck or no gain | | |
| output-driven hysteresis current into n1 | 43 | 32 | 23 pC |

A cleaner cure needs more gain ahead of the inverter without a static current at rest, or a clamp that does not load n1 near balance.

## Run

Slow-sweep part of the comparator bench at tt (1 to 19 us, 1 mV/us), with a copy of the cell that gives each inverter its own supply source (a development copy, not kept).
