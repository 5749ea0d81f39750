Maevolt cold start from a 20 us input ramp

.param iload=10u
.param tramp=20u
.param vref_start=0
.param vref_rise={tramp}
.param tstop={tramp+40u}

.include ../cells/maevolt.spice
.include ../build/ctrl/mv_ctrl.spice

* SOURCES
* By default VREF rises with VIN, as a reference powered from the same cell does.
Vsrc vsrc 0 pwl(0 0 {tramp} {vdd})
Rsrc vsrc vin 1
Vrefs vrefs 0 pwl(0 0 {vref_start+1n} 0 {vref_start+1n+vref_rise} 1.2)
Rref vrefs vref 10k
xdut vin 0 vout vref maevolt

* LOAD
Rload vout 0 {1.65/iload}

.save v(vout) v(vin) v(xdut.fire_a) v(xdut.fire_b) v(xdut.rst_n)
.option klu method=gear
.tran 1n {tstop} 0 10n
.meas tran rail_at_reset_v find v(vout) when v(xdut.rst_n)=0.8 rise=1

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(vout) v(xdut.fire_a) v(xdut.fire_b)
quit
.endc
.end
