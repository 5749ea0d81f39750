Maevolt mode change from 2/3 to 1/3 at a constant load

.param third=0
.param iload=100u
.param vpreset=1.63
.param tchange=2u
.param tstop=80u

.include ../cells/maevolt.spice
.include ../build/ctrl/mv_ctrl.spice

* SOURCES
* The strap moves from VSS to VIN at tchange, while the converter regulates in the 2/3 mode.
Vsrc vsrc 0 {vdd}
Rsrc vsrc vin 1
Vrefs vrefs 0 1.2
Rref vrefs vref 10k
Vstep step 0 pwl(0 0 {tchange} 0 {tchange+20n} 1)
Bthird third 0 V = v(vin)*v(step)
xdut vin 0 vout vref third maevolt

* LOAD
Iload vout 0 {iload}

* PRESETS
.include preset.spice

.save v(vout) v(vin) v(third) v(xdut.mode) v(xdut.fire_a) v(xdut.fire_b)
+ v(xdut.xneta.t1) v(xdut.xneta.b1) v(xdut.xneta.t2) v(xdut.xneta.b2)
+ v(xdut.xnetb.t1) v(xdut.xnetb.b1) v(xdut.xnetb.t2) v(xdut.xnetb.b2)
.option klu method=gear
.csparam tstop={tstop}
.tran 1n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames

* STOP AFTER 4 TRANSFERS IN THE NEW WINDOW
* The rail falls from the 2/3 window on the load alone, and the run ends at the 2nd fire of network A
* after it has reached 0.95 V. The stop time of .tran only bounds a circuit that never gets there.
stop when v(vout) < 0.95
run
let fires = 0
while fires < 2
  if time[length(time)-1] > tstop*0.999
    break
  end
  delete all
  stop when v(xdut.fire_a) > 0.8
  resume
  if time[length(time)-1] > tstop*0.999
    break
  end
  delete all
  stop when v(xdut.fire_a) < 0.8
  resume
  let fires = fires + 1
end
wrdata modechange.dat v(vout) v(vin) v(third) v(xdut.fire_a) v(xdut.fire_b)
+ v(xdut.xneta.t1) v(xdut.xneta.b1) v(xdut.xneta.t2) v(xdut.xneta.b2)
+ v(xdut.xnetb.t1) v(xdut.xnetb.b1) v(xdut.xnetb.t2) v(xdut.xnetb.b2)
quit
.endc
.end
