# mv_start: VIN detector lagging a 20 us ramp

## What failed

In the start testbench case with bias_ok high from the start and the sink current arriving at 8 us, vin reaching 3.3 V at 20 us, vin_ok rose only after the ramp had ended (at VIN = 3.3 V at tt and 3.0 V at ss_cold), although the slow ramp gives a rising threshold of 2.59 V at tt.

## Cause

The replica bodies sat on the replica source node rs. Six long devices put well and gate capacitance of more than 100 fF on rs, which only the 25 nA tail could charge, so rs trailed vin by more than 1 V during the ramp.

## Fix

The replica bodies are now tied to vin, so rs follows vin and the thresholds moved by less than 10 mV. The smaller rx diode and mirror also cut the lag. What remains is about 3 us from the decision node cmp, which settles on a net current of a few nA near the threshold, so vin_ok now rises at 3.0 V (tt), 3.0 V (ss_cold, the top of its ramp) and 3.3 V (ff_hot) on this ramp. The lag errs on the late side for a rising vin. For a falling vin it holds vin_ok high a few us too long, which has not been fixed.

## Run

`signoff sim signoff/maevolt.toml start --corner CORNER`, figure vin_ok_c_rise_v, with v(xsc.rs), v(xsc.rx) and v(xsc.cmp) written out from the run's deck.
