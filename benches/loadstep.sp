Maevolt load stepping between 10 and 200 uA

.param third=0
.param vpreset=1.63
.param tolscale=1
.csparam tolscale={tolscale}
.param tfirst=2u
.param tstop=6.4u
.csparam tfirst={tfirst}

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

* LOAD
* Three steps up to 200 uA with 20 ns edges, 0.6 us each, and 1.2 us back at 10 uA between them. The
* first 2 us at 10 uA settle the loop from the presets. A recovery longer than a step fails, so the
* short steps bound the 2 us row from the strict side.
Vsense vout vload 0
Iload vload 0 pwl(0 10u 2u 10u 2.02u 200u 2.6u 200u 2.62u 10u 3.8u 10u 3.82u 200u 4.4u 200u 4.42u 10u
+ 5.6u 10u 5.62u 200u)

* PRESETS
.include preset.spice

.save v(vout) i(vsense) v(xdut.fire_a) v(xdut.fire_b) v(xdut.rescue_on_n)
.option klu method=gear
.tran 1n {tstop} 0 {10n*tolscale}
.meas tran vout_min_v min v(vout) from={tfirst} to={tstop}

.control
set wr_singlescale
set wr_vecnames

* STEP CONTROL
* tolscale below 1 tightens every tolerance of the step control and the largest step together.
let reltol_value = 1e-3 * tolscale
let abstol_value = 1e-12 * tolscale
let vntol_value = 1e-6 * tolscale
let chgtol_value = 1e-14 * tolscale
option reltol=$&reltol_value abstol=$&abstol_value vntol=$&vntol_value chgtol=$&chgtol_value

run
wrdata loadstep.dat v(vout) i(vsense) v(xdut.fire_a) v(xdut.fire_b) v(xdut.rescue_on_n)
quit
.endc
.end
