* STEADY-STATE PRESETS
* The start latch is preset clear with the rail above V_R, so it sets at once and the controller leaves a
* known reset with `below` already asserted.
* The flying capacitors start in phi2, each holding half the rail.
.ic v(vout)={vpreset}
+ v(xdut.xneta.t1)={vpreset} v(xdut.xneta.b1)={vpreset/2} v(xdut.xneta.t2)={vpreset/2} v(xdut.xneta.b2)=0
+ v(xdut.xnetb.t1)={vpreset} v(xdut.xnetb.b1)={vpreset/2} v(xdut.xnetb.t2)={vpreset/2} v(xdut.xnetb.b2)=0
+ v(xdut.xstart.latch_q)=0 v(xdut.xstart.latch_qb)={vdd} v(xdut.xstart.settle)={vdd}
