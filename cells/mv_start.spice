.subckt mv_start vin vlogic vss vref ibias bias_ok low_hv third vin_ok run rescue_on_n rst_n mode

* BIAS, 25 nA A UNIT
XMPB ibias ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ ten units share 0.25 uA
XMPT rs ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica tail, two units
XMPTB rs ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN cmp ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector load, two units
XMPNB cmp ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPV vd ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vref detector load
XMPD settle ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settling ramp
XMPW iw ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rest delay ramp

* VIN DETECTOR
* A replica of the comparator input stage against vref. While vin leaves the tail enough
* headroom, the replica carries the whole tail current, and twice that pulls cmp down against
* one unit. The second input device is switched in once det_ok is high, so the threshold
* falls for the hysteresis.
XMPR1 rm vref rs vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pair, threshold above the comparator's
XMPR2 rm2 vref rm vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR3 rx vref rm2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH1 rh1 vref rs vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ doubles the replica for the hysteresis
XMPH2 rh2 vref rh1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPH3 rh vref rh2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS rx det_n rh rs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR rx rx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, rx slews on 25 nA
XMNM cmp rx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ trips at a quarter of the tail and slews cmp on three units
XMPD1 det_ok cmp vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against crowbar on a slow input
XMND1 det_ok cmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 det_n det_ok vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMND2 det_n det_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREF DETECTOR
XMNV vd vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips under 1.1 V at ss_cold
XMPV1 vref_ok vd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNV1 vref_ok vd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SETTLING DELAY
* The ramp starts once vref and the bias are valid, and it only moves on real bias current, so it
* also covers a bias_ok that reads high before the bias runs.
XMPC1 clr vref_ok vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC2 clr bias_ok vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC1 clr vref_ok nc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC2 nc bias_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS settle clr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS settle vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 $ about 25 fF, 1 to 1.5 us
XMPS1 settle_n settle vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against crowbar on the ramp
XMNS1 settle_n settle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS2 settled settle_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS2 settled settle_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START DELAY
* The start latch waits on an RC ramp from vin_ok, while the rescue switch already charges the rail.
* Its length covers a vref that rises with vin over a 20 us ramp, which is still 0.35 V low when the
* detector passes at ff_hot. An RC spreads far less over the corners than a bias-current ramp, whose
* length at ss_cold would hold up the start there.
XRH1 vin h1 vss sky130_fd_pr__res_high_po w=0.35 l=1900 $ four of about 2 MOhm, 0.4 uA only while vin_ok is low
XRH2 h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=1900
XRH3 h2 h3 vss sky130_fd_pr__res_high_po w=0.35 l=1900
XRH4 h3 hold vss sky130_fd_pr__res_high_po w=0.35 l=1900
XMNH hold vin_ok_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=1 $ about 2 pF, 0.6 RC or 9.4 us to the inverter's threshold
XMPH4 hold_n hold vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against crowbar on the ramp
XMNH4 hold_n hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VIN_OK
XMPK1 vin_ok_n det_ok vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK2 vin_ok_n bias_ok vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK3 vin_ok_n settled vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK1 vin_ok_n det_ok nk1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK2 nk1 bias_ok nk2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNK3 nk2 settled vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPK4 vin_ok vin_ok_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the port wire
XMNK4 vin_ok vin_ok_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MODE STRAP
XMPM1 third_n third vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNM1 third_n third vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPM2 third_b third_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNM2 third_b third_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REST DELAY
* The mode latch opens only after run has been low for about 1.2 us, by which time both networks
* rest. The ramp draws nothing while run is high.
XMPWS rest run iw vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNW rest run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCW rest vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 $ about 25 fF
XMPW1 rest_n rest vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against crowbar on the ramp
XMNW1 rest_n rest vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPW2 open rest_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNW2 open rest_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MODE LATCH
* Transparent while open is high. mode_x holds the inverse of the stored mode.
XMPG1 third_n rest_n mode_x vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG1 third_n open mode_x vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG2 mode_f open mode_x vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG2 mode_f rest_n mode_x vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG3 mode_i mode_x vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG3 mode_i mode_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG4 mode_f mode_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback
XMNG4 mode_f mode_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG5 mode_n mode_i vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG5 mode_n mode_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG6 mode mode_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two networks, the thresholds and the logic supply
XMNG6 mode mode_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MODE CHECK
* same is high while the latch equals the pin. stop clears the start latch on vin_ok low or on a
* strap that differs from the latch, so the networks stop before the mode moves. same reads the
* buffered mode through two inverters, so run cannot rise again before the port has switched.
XMPG7 mode_r mode vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG7 mode_r mode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG8 mode_rr mode_r vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNG8 mode_rr mode_r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPX1 mode_rr third_n same vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNX1 mode_rr third_b same vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPX2 mode_r third_b same vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNX2 mode_r third_n same vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPX3 stop vin_ok vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPX4 stop same vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNX3 stop vin_ok nx vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNX4 nx same vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* START LATCH
* Reset-dominant NOR latch: stop clears it, and the set term needs vin_ok high, the start delay over,
* the mode latch equal to the pin and the rail above V_R.
XMPT1 nt stop vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT3 nt3 hold_n nt vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT2 set low_hv nt3 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT1 set stop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT3 set hold_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNT2 set low_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL1 nl1 stop vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL2 latch_q latch_qb nl1 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL1 latch_q stop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset wins
XMNL2 latch_q latch_qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL3 nl2 set vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL4 latch_qb latch_q nl2 vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL3 latch_qb set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL4 latch_qb latch_q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RUN
XMPU1 run_n latch_q vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNU1 run_n latch_q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2 run run_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two network drivers and the port wire
XMNU2 run run_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESCUE ENABLE
XMPE1 rescue_on_n vin_ok vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPE2 rescue_on_n low_hv vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE1 rescue_on_n vin_ok ne vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNE2 ne low_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DOWN-SHIFTER TO VLOGIC
XMPF1 rst_x run vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at vin stays off
XMNF1 rst_x run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPF2 rst_n rst_x vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF2 rst_n rst_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
Cw_rs rs vss 3f
Cw_rm rm vss 2f
Cw_rm2 rm2 vss 2f
Cw_rh1 rh1 vss 2f
Cw_rh2 rh2 vss 2f
Cw_rh rh vss 2f
Cw_rx rx vss 3f
Cw_cmp cmp vss 3f
Cw_det_n det_n vss 2f
Cw_det_ok det_ok vss 3f
Cw_vd vd vss 2f
Cw_vref_ok vref_ok vss 3f
Cw_clr clr vss 2f
Cw_nc nc vss 1f
Cw_settle settle vss 2f
Cw_settle_n settle_n vss 2f
Cw_settled settled vss 2f
Cw_hold hold vss 2f
Cw_h1 h1 vss 1f
Cw_h2 h2 vss 1f
Cw_h3 h3 vss 1f
Cw_hold_n hold_n vss 2f
Cw_nk1 nk1 vss 1f
Cw_nk2 nk2 vss 1f
Cw_vin_ok_n vin_ok_n vss 4f
Cw_nt nt vss 1f
Cw_nt3 nt3 vss 1f
Cw_set set vss 2f
Cw_nl1 nl1 vss 1f
Cw_nl2 nl2 vss 1f
Cw_latch_q latch_q vss 3f
Cw_latch_qb latch_qb vss 3f
Cw_run_n run_n vss 2f
Cw_ne ne vss 1f
Cw_rst_x rst_x vss 2f
Cw_third_n third_n vss 2f
Cw_third_b third_b vss 2f
Cw_iw iw vss 1f
Cw_rest_n rest_n vss 3f
Cw_open open vss 2f
Cw_mode_x mode_x vss 2f
Cw_mode_f mode_f vss 1f
Cw_mode_i mode_i vss 3f
Cw_mode_n mode_n vss 3f
Cw_same same vss 2f
Cw_mode_r mode_r vss 2f
Cw_mode_rr mode_rr vss 1f
Cw_stop stop vss 4f
Cw_nx nx vss 1f
.ends mv_start
