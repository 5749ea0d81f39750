# Divider: tap led the rail because the string's own capacitance was not counted

## What failed

The first compensation of mv_divider had 1.2 pF from vout to each tap and 0.336 pF (tap_fire) and 0.288 pF (tap_rescue) to vss. With the rail ramped at 0.1 mV/ns, tap_fire led its ideal 32/44 share by 10 ns, and a 25 mV rail step overshot at the tap by 1.5 %. Either error then decays with the tap's Thevenin resistance and total capacitance, about 0.5 us.

## Cause

The res_high_po units carry their own capacitance to the substrate (about 0.06 pF seen at each tap), and the comparator gate and the port wire add about 14 fF. Both act as bottom capacitance, so the capacitive ratio came out 1.5 to 2 % away from the resistive one.

## Fix

The bottom capacitors were resized against the measured error to 16 x 12.6 um (tap_fire) and 14 x 12.65 um (tap_rescue), with 14 fF of load at each tap as at the top level. The lag is now 0.18 to 0.23 ns at tap_fire and 0.38 to 0.48 ns at tap_rescue over tt, ss_cold and ff_hot, and a 25 mV step is within 0.16 mV of its final tap value after 2 ns.

## Run

A development bench with a rail ramp and step on mv_divider alone, which is not kept,, at tt, ss_cold and ff_hot.
