Maevolt regulation at a constant load

.param third=0
.param iload=100u
.param tolscale=1
.param vpreset=1.63
.param charge={third > 0.5 ? 1.5*20p*(vdd-3*vpreset) : 3*20p*(vdd-1.5*vpreset)}
.param tstop={4u + 16*charge/iload}
.csparam iload={iload}
.csparam tolscale={tolscale}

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
Iload vout 0 {iload}

* PRESETS
.include preset.spice

.save v(vout) v(vin) i(vsrc) v(xdut.below) v(xdut.fire_a) v(xdut.fire_b) v(xdut.rescue_on_n)
+ v(xdut.xctrl.phase) v(xdut.xctrl.done)
.option klu method=gear
* The controller's kit latches and flip-flops can land in their other state after a long step, since
* this ngspice starts each step from a predicted solution, so the step is held at 10 ns or less.
.csparam tstop={tstop}
.tran 1n {tstop} 0 {10n*tolscale}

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

* STOP AFTER 4 TRANSFERS
* The run ends at the 3rd fire of network A, so its length is a count of transfers. The stop time of
* .tran only bounds a circuit that never fires.
stop when v(xdut.fire_a) > 0.8
run
let fires = 1
while fires < 3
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

* WHOLE TRANSFERS
* Network A starts every other transfer, so its 2nd and 3rd fires bound transfers 3 and 4.
meas tran t_first when v(xdut.fire_a)=0.8 rise=2
meas tran t_last when v(xdut.fire_a)=0.8 rise=3
meas tran vout_mean_v avg v(vout) from=$&t_first to=$&t_last
meas tran vout_max max v(vout) from=$&t_first to=$&t_last
meas tran vout_min min v(vout) from=$&t_first to=$&t_last
let pin = -v(vin)*i(vsrc)
meas tran pin_w avg pin from=$&t_first to=$&t_last
let ripple_mv = 1000*(vout_max-vout_min)
let efficiency_pct = 100*vout_mean_v*iload/pin_w
let transfer_us = 1e6*(t_last-t_first)/2
print ripple_mv efficiency_pct transfer_us
wrdata regulation.dat v(xdut.below) v(xdut.fire_a) v(xdut.fire_b) v(xdut.rescue_on_n) v(xdut.xctrl.phase) v(xdut.xctrl.done)
quit
.endc
.end
