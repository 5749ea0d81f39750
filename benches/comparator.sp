fire comparator through the rail divider
* SUPPLIES
VIN vin 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10k
.param ib=0.5u
IBIAS ibias 0 {ib}

* RAIL
* A slow sweep at 1 mV/us finds the trip point, then the rail is held 25 mV above the fire
* threshold and falls at 0.1 mV/ns from 22 us.
VRAMP ramp 0 pwl(0 1.66 1u 1.66 19u 1.642 19.5u 1.675 22u 1.675 23u 1.575)
* A transfer steps the rail back up by 25 mV, 10 ns after out_lv rises, over about 3 ns.
BQ 0 q I = (time > 21u && v(out_lv) > 0.5*v(vout) && v(q) < 1.5) ? 100u : 0
CQ q 0 1p
RQ q 0 1g
BSRC src 0 V = v(ramp) + 0.025*min(max((v(q) - 1)/0.3, 0), 1)
RSRC src vout 10
CRAIL vout 0 100p

* DEVICE UNDER TEST
XDIV vout 0 tap_fire tap_rescue mv_divider
XCMP vin vout 0 vref tap_fire ibias out_hv out_lv mv_comparator
XLOAD out_lv 0 0 vout vout load_y sky130_fd_sc_hd__inv_1
CW_TAP tap_fire 0 10f
CW_OUT out_lv 0 5f

.control
save v(vout) v(out_lv) v(out_hv) v(vin) i(VIN)
tran 0.5n 22.8u
let lvn = v(out_lv)/v(vout)
let hvn = v(out_hv)/v(vin)
meas tran v_trip find v(vout) when hvn=0.5 rise=1
meas tran t_fall when v(vout)=1.65 fall=1 td=22u
meas tran t_fire when lvn=0.5 rise=1 td=22u
meas tran t_back when v(vout)=1.65 rise=1 td=22u
meas tran t_release when lvn=0.5 fall=1 td=22u
meas tran i_quiet avg i(VIN) from=21u to=22u
let delay_ns = (t_fire - t_fall)*1e9
let recovery_ns = (t_release - t_back)*1e9
let iq_ua = -i_quiet*1e6
let offset_mv = (v_trip - 1.65)*1e3
print delay_ns recovery_ns iq_ua offset_mv

* LOWEST WORKING SUPPLY
* The rail sits 10 mV under and then 10 mV over the threshold as vin falls, and the highest vin
* at which out_hv reads wrong in either sweep is printed. A comparator that reads right down to
* the end of the sweep prints 1.8 V.
alter VRAMP dc = 1.64
dc VIN 3.6 1.8 -0.01
let wrong = (v(out_hv) lt 0.5*v(vin)) * v(vin)
let vin_wrong = vecmax(wrong)
set vin_wrong_under = $&vin_wrong
alter VRAMP dc = 1.66
dc VIN 3.6 1.8 -0.01
let wrong = (v(out_hv) gt 0.5*v(vin)) * v(vin)
let vin_min_v = vecmax(wrong)
if vin_min_v < $vin_wrong_under
  let vin_min_v = $vin_wrong_under
end
if vin_min_v < 1.8
  let vin_min_v = 1.8
end
print vin_min_v
.endc
.end
