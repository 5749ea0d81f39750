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
.csparam tstop={tstop}
.tran 1n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames

* STOP AFTER 24 TRANSFERS
* Under a heavy load the rail settles long before the stop time, so from 30 us (10 us after a 20 us
* ramp) the run ends once 24 more transfers have shown it regulating. A stop condition takes no
* parameter, so the time is written out.
stop when time > 30u
run
delete all
stop when v(xdut.fire_a) > 0.8
if time[length(time)-1] < tstop*0.999
  resume
end
let fires = 1
while fires < 13
  if time[length(time)-1] > tstop*0.999
    break
  end
  delete all
  stop when v(xdut.fire_a) < 0.8
  resume
  if time[length(time)-1] > tstop*0.999
    break
  end
  delete all
  stop when v(xdut.fire_a) > 0.8
  resume
  let fires = fires + 1
end
meas tran rail_at_reset_v find v(vout) when v(xdut.rst_n)=0.8 rise=1
wrdata startup.dat v(vout) v(xdut.fire_a) v(xdut.fire_b)
quit
.endc
.end
