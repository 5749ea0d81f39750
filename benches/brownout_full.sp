Maevolt brown-out, whole case: input from vdd to 2.0 V and back at 100 uA

.param third=0
.param iload=100u
.param vpreset=1.63
.param vlow=2.0
.param tdip=3u
.param tfall=10u
.param thold=50u
.param trise=10u
.param treturn={tdip+tfall+thold}
.param tback={treturn+trise}
.param tstop={tback+60u}

.include ../cells/maevolt.spice
.include ../build/ctrl/mv_ctrl.spice

* SOURCES
* The dip starts after a few transfers from the presets, and the input is back at vdd at tback.
Vsrc vsrc 0 pwl(0 {vdd} {tdip} {vdd} {tdip+tfall} {vlow} {treturn} {vlow} {tback} {vdd})
Rsrc vsrc vin 1
Vmark mark 0 pwl(0 0 {tback} 0 {tback+1n} 1)
Vrefs vrefs 0 1.2
Rref vrefs vref 10k
xdut vin 0 vout vref third maevolt
* third = 1 ties the mode strap to vin, for the 1/3 mode
Ethird third 0 vin 0 {third}

* LOAD
* Resistive, so the rail rests at 0 V in the dip rather than being pulled below it.
Rload vout 0 {1.65/iload}

* PRESETS
.include preset.spice

.save v(vout) v(vsrc) v(mark) v(xdut.fire_a) v(xdut.fire_b) v(xdut.rst_n)
.option klu method=gear
.csparam tstop={tstop}
.csparam thold_start={tdip+tfall}
.tran 1n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames

* STOP AFTER 2 TRANSFERS
* From the input's return and the reset release, whichever is later, the run ends once 2 more transfers
* have shown the rail regulating. The stop time of .tran only bounds a circuit that never fires again.
stop when v(mark) > 0.5
run
delete all
if v(xdut.rst_n)[length(time)-1] < 0.8
  stop when v(xdut.rst_n) > 0.8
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
meas tran rail_at_hold_v find v(vout) at=$&thold_start
wrdata brownout.dat v(vout) v(vsrc) v(xdut.fire_a) v(xdut.fire_b)
quit
.endc
.end
