# mv_start: vin_ok chatter at the threshold

## What failed

With the replica fixed, vin_ok still toggled seven times between VIN = 2.20 and 2.28 V on the 100 us ramp at tt before it stayed high.

## Cause

The hysteresis device was switched in on its source side. While it was off, its source node discharged towards the replica drain. When det_ok rose and the switch closed, that node took charge from the replica source, so the replica current into the decision mirror dipped, det_ok fell and the switch opened again.

## Fix

The switch now sits on the drain side of the hysteresis device, whose source stays on the replica source. Closing it adds current into the diode, which reinforces the decision. The same run then gave one rising and one falling edge.

## Run

`signoff sim signoff/maevolt.toml start --corner tt`, with the waveforms of xsa.rs and xsa.cmp written out from the run's deck.
