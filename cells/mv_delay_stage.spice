.subckt mv_delay_stage a x vpwr vgnd

* LOADED DELAY STAGE
* The 100 fF load slows each stage to about 1.2 ns at tt, so 45 stages set T_r where 120 bare
* cells would. The bare chain made the whole-circuit run several times over its CPU budget.
X1 a vgnd vgnd vpwr vpwr x sky130_fd_sc_hd__clkdlybuf4s50_1   $ dlygate4sd3_1 runs faster at ss than at tt in the kit models
XC1 x vgnd sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=1               $ 100 fF, adds about 0.7 ns
.ends mv_delay_stage
