.subckt mv_network vin vout vss fire run
.include mv_level_shifter.spice
.include mv_phase.spice
.include mv_switch_driver.spice

* CONTROL
XLS vin vout vss fire fire_hv mv_level_shifter
XPH vin vss fire_hv run g12 g34 g5 g67 d12 d34 d5 d67 mv_phase
XD12 vin vss d12 g12 mv_switch_driver_s12
XD34 vin vss d34 g34 mv_switch_driver_s34
XD5 vin vss d5 g5 mv_switch_driver_s5
XD67 vin vss d67 g67 mv_switch_driver_s67

* PHI1 SWITCHES
* S3 and S4 have their wells at vout, the higher node while they are off, to keep body effect out of
* their small overdrive. S1 to S4 are sized for 90 % settling within T_p at ff_hot with margin.
XS1 t1 g12 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ V_SG is the whole of vin
XS2 t2 g12 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
XS3 b1 g34 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=105 l=0.5 nf=10 ad=15.22 as=18.27 pd=107.9 ps=129.5 $ V_SG is only vout, so 1.5 x S1
XS4 b2 g34 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=105 l=0.5 nf=10 ad=15.22 as=18.27 pd=107.9 ps=129.5

* PHI2 SWITCHES
* S5 has its well at t1, which never falls below vout.
XS5 t1 g5 vout t1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ phi2 lasts 5 T_p
XS6 b1 g67 t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS7 b2 g67 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 8 x the conductance of S5

* FLYING CAPACITORS
XC1 t1 b1 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=19.85 m=20 $ 20 units of 1 pF
XC2 t2 b2 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=19.85 m=20
.ends mv_network
