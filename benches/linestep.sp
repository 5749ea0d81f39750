Maevolt input fall from 3.6 to 3.0 V in 1 us

.param third=0
.param iload=100u
.param vpreset=1.63
* Transfers carry the least charge at 3.0 V, so each side of the step is timed at the charge of 3.6 V.
.param charge={3*20p*(3.6-1.5*vpreset)}
.param tstep={1u + 4*charge/iload}
.param tstop={tstep + 1u + 2*charge/iload}

.include ../cells/maevolt.spice
.include ../build/ctrl/mv_ctrl.spice

* SOURCES
Vsrc vsrc 0 pwl(0 3.6 {tstep} 3.6 {tstep+1u} 3.0)
Rsrc vsrc vin 1
Vrefs vrefs 0 1.2
Rref vrefs vref 10k
xdut vin 0 vout vref third maevolt
* third = 1 ties the mode strap to vin, for the 1/3 mode
Ethird third 0 vin 0 {third}

* LOAD
Iload vout 0 {iload}

* PRESETS
.include preset.spice

.save v(vout) v(vsrc) v(xdut.fire_a) v(xdut.fire_b)
.option klu method=gear
.tran 1n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
wrdata linestep.dat v(vout) v(vsrc) v(xdut.fire_a) v(xdut.fire_b)
quit
.endc
.end
