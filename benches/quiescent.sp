Maevolt input current at no load

.param third=0
.param vpreset=1.63
.param charge={third > 0.5 ? 1.5*20p*(vdd-3*vpreset) : 3*20p*(vdd-1.5*vpreset)}
* The rail's own load is the divider (about 1 uA) and leakage, so 16 transfers take at most this long.
.param tstop={4u + 16*charge/0.7u}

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

* PRESETS
.include preset.spice

.save v(vout) v(vin) i(vsrc) v(xdut.below) v(xdut.fire_a) v(xdut.fire_b) v(xdut.rescue_on_n)
+ v(xdut.xctrl.phase) v(xdut.xctrl.done)
.option klu method=gear newtrunc
* The step is held at 10 ns and truncation is judged on node voltages (newtrunc). With longer steps the
* step across the fire comparator's trip can fail to converge, and the retry can start the controller's
* latches in a fired state, so it fires ahead of `below`. The post-processing counts fires per crossing
* to expose any such fire.
.csparam tstop={tstop}
.tran 1n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
* STOP AFTER 4 TRANSFERS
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
meas tran t_first when v(xdut.fire_a)=0.8 rise=2
meas tran t_last when v(xdut.fire_a)=0.8 rise=3
meas tran iin_avg avg i(vsrc) from=$&t_first to=$&t_last
meas tran vout_mean_v avg v(vout) from=$&t_first to=$&t_last
let iin_ua = -1e6*iin_avg
let transfer_us = 1e6*(t_last-t_first)/2
print iin_ua transfer_us
wrdata quiescent.dat v(xdut.below) v(xdut.fire_a) v(xdut.fire_b) v(xdut.rescue_on_n) v(xdut.xctrl.phase) v(xdut.xctrl.done)
quit
.endc
.end
