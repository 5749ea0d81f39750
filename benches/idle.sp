Maevolt at rest: idle current of the fire comparator in the whole circuit

.param third=0
.param vpreset=1.675

.include ../cells/maevolt.spice
.include ../build/ctrl/mv_ctrl.spice

* SOURCES
Vsrc vsrc 0 {vdd}
Rsrc vsrc vin 1
Vrefs vrefs 0 1.2
Rref vrefs vref 10k
xdut vin 0 vout vref third maevolt
* third = 1 ties the mode strap to vin, for the 1/3 mode
Ethird third 0 vin 0 {third}

* PRESETS
* The rail starts 25 mV above the fire threshold, as in the comparator bench, and only the divider
* loads it, so no transfer fires in the window.
.include preset.spice

.option klu method=gear
.tran 1n 8u 0 10n

.control
set wr_singlescale
save v(vout) v(xdut.below) @m.xdut.xcmpf.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcmpf.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcmpf.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcmpf.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcmpf.xmp6.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcmpf.xmp7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcmpf.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcmpf.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id]
run

* SUPPLY CURRENT
* Every device of the comparator with its source on vin, the drain currents added.
let icmp = (@m.xdut.xcmpf.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmpf.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xdut.xcmpf.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmpf.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xdut.xcmpf.xmp6.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmpf.xmp7.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xdut.xcmpf.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcmpf.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran icmp_avg avg icmp from=6u to=8u
meas tran below_max max v(xdut.below) from=6u to=8u
meas tran vout_end find v(vout) at=8u
let fire_comparator_iq_ua = icmp_avg*1e6
print fire_comparator_iq_ua
quit
.endc
.end
