Maevolt fire comparator front end: noise referred to the rail at the trip point

* SUPPLIES
VIN vin 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10k
IBIAS ibias 0 0.5u

* RAIL
VRAIL rail 0 1.65 ac 1
RRAIL rail vout 10
CRAIL vout 0 100p

* DEVICE UNDER TEST
XDIV vout 0 tap_fire tap_rescue mv_divider
XCMP vin vout 0 vref tap_fire ibias out_hv out_lv mv_comparator
XLOAD out_lv 0 0 vout vout load_y sky130_fd_sc_hd__inv_1
CW_TAP tap_fire 0 10f
CW_OUT out_lv 0 5f

.control
* TRIP POINT
* The rail is set where the gain stage sits at half of VIN, so the input pair and its load are linear.
dc VRAIL 1.6 1.7 20u
let half = v(vin)[0]/2
meas dc rail_trip find v(rail) when v(xcmp.out2)=$&half
set trip = $&rail_trip
alter VRAIL dc = $trip

* GAIN AND NOISE AT THE INPUT STAGE
* KLU is left off, since it breaks .noise.
ac lin 1 1 1
let gain_dc = mag(v(xcmp.n1))
let front_gain = gain_dc
noise v(xcmp.n1) VRAIL dec 20 1 1g
setplot noise2
let noise_uv_rms = onoise_total/ac1.front_gain*1e6
let front_gain = ac1.front_gain
print front_gain noise_uv_rms
echo "rail_trip_v = $trip"
.endc
.end
