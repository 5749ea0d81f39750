# Controller: re-arm ahead of the comparator's release at ff_hot

## What failed

With the comparators resized for mismatch and the first cut of the latch-pair controller, the ripple at ff_hot and 200 uA was 52.2 mV against the specification's 50 mV (run full1, a whole `signoff run` through a scratch output folder). Every crossing fired two transfers, 39 ns apart.

## Cause

The controller re-armed after four counting edges (T_r = 94 stage delays, 35 ns at ff_hot), but the resized fire comparator released `below` 40.9 ns after a fire there. The ring is fastest at ff_hot while the comparator is not, so the margin that DR2 asks for was lost at that corner only. At 100 uA the margin was 4.5 ns.

## Fix

`last` now decodes the fifth counting edge (T_r = 120 stage delays: 68 ns at tt, 124 ns at ss_cold, 44 ns at ff_hot). At ff_hot and 200 uA one transfer fires a crossing, the ripple is 26.4 mV and the re-arm follows the release by 5.7 ns (run reg5_ff200). With the 2-bit lap count of the controller's energy note the ring is about 2 % faster, and this margin is 4.6 ns (run b1_reg_ff200). The controller's energy rose from 2.91 to 3.41 pJ a transfer at tt (run ctrl5_tt), and the efficiency at 100 uA and tt is 58.9 % on the schematic network (run reg5_tt100).
