.subckt maevolt vin vss vout vref third

* BIAS AND REFERENCE PATH
xbias vin vss ib_fire ib_rescue ib_rescue_sw ib_start bias_ok ib_logic mv_bias
xdiv vout vss tap_fire tap_rescue mv_divider
xsel vin vss vout vref mode tap_fire tap_rescue fire_ref fire_sense rescue_ref rescue_sense mv_threshold_select

* COMPARATORS
xcmpf vin vlogic vss fire_ref fire_sense ib_fire below_hv below mv_comparator
xcmpr vin vss rescue_ref rescue_sense ib_rescue low_hv mv_rescue_comparator

* START-UP AND CONTROL
xstart vin vlogic vss vref ib_start bias_ok low_hv third vin_ok run rescue_on_n rst_n mode mv_start
xctrl vlogic vss below rst_n fire_a fire_b mv_ctrl

* LOGIC SUPPLY
xlsup vin vout vss vref mode ib_logic vlogic mv_logic_supply

* POWER STAGE
xneta vin vout vlogic vss fire_a run mode mv_network
xnetb vin vout vlogic vss fire_b run mode mv_network
xresc vin vout vss rescue_on_n ib_rescue_sw mv_rescue
xcout vout vss mv_outcap

* WIRE LOADS
Cw_vin vin vss 200f
Cw_vout vout vss 200f
Cw_vref vref vss 30f
Cw_tap_fire tap_fire vss 10f
Cw_tap_rescue tap_rescue vss 10f
Cw_third third vss 10f
Cw_mode mode vss 60f
Cw_vlogic vlogic vss 100f
Cw_ib_logic ib_logic vss 20f
Cw_ib_fire ib_fire vss 20f
Cw_ib_rescue ib_rescue vss 20f
Cw_ib_rescue_sw ib_rescue_sw vss 20f
Cw_ib_start ib_start vss 20f
Cw_bias_ok bias_ok vss 10f
Cw_below_hv below_hv vss 5f
Cw_below below vss 20f
Cw_low_hv low_hv vss 20f
Cw_vin_ok vin_ok vss 10f
Cw_run run vss 60f
Cw_rescue_on_n rescue_on_n vss 30f
Cw_rst_n rst_n vss 20f
Cw_fire_a fire_a vss 40f
Cw_fire_b fire_b vss 40f
.ends maevolt
