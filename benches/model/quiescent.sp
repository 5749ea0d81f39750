Maevolt blocks at rest with the rail held, and the rail's reservoir

.param third=0
.param vhold=1.68
.param vpreset={vhold}

.include ../../cells/maevolt.spice
.include ../../build/ctrl/mv_ctrl.spice

* SUPPLIES
* The rail is held above the fire threshold and its release, so nothing fires.
Vsrc vsrc 0 {vdd}
Rsrc vsrc vin 1
Vrefs vrefs 0 1.2
Rref vrefs vref 10k
Vhold hold 0 {vhold}
Rhold hold vout 1
xdut vin 0 vout vref third maevolt
* third = 1 ties the mode strap to vin, for the 1/3 mode
Ethird third 0 vin 0 {third}

* RESERVOIR ALONE
Vcap cap_src 0 pwl(0 1.6 20u 1.6 21u 1.7)
Rcap cap_src cap 1
xcap cap 0 mv_outcap

.include ../preset.spice

.save v(vin) v(vout) i(vsrc) i(vhold) i(vcap) v(xdut.below) v(xdut.rst_n) v(xdut.rescue_on_n)
.option klu method=gear
.tran 10n 22u 0 20n

.control
run
meas tran iin avg i(vsrc) from=15u to=20u
meas tran irail avg i(vhold) from=15u to=20u
meas tran qcap integ i(vcap) from=20u to=22u
meas tran below_max max v(xdut.below) from=15u to=20u
meas tran rst_n_min min v(xdut.rst_n) from=15u to=20u
let iq_in_ua = -iin*1e6
let iq_rail_ua = -irail*1e6
let c_rail_nf = -qcap/0.1*1e9
print iq_in_ua iq_rail_ua c_rail_nf
.endc
.end
