.subckt mv_comparator vin vout vss inp inn ibias out_hv out_lv

* BIAS
XMPB ibias ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 0.5 uA
XMPT1 tail ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, two units
XMPT2 tail ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR vgl ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp reference, about 20 nA

* INPUT STAGE
XMP1 n1a inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 24 um2 each, sized for offset
XMP2 n1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMN3 n1a n1a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 n1 n1a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its gm is a third of the pair's

* N1 CLAMPS
* The low clamp is referred to a replica of the gain-stage nfet, not to n1a, because the long
* mirror load sits several hundred mV above the gain stage's threshold. n1 rests about 150 mV
* under that threshold while the rail is high.
XMN6 nr nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 vgl vgl nr vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNCL vin vgl n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCU n1 n1 out2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1 a Vgs over a low out2

* GAIN STAGE
XMN5 out2 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for speed, its offset is divided by the first stage's gain
XMP6 out2 ibias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 0.5 uA

* VIN INVERTERS
XMP7 x1 out2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to cut crowbar on slow edges
XMN7 x1 out2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 x2 x1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN8 x2 x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9 out_hv x2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the vout copy and its port wire
XMN9 out_hv x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VOUT COPY
XMP10 y1 out_hv vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN10 y1 out_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP11 out_lv y1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN11 out_lv y1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Cw_tail tail vss 3f
Cw_n1a n1a vss 3f
Cw_n1 n1 vss 2f
Cw_vgl vgl vss 2f
Cw_nr nr vss 1f
Cw_out2 out2 vss 2f
Cw_x1 x1 vss 2f
Cw_x2 x2 vss 2f
Cw_y1 y1 vss 2f
.ends mv_comparator
