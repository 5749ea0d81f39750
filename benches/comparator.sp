fire comparator through the rail divider
* SUPPLIES
* The comparator has its own meter, so iq_ua leaves out the bias block that feeds it.
VIN vin 0 {vdd}
VMETER vin vin_cmp 0
VREFS vrefs 0 1.2
RREF vrefs vref 10k

* BIAS
* The tail current comes from mv_bias, as in the top level, so the idle current follows the corner as the
* whole circuit's does. Its other sinks end on vin.
XBIAS vin 0 ibias ib_rescue ib_rescue_sw ib_start bias_ok ib_logic mv_bias
VSINKL vin ib_logic 0
VSINKS vin ib_rescue 0
VSINKSW vin ib_rescue_sw 0
VSINKST vin ib_start 0
CW_IB ibias 0 20f
CW_OK bias_ok 0 10f

* RAIL
* A slow sweep at 1 mV/us finds the trip point, then the rail is held 25 mV above the fire
* threshold and falls at 0.1 mV/ns from 22 us. The dc value serves the supply sweeps below.
VRAMP ramp 0 dc 1.66 pwl(0 1.66 1u 1.66 19u 1.642 19.5u 1.675 22u 1.675 23u 1.575)

* TRANSFER
* A transfer steps the rail back up by 25 mV, 10 ns after out_lv rises, over about 3 ns. The step is
* enabled from 21 us by a source of its own, since a behavioural source reads a stale time in a dc sweep.
VSTEP step_en 0 dc 0 pwl(0 0 21u 0 21.001u 1)
BQ 0 q I = (v(step_en) > 0.5 && v(out_lv) > 0.5*v(vout) && v(q) < 1.5) ? 100u : 0
CQ q 0 1p
RQ q 0 1g
BSRC src 0 V = v(ramp) + 0.025*min(max((v(q) - 1)/0.3, 0), 1)
RSRC src vout 10
CRAIL vout 0 100p

* DEVICE UNDER TEST
XDIV vout 0 tap_fire tap_rescue mv_divider
XCMP vin_cmp vout 0 vref tap_fire ibias out_hv out_lv mv_comparator
XLOAD out_lv 0 0 vout vout load_y sky130_fd_sc_hd__inv_1
CW_TAP tap_fire 0 10f
CW_OUT out_lv 0 5f

.control
save v(vout) v(out_lv) v(out_hv) v(vin) i(VMETER)
+ @m.xcmp.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcmp.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcmp.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcmp.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcmp.xmp6.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcmp.xmp7.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcmp.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcmp.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.5n 22.8u
let lvn = v(out_lv)/v(vout)
let hvn = v(out_hv)/v(vin)
meas tran v_trip find v(vout) when hvn=0.5 rise=1
meas tran t_fall when v(vout)=1.65 fall=1 td=22u
meas tran t_fire when lvn=0.5 rise=1 td=22u
meas tran t_back when v(vout)=1.65 rise=1 td=22u
meas tran t_release when lvn=0.5 fall=1 td=22u
meas tran i_quiet avg i(VMETER) from=21u to=22u
let delay_ns = (t_fire - t_fall)*1e9
let recovery_ns = (t_release - t_back)*1e9
let iq_ua = i_quiet*1e6
let offset_mv = (v_trip - 1.65)*1e3
print delay_ns recovery_ns iq_ua offset_mv

* IDLE CURRENT OF THE DEVICES ON VIN
* The same sum as the whole-circuit idle deck takes, which has no meter of its own. The meter also counts
* the devices' gate and body currents, which the drain currents leave out.
let isum = @m.xcmp.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcmp.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcmp.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcmp.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcmp.xmp6.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcmp.xmp7.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcmp.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xcmp.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran isum_avg avg isum from=21u to=22u
let iq_devices_ua = isum_avg*1e6
print iq_devices_ua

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
