Maevolt cold start from a 20 us input ramp

.param third=0
.param iload=10u
.param tramp=20u
.param vref_start=0
.param vref_rise={tramp}
.param vref0=0
.param vfrom=0
.param tend={tramp*(1-vfrom/vdd)}
.param tstop={tend+40u}
.param tmark={tend}
* 10 mV inside the bottom of the mode's window
.param vwin={third > 0.5 ? 0.86 : 1.59}

.include ../cells/maevolt.spice
.include ../build/ctrl/mv_ctrl.spice

* SOURCES
* By default VREF rises with VIN, as a reference powered from the same cell does. A slow ramp starts
* at vfrom from its operating point, because below the detectors' thresholds the circuit follows
* such a ramp at DC, and the steps of 10 ns would otherwise be spent on that part. Such a run can
* end 2 transfers after the reset release (tmark early), since the rest of the ramp is a line change
* far slower than the line-step bench's.
Vsrc vsrc 0 pwl(0 {vfrom} {tend} {vdd})
Rsrc vsrc vin 1
Vmark mark 0 pwl(0 0 {tmark} 0 {tmark+1n} 1)
Vrefs vrefs 0 pwl(0 {vref0} {vref_start+1n} {vref0} {vref_start+1n+vref_rise} 1.2)
Rref vrefs vref 10k
xdut vin 0 vout vref third maevolt
* third = 1 ties the mode strap to vin, for the 1/3 mode
Ethird third 0 vin 0 {third}

* LOAD
Rload vout 0 {1.65/iload}

.save v(vout) v(vin) v(mark) v(xdut.fire_a) v(xdut.fire_b) v(xdut.rst_n)
.option klu method=gear
.csparam tstop={tstop}
.csparam vwin={vwin}
.tran 1n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames

* STOP AFTER 2 TRANSFERS
* From the mark (the end of the ramp by default), the reset release and the rail's entry into its window,
* whichever is latest, the run ends once 2 more transfers have shown the rail regulating. The stop time of
* .tran only bounds a circuit that never fires.
stop when v(mark) > 0.5
run
delete all
if v(xdut.rst_n)[length(time)-1] < 0.8
  stop when v(xdut.rst_n) > 0.8
  resume
  delete all
end
if v(vout)[length(time)-1] < vwin
  stop when v(vout) > $&vwin
  resume
  delete all
end
stop when v(xdut.fire_a) > 0.8
if time[length(time)-1] < tstop*0.999
  resume
end
let fires = 1
while fires < 2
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
