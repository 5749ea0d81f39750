mv_logic_supply in both modes, with the controller's transfers as charge steps on vlogic

.csparam vdd={vdd}
.csparam vrail={vrail}

* SUPPLIES
* Vin feeds the block alone. The bias runs from its own copy of the input.
Vin vin 0 pwl(0 {vdd} 1 {vdd})
Vaux aux 0 pwl(0 {vdd} 1 {vdd})
Vrail rail_src 0 pwl(0 0.9 1 0.9)
Rrail rail_src vout 10
Cout vout 0 2n
Vref vref_src 0 pwl(0 1.2 1 1.2)
Rref vref_src vref 10k
Vthird third_src 0 pwl(0 {vdd} 1 {vdd})
Rthird third_src third 1k

* BIAS
Xbias aux 0 ib_fire ib_rescue ib_rescue_sw ib_start bias_ok ib_logic mv_bias
Cw_ib_logic ib_logic 0 20f

* DEVICE UNDER TEST
Xsup vin vout 0 vref third ib_logic vlogic mv_logic_supply

* CONTROLLER LOAD
* One transfer draws 2 pC from vlogic in 10 ns, 7 M times a second while burst is high. Iload adds a
* steady current for the step responses.
Vtrain train 0 pulse(0 1 0 2n 2n 6n 143n)
Vburst burst 0 pwl(0 0 1 0)
Bload vlogic 0 i=250u*v(train)*v(burst)
Iload vlogic 0 dc 0

.option method=gear
.save v(vlogic) v(vout) i(Vin) v(xsup.rep) v(xsup.closed)
.tran 2n 7u 0 10n

.control
let tstep = 2n
let tmax = 10n

* 1/3 MODE
* Idle to 2 us, then 16 transfers back to back, then idle again.
alter @Vburst[pwl] = [ 0 0 2u 0 2.001u 1 4.286u 1 4.287u 0 ]
tran $&tstep 7u 0 $&tmax
meas tran iin_idle avg i(Vin) from=1u to=2u
meas tran vlogic_idle_v avg v(vlogic) from=1u to=2u
meas tran vlogic_low_v min v(vlogic) from=0 to=7u
meas tran vlogic_high_v max v(vlogic) from=0 to=7u
let iq_ua = -iin_idle * 1e6
print vlogic_low_v vlogic_high_v vlogic_idle_v iq_ua

* 2/3 MODE
* Every case starts from the 1/3 mode, where the operating point holds the switch latch open. The
* strap falls at 0.1 us with the rail at vrail, and the detector closes the switch within 2 us.
* Transfers start at 3 us.
alter @Vthird[pwl] = [ 0 $&vdd 0.1u $&vdd 0.11u 0 1 0 ]
alter @Vrail[pwl] = [ 0 $&vrail 1 $&vrail ]
alter @Vburst[pwl] = [ 0 0 3u 0 3.001u 1 5.286u 1 5.287u 0 ]
tran $&tstep 7u 0 $&tmax
meas tran iin_two avg i(Vin) from=2.5u to=3u
let iin_two_thirds_na = -iin_two * 1e9
let drop_mv = vecmax((time gt 2.5u) * (v(vout) - v(vlogic))) * 1e3
print iin_two_thirds_na drop_mv

* MODE CHANGE TO 1/3
* After the switch has closed as above, third rises at 2 us with the rail at vrail. The rail then
* falls to 0.90 V from 3 to 9 us, and transfers start at 9 us.
alter @Vthird[pwl] = [ 0 $&vdd 0.1u $&vdd 0.11u 0 2u 0 2.01u $&vdd 1 $&vdd ]
alter @Vrail[pwl] = [ 0 $&vrail 3u $&vrail 9u 0.9 1 0.9 ]
alter @Vburst[pwl] = [ 0 0 9u 0 9.001u 1 11.286u 1 11.287u 0 ]
tran $&tstep 13u 0 $&tmax
meas tran closed_before find v(xsup.closed) at=2u
meas tran to_third_low_v min v(vlogic) from=2u to=13u
meas tran to_third_high_v max v(vlogic) from=2u to=13u
print to_third_low_v to_third_high_v

* MODE CHANGE TO 2/3
* third falls at 1 us with the rail at 0.90 V. The rail rises to vrail from 3 to 5 us, as the start
* sequence brings it up, and transfers start at 6 us.
alter @Vthird[pwl] = [ 0 $&vdd 1u $&vdd 1.01u 0 1 0 ]
alter @Vrail[pwl] = [ 0 0.9 3u 0.9 5u $&vrail 1 $&vrail ]
alter @Vburst[pwl] = [ 0 0 6u 0 6.001u 1 8.286u 1 8.287u 0 ]
tran $&tstep 10u 0 $&tmax
meas tran to_two_low_v min v(vlogic) from=1u to=10u
meas tran to_two_high_v max v(vlogic) from=1u to=10u
let half = vdd / 2
meas tran t_closed when v(xsup.closed)=half rise=1
meas tran close_rail_v find v(vout) when v(xsup.closed)=half rise=1
let to_two_drop_mv = vecmax((time gt 6u) * (v(vout) - v(vlogic))) * 1e3
print to_two_low_v to_two_high_v close_rail_v to_two_drop_mv

* STEP RESPONSE
* In the 1/3 mode VREF steps up by 20 mV at 2 us, at no load and at 6 and 14 uA. Overshoot is in %
* of the replica source's own step, against its mean over the last 2 us.
alter @Vthird[pwl] = [ 0 $&vdd 1 $&vdd ]
alter @Vrail[pwl] = [ 0 0.9 1 0.9 ]
alter @Vburst[pwl] = [ 0 0 1 0 ]
alter @Vref[pwl] = [ 0 1.2 2u 1.2 2.01u 1.22 1 1.22 ]
tran $&tstep 12u 0 $&tmax
meas tran rep_before avg v(xsup.rep) from=1u to=2u
meas tran rep_final avg v(xsup.rep) from=10u to=12u
let overshoot_idle_pct = vecmax((time gt 2u) * 100 * (v(xsup.rep) - rep_final) / (rep_final - rep_before))
alter Iload dc = 6u
tran $&tstep 12u 0 $&tmax
meas tran rep_before avg v(xsup.rep) from=1u to=2u
meas tran rep_final avg v(xsup.rep) from=10u to=12u
let overshoot_6ua_pct = vecmax((time gt 2u) * 100 * (v(xsup.rep) - rep_final) / (rep_final - rep_before))
alter Iload dc = 14u
tran $&tstep 12u 0 $&tmax
meas tran rep_before avg v(xsup.rep) from=1u to=2u
meas tran rep_final avg v(xsup.rep) from=10u to=12u
let overshoot_14ua_pct = vecmax((time gt 2u) * 100 * (v(xsup.rep) - rep_final) / (rep_final - rep_before))
let overshoot_idle_pct = tran5.overshoot_idle_pct
let overshoot_6ua_pct = tran6.overshoot_6ua_pct
let overshoot_pct = overshoot_idle_pct
if overshoot_6ua_pct gt overshoot_pct
  let overshoot_pct = overshoot_6ua_pct
end
if overshoot_14ua_pct gt overshoot_pct
  let overshoot_pct = overshoot_14ua_pct
end
print overshoot_idle_pct overshoot_6ua_pct overshoot_14ua_pct overshoot_pct
quit
.endc
.end
