.subckt mv_network vin vout vlogic vss fire run third
.include mv_level_shifter.spice
.include mv_phase.spice
.include mv_switch_driver.spice

* CONTROL
XLS vin vlogic vss fire fire_hv mv_level_shifter
XPH vin vss fire_hv run third g1 g2 g34 g5 g6 g7 g6p g10 g58 g9 mode mode_n mode_w d1 d2 d34 d5 n23 x13 y13
+ d10 d58 mv_phase
XD1 vin vss d1 g1 mv_switch_driver_s1
XD2 vin vss d2 g2 mv_switch_driver_s1
XD34 vin vss d34 mode_n g34 mv_switch_driver_s34
XD5 vin vss d5 g5 mv_switch_driver_s5
XD6 vin vss n23 y13 g6 mv_switch_driver_s6
XD7 vin vss n23 x13 g7 mv_switch_driver_s7
XD6P vin vss y13 g6p mv_switch_driver_s6p
XD10 vin vss d10 g10 mv_switch_driver_s10
XD9 vin vss x13 g9 mv_switch_driver_s9
XD58 vin vss d58 g58 mv_switch_driver_s58

* S3 WELL
* vout in the 2/3 mode. In the 1/3 mode the well takes the peak of b1, (vin + vout) / 2 in the fire
* phase, and keeps it through the rest. W3B also holds the well up if the mode steps back while b1 is high.
* S3's gate couples into the well as it falls, so W3A is sized like a switch.
XW3A w3 mode_w vout w3 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ holds the well within 0.4 V of vout while g34 falls
XW3B w3 vout b1 w3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PHI1 SWITCHES OF THE 2/3 MODE
* S3 and S4 have their wells at vout in the 2/3 mode, the higher node while they are off, to keep body
* effect out of their small overdrive. S1 to S4 are sized for 90 % settling within T_p at ff_hot with margin.
XS1 t1 g1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ V_SG is the whole of vin
XS2 t2 g2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
XS3 b1 g34 vout w3 sky130_fd_pr__pfet_g5v0d10v5 w=105 l=0.5 nf=10 ad=15.22 as=18.27 pd=107.9 ps=129.5 $ V_SG is only vout, so 1.5 x S1
XS4 b2 g34 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=105 l=0.5 nf=10 ad=15.22 as=18.27 pd=107.9 ps=129.5

* PHI2 SWITCHES OF THE 2/3 MODE
* S5 has its well at t1, which never falls below vout.
XS5 t1 g5 vout t1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ phi2 lasts 5 T_p
XS6 b1 g6 t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS7 b2 g7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 8 x the conductance of S5

* FIRE SWITCHES OF THE 1/3 MODE
* S1 and S6 also serve. S6 alone has about 1 V of V_GS at b1, so S6p carries most of the charge.
XS6P b1 g6p t2 vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XS10 b2 g10 vout vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* REST SWITCHES OF THE 1/3 MODE
* S7 also serves. The rest phase lasts 5 T_p, so S5n and S8 are small.
XS5N t1 g58 vout vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS8 t2 g58 vout vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS9 b1 g9 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ drawn as S7

* FLYING CAPACITORS
XC1 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=19.85 m=20 $ 20 units of 1 pF
XC2 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=19.85 m=20
.ends mv_network
