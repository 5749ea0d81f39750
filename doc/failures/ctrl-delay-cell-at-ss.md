# Controller: delay cell faster at ss than at tt

## What failed

The first delay chain was built from sky130_fd_sc_hd__dlygate4sd3_1. A single cell on a 1.58 V rail gave 0.35 ns at ss_cold against 0.57 ns at tt, while the kit's Liberty gives 0.94 ns at ss, -40 C and 1.6 V. T_p would then have been shortest at the corner where the networks settle slowest.

## Cause

The cell's slow stage uses pfet_01v8_hvt at W = 0.42 um, L = 0.5 um. The ss parameters of that bin fail BSIM4's parameter check (negative Dsub and Pclm), which ngspice reports only without ng_nomodcheck. The device then conducts far too well at ss.

## Fix

The chain uses sky130_fd_sc_hd__clkdlybuf4s50_1, whose long devices are 0.82 um wide. Its corners order as expected (0.49 ns at tt, 0.74 ns at ss_cold and 0.37 ns at ff_hot, unloaded).

## Run

A one-cell deck through `signoff sim` at tt, ss_cold and ff_hot, comparing the seven delay cells of the library.
