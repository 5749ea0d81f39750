Maevolt load step from 10 to 200 uA

.param vpreset=1.63
.param tstep=12u
.param tstop={tstep+3u}

.include ../cells/maevolt.spice
.include ../build/ctrl/mv_ctrl.spice

* SOURCES
Vsrc vsrc 0 {vdd}
Rsrc vsrc vin 1
Vrefs vrefs 0 1.2
Rref vrefs vref 10k
xdut vin 0 vout vref maevolt

* LOAD
* Two or three transfers at 10 uA settle the loop before the step.
Vsense vout vload 0
Iload vload 0 pwl(0 10u {tstep} 10u {tstep+20n} 200u)

* PRESETS
.include preset.spice

.save v(vout) i(vsense) v(xdut.fire_a)
.option klu method=gear
.tran 1n {tstop} 0 10n
.meas tran vout_min_v min v(vout) from={tstep} to={tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata loadstep.dat v(vout) i(vsense)
quit
.endc
.end
