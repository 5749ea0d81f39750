# mv_start: VIN detector that ignored vref

## What failed

The first VIN detector loaded the replica input device (gate at vref) with an nfet sink of half the replica tail current. In the tt run of the start testbench, vin_ok rose at VIN = 2.28 V and toggled nine times between 2.28 and 2.31 V. The source node of the replica followed VIN to within 40 mV (3.26 V at VIN = 3.3 V), so the replica never set the threshold.

## Cause

A current sink of half the tail current cannot absorb the whole tail current. The replica drain rose to its source, the excess current had nowhere to go and the tail fell into triode. The decision was therefore the tail current against the sink current, which holds at almost any VIN and has nothing to do with vref or the comparator's headroom.

## Fix

The replica now drains into a diode-connected nfet, so it carries the whole tail current whenever VIN leaves the tail its headroom. A mirror of that diode with twice its width pulls the decision node against one pfet unit, so the detector trips where the tail has lost half its current.

## Run

`signoff sim signoff/maevolt.toml start --corner tt`, before and after the change.
