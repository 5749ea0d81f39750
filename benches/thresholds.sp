Maevolt reference path: fire and rescue thresholds at the rail

* SUPPLIES
VIN vin 0 {vdd}
Vrefs vrefs 0 1.2
Rref vrefs vref 10k

* MODE
* third = 1 ties the strap to vin for the 1/3 mode. The controller's supply is the rail in the 2/3 mode
* and a fixed 1.68 V, as mv_logic_supply holds it, in the 1/3 mode.
.param third=0
Ethird third 0 vin 0 {third}
Bvlogic vlogic 0 V = {third}*1.68 + (1 - {third})*v(vout)

* RAIL
* The rail falls at 5 mV/us through both thresholds and rises back at the same rate.
.param rail_high={third > 0.5 ? 0.96 : 1.72}
.param rail_low={third > 0.5 ? 0.80 : 1.52}
.param slope=5e3
.param tturn={4u + (rail_high - rail_low)/slope}
.param tstop={tturn + (rail_high - rail_low)/slope}
.csparam tturn={tturn}
Vrail rail 0 pwl(0 {rail_high} 4u {rail_high} {tturn} {rail_low} {tstop} {rail_high})
Rrail rail vout 10
Crail vout 0 100p

* REFERENCE PATH AS IN THE TOP LEVEL
* The strap drives the threshold select directly, since the mode latch of mv_start has no state of
* its own at the operating point.
xbias vin 0 ib_fire ib_rescue ib_rescue_sw ib_start bias_ok ib_logic mv_bias
xdiv vout 0 tap_fire tap_rescue mv_divider
xsel vin 0 vout vref third tap_fire tap_rescue fire_ref fire_sense rescue_ref rescue_sense mv_threshold_select
xcmpf vin vlogic 0 fire_ref fire_sense ib_fire below_hv below mv_comparator
xcmpr vin 0 rescue_ref rescue_sense ib_rescue low_hv mv_rescue_comparator

* LOADS
* `below` drives one input of the controller, low_hv the start block. The rescue switch's bias
* sink ends on vin, since the switch would fight the forced rail.
Xctrl_in vlogic below 0 0 vlogic vlogic ctrl_in sky130_fd_sc_hd__nand2_1
xstart vin vlogic 0 vref ib_start bias_ok low_hv third vin_ok run rescue_on_n rst_n mode_start mv_start
Vsw vin ib_rescue_sw 0
Vlogic_sink vin ib_logic 0
Cw_vref vref 0 30f
Cw_tap_fire tap_fire 0 10f
Cw_tap_rescue tap_rescue 0 10f
Cw_ib_fire ib_fire 0 20f
Cw_ib_rescue ib_rescue 0 20f
Cw_ib_start ib_start 0 20f
Cw_bias_ok bias_ok 0 10f
Cw_below_hv below_hv 0 5f
Cw_below below 0 20f
Cw_low_hv low_hv 0 20f
Cw_vin_ok vin_ok 0 10f
Cw_run run 0 60f
Cw_rescue_on_n rescue_on_n 0 30f
Cw_rst_n rst_n 0 20f
Cw_ctrl_in ctrl_in 0 2f
Cw_mode_start mode_start 0 60f

.save v(vout) v(vlogic) v(below) v(low_hv) v(vin)
.tran 2n {tstop} 0 20n

.control
run
let below_level = v(below)/v(vlogic)
let low_level = v(low_hv)/v(vin)

* THRESHOLDS
meas tran fire_threshold_v find v(vout) when below_level=0.5 rise=1 td=4u
meas tran rescue_threshold_v find v(vout) when low_level=0.5 rise=1 td=4u
meas tran fire_release_v find v(vout) when below_level=0.5 fall=1 td=$&tturn
meas tran rescue_release_v find v(vout) when low_level=0.5 fall=1 td=$&tturn
let separation_mv = 1000*(fire_threshold_v - rescue_threshold_v)
let fire_hysteresis_mv = 1000*(fire_release_v - fire_threshold_v)
let rescue_hysteresis_mv = 1000*(rescue_release_v - rescue_threshold_v)
print separation_mv fire_hysteresis_mv rescue_hysteresis_mv
.endc
.end
