.subckt mv_bias vin vss ib_fire ib_rescue ib_rescue_sw ib_start bias_ok ib_logic

* CORE
XMP1 pg pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 ng pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 ng ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 0.25 uA
XMN2A pg ng nr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units against one
XMN2B pg ng nr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2C pg ng nr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2D pg ng nr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2E pg ng nr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2F pg ng nr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2G pg ng nr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2H pg ng nr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 nr r1 vss sky130_fd_pr__res_high_po w=0.35 l=36.6 $ eleven units, 0.5 uA out at tt
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=36.6
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=36.6
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=36.6
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=36.6
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=36.6
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=36.6
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=36.6
XR9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=36.6
XR10 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=36.6
XR11 r10 vss vss sky130_fd_pr__res_high_po w=0.35 l=36.6

* OUTPUT SINKS
XMNF1 ib_fire ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 0.5 uA
XMNF2 ib_fire ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR1 ib_rescue ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 ib_rescue ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS1 ib_rescue_sw ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS2 ib_rescue_sw ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT1 ib_start ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 0.25 uA
XMNL1 ib_logic ng l1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units in series, about 60 nA
XMNL2 l1 ng l2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL3 l2 ng l3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL4 l3 ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP AND BIAS DETECTOR
* A weak always-on pull-up holds det high at zero current, which starts the core through XMNST.
* Once the core runs, a two-unit replica sink overpowers it and det falls. Below about 1 V of vin
* the pull-up is off too, so a capacitor to vin holds det up with a rising vin.
XMPW1 w1 vss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.2 uA in eight
XMPW2 w2 vss w1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW3 w3 vss w2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW4 w4 vss w3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW5 w5 vss w4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW6 w6 vss w5 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW7 w7 vss w6 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW8 det vss w7 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND1 det ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica, two units
XMND2 det ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD vin det sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1 $ 100 fF, ten times what det has to vss
XMNST pg det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start kick into the pfet diode

* BIAS_OK DRIVER
XMPO1 o1 det vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, det moves slowly
XMNO1 o1 det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO2 o2 o1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO2 o2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPO3 bias_ok o2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO3 bias_ok o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
Cw_pg pg vss 5f
Cw_ng ng vss 10f
Cw_nr nr vss 5f
Cw_r1 r1 vss 2f
Cw_r2 r2 vss 2f
Cw_r3 r3 vss 2f
Cw_r4 r4 vss 2f
Cw_r5 r5 vss 2f
Cw_r6 r6 vss 2f
Cw_r7 r7 vss 2f
Cw_r8 r8 vss 2f
Cw_r9 r9 vss 2f
Cw_r10 r10 vss 2f
Cw_w1 w1 vss 2f
Cw_w2 w2 vss 2f
Cw_w3 w3 vss 2f
Cw_w4 w4 vss 2f
Cw_w5 w5 vss 2f
Cw_w6 w6 vss 2f
Cw_w7 w7 vss 2f
Cw_det det vss 3f
Cw_o1 o1 vss 2f
Cw_o2 o2 vss 2f
Cw_l1 l1 vss 1f
Cw_l2 l2 vss 1f
Cw_l3 l3 vss 1f
.ends mv_bias
