.subckt mv_rescue_comparator vin vss inp inn ibias out

* BIAS
XMPB ibias ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 0.5 uA
XMPT tail ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, one unit
XMPR vgl ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp reference, about 20 nA

* INPUT STAGE
XMP1 n1a inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMP2 n1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMN3 n1a n1a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 n1 n1a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N1 CLAMPS
* The low clamp is referred to a replica of the gain-stage nfet, not to n1a, because the long
* mirror load sits several hundred mV above the gain stage's threshold.
XMN6 nr nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 vgl vgl nr vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCL vin vgl n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCU n1 n1 out2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1 a Vgs over a low out2

* GAIN STAGE
XMN5 out2 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the fire comparator's, for half the current
XMP6 out2 ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.25 uA

* OUTPUT INVERTERS
XMP7 x1 out2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to cut crowbar on slow edges
XMN7 x1 out2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 x2 x1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN8 x2 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9 out x2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN9 out x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
Cw_tail tail vss 3f
Cw_n1a n1a vss 3f
Cw_n1 n1 vss 2f
Cw_vgl vgl vss 2f
Cw_nr nr vss 1f
Cw_out2 out2 vss 2f
Cw_x1 x1 vss 2f
Cw_x2 x2 vss 2f
.ends mv_rescue_comparator
