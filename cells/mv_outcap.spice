.subckt mv_outcap vout vss

* RAIL RESERVOIR
* Sized so one tt transfer (49.5 pC) steps the rail by about 25 mV. The units are plain copies, so one
* kit instance with m serves: nothing here is matched.
XC1 vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1112   $ 1112 x 1.8 pF = 2.0 nF
.ends mv_outcap
