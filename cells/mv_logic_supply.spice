.subckt mv_logic_supply vin vout vss vref third ibias vlogic

* SWITCH LATCH
* closed is set by the rail detector and cleared by third, so in the 2/3 mode the regulator keeps
* vlogic until the rail has come up past 1.50 V, and only then is vlogic handed to the rail. The
* latch powers up closed, so a start in the 2/3 mode runs the logic from the rail as before.
XMPQ1 q1 third vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPQ2 closed closed_n q1 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNQ1 closed third vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNQ2 closed closed_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR1 r1 up vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the latch powers up closed
XMPR2 closed_n closed r1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR1 closed_n up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 closed_n closed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCQ closed_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 $ 30 fF, with XMPR1 holds closed_n low through a slow VIN ramp

* ENABLES
XMPE1 on closed vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates
XMNE1 on closed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP1 p1 third vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP2 pend closed p1 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP1 pend third vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNP2 pend closed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPP3 pend_n pend vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNP3 pend_n pend vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCH FROM THE RAIL
* The well sits on vlogic, which is the higher side while the switch is open. Closed, the source
* junction is forward-biased by the switch's drop alone, a few tens of mV.
XMPS1 vlogic on vout vlogic sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPS2 vlogic on vout vlogic sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPS3 vlogic on vout vlogic sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPS4 vlogic on vout vlogic sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Below about 0.9 V of rail the pfets are off, and the parked pass devices would lift vlogic to about
* 0.5 V on their leakage, which leaves the controller half-powered. The nfet ties vlogic to the rail there.
XMNS1 vlogic closed vout vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAIL DETECTOR
* Runs only while pend is high. The divider puts rail_tap on VREF at 1.50 V on the rail.
* The string is switched at its top and rests at vss, so the tap starts below VREF whatever the rail.
XMVN vout pend v0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVP v0 pend_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRV1 v0 rail_tap vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm units, 5 MOhm in all
XRV2 rail_tap v2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRV3 v2 v3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRV4 v3 v4 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRV5 v4 vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
XMCB pc pc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCE c0 pend_n pc vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on top, so the string rests at vss
XRC1 c0 c1 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 0.4 uA at 3.3 V
XRC2 c1 c2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRC3 c2 c3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRC4 c3 c4 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRC5 c4 vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
XMCO pc pend vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCT ct pc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 co vref ct ct sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 cd rail_tap ct ct sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 cd cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4 co cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL co pend_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC5 cn co vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC6 cn pc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCH cn pend vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU up cn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNU up cn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ERROR AMPLIFIER
XMNT tail on ibias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 mir vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 gate tap tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 mir mir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 gate mir vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO mir on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* While closed the gate is parked on vlogic rather than on vss, so it has a few hundred mV to climb
* when the regulator wakes. The replica's drain opens instead, so its source and the string rest at vss.
XMPG vlogic on gate gate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ well on the gate node, so no body effect at 1.58 V
XCG gate vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1 $ 0.1 pF, sets the dominant pole

* REPLICA AND DIVIDER
* The replica is a fifth of one pass unit and carries the divider current, so the amplifier holds
* its source at 7/5 of VREF (1.68 V). The pass matches it at about 30 times that current.
XMPD rd closed vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1 rd gate rep vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 rd gate rep vss sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT1 rep d1 vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm units, 14 MOhm in all
XRT2 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRT3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRT4 d3 tap vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB1 tap b1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB4 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB5 b4 b5 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB6 b5 b6 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB7 b6 b7 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB8 b7 b8 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB9 b8 b9 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRB10 b9 vss vss sky130_fd_pr__res_high_po w=0.35 l=1000
XCT rep tap sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1 $ 1 pF against the string's own capacitance
XCB tap vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1 $ 0.3 pF, with the string's share sets the ratio near 5/7

* SHUNT
* Ties vlogic to the replica's source. At no load the pass's excess runs into the divider, which
* bounds vlogic, and under load the amplifier sees vlogic's level.
XRS rep shunt vss sky130_fd_pr__res_high_po w=0.35 l=1000
XMPH shunt closed vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PASS
XMPA1 vin gate vlogic vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA2 vin gate vlogic vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA3 vin gate vlogic vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA4 vin gate vlogic vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA5 vin gate vlogic vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA6 vin gate vlogic vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RESERVOIR
XCR vlogic vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 $ 40 pF, about 50 mV for one transfer's 2 pC

* WIRE LOADS
Cw_closed closed vss 2f
Cw_closed_n closed_n vss 2f
Cw_on on vss 8f
Cw_pend pend vss 3f
Cw_pend_n pend_n vss 2f
Cw_up up vss 2f
Cw_v0 v0 vss 1f
Cw_rail_tap rail_tap vss 3f
Cw_pc pc vss 2f
Cw_c0 c0 vss 1f
Cw_ct ct vss 2f
Cw_co co vss 2f
Cw_cd cd vss 2f
Cw_cn cn vss 2f
Cw_tail tail vss 2f
Cw_mir mir vss 2f
Cw_gate gate vss 10f
Cw_rep rep vss 5f
Cw_rd rd vss 1f
Cw_tap tap vss 3f
Cw_shunt shunt vss 1f
.ends mv_logic_supply
