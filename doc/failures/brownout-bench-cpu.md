# Brown-out bench over the CPU limit

## What failed

The first brown-out bench ran the whole case, from regulation at 3.3 V through the fall to 2.0 V, the 50 us hold and the return. It took 592 s at tt and 695 s at ss_cold, over the 6 CPU-minutes that one run may take. A run with CPU time printed at each stop (tt) spent 395 s of its 473 s between 1 and 14 us, where the input falls past the point at which the 2/3 ratio can hold the rail and the starved converter fires back to back, and only 19 s in the hold and the return.

## Fix

The CI bench starts where the input has reached 2.0 V, with the converter stopped by vin_ok and the rail at 1.50 V, the level that the whole case gives there at tt (1.4994 V with the first network, 1.5083 V with the redrawn one, and 1.4444 V at ss_cold). It takes about 2 CPU-minutes. The whole case stays as `make brownout-full`, whose runs took 915 and 971 s with the redrawn network, and its dip and recovery agree with the CI bench's within 7 mV and 1 us.

## Run

`signoff sim signoff/maevolt.toml brownout --corner tt,ss_cold` (runs bo4 and bo5).
