.subckt mv_rescue vin vout vss rescue_on_n ibias

* ENABLE
XMPI on rescue_on_n vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI on rescue_on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE, 0.5 uA
XMPC pg1 rescue_on_n ibias vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the sink while off
XMP1 pg1 pg1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, pg1 slews on 0.5 uA
XMPU1 pg1 on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FIRST GAIN STAGE, x8 to 4 uA
XMP2 ng2 pg1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XMN2 ng2 ng2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2 ng2 rescue_on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND GAIN STAGE, x8 to 32 uA
XMN3 pg3 ng2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMP3 pg3 pg3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU3 pg3 on vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-off of the output

* OUTPUT, x26 to 1 mA
XMPO vout pg3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=26 $ 26 units, 1 mA after channel-length modulation

* WIRE LOADS
Cw_on on vss 5f
Cw_pg1 pg1 vss 3f
Cw_ng2 ng2 vss 3f
Cw_pg3 pg3 vss 20f
.ends mv_rescue
