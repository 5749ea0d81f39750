# mv_network layout: DRC and LVS faults of the redraw

## What failed

The first draws of the network with its five new switches and four new drivers had DRC errors and one LVS split.

- The high-voltage n-wells of S6P and S3, and of W3A and S1, were closer than the 2.0 um that the rules ask.
- Single-pin metal3 tracks were under the minimum area.
- Tracks of two rows of one channel band could not be ordered, because their nets crossed in both directions.
- LVS split the S3 well net, because W3A's inner bar did not reach its ring tie.

## Fix

The devices are spaced for the 2.0 um n-well rule, single-pin tracks are 0.74 um wide, the script inserts a gap before the upper-row device where the order would cycle, and W3A's bar is extended to its tie. Channel tracks and risers are now assigned by layout/draw.tcl itself.

## Run

`signoff run signoff/mv_network.toml`: zero DRC errors, an LVS match and SIGNOFF PASS.
