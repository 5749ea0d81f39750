.subckt mv_threshold_select vin vss vout vref mode tap_fire tap_rescue fire_ref fire_sense rescue_ref rescue_sense

* MODE INVERTER
XMPI mode_n mode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI mode_n mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREF FRACTIONS
* 80 units of about 104 kOhm, 0.14 uA from vref in the 1/3 mode and nothing in the 2/3 mode.
* frac_fire is 60/80 of vref (0.900 V) and frac_rescue 57/80 (0.855 V). The long units keep the
* ratio's mismatch under 0.1 %.
XRA vref frac_fire vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 20 units
XRB frac_fire frac_rescue vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 3 units
XRC frac_rescue string_low vss sky130_fd_pr__res_high_po w=0.35 l=5700 $ 57 units
XMNS string_low mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against 8.3 MOhm
XCF frac_fire vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 $ 1 pF, holds the node against the input pair's kickback
XCR frac_rescue vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1

* FIRE COMPARATOR INPUTS
* 2/3 mode: vref against tap_fire. 1/3 mode: frac_fire against the rail itself.
XMNF1 fire_ref mode_n vref vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF1 fire_ref mode vref vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF2 fire_ref mode frac_fire vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF2 fire_ref mode_n frac_fire vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF3 fire_sense mode_n tap_fire vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF3 fire_sense mode tap_fire vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF4 fire_sense mode vout vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF4 fire_sense mode_n vout vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESCUE COMPARATOR INPUTS
XMNR1 rescue_ref mode_n vref vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR1 rescue_ref mode vref vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 rescue_ref mode frac_rescue vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR2 rescue_ref mode_n frac_rescue vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR3 rescue_sense mode_n tap_rescue vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR3 rescue_sense mode tap_rescue vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR4 rescue_sense mode vout vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR4 rescue_sense mode_n vout vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
Cw_mode_n mode_n vss 4f
Cw_string_low string_low vss 1f
Cw_fire_ref fire_ref vss 3f
Cw_fire_sense fire_sense vss 3f
Cw_rescue_ref rescue_ref vss 3f
Cw_rescue_sense rescue_sense vss 3f
.ends mv_threshold_select
