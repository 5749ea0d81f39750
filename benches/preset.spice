* STEADY-STATE PRESETS
* The start latch is preset clear with the rail above V_R, so it sets at once and the controller leaves a
* known reset with `below` already asserted. The mode latch starts open, so it takes the strap before
* the start latch sets, and the logic supply's switch starts closed in the 2/3 mode.
* The flying capacitors start at rest: in series across the rail in the 2/3 mode, each holding half of
* it, and each across the rail in the 1/3 mode.
.ic v(vout)={vpreset}
+ v(xdut.xneta.t1)={vpreset} v(xdut.xneta.b1)={(1-third)*vpreset/2} v(xdut.xneta.t2)={(1+third)*vpreset/2} v(xdut.xneta.b2)=0
+ v(xdut.xnetb.t1)={vpreset} v(xdut.xnetb.b1)={(1-third)*vpreset/2} v(xdut.xnetb.t2)={(1+third)*vpreset/2} v(xdut.xnetb.b2)=0
+ v(xdut.xstart.latch_q)=0 v(xdut.xstart.latch_qb)={vdd} v(xdut.xstart.settle)={vdd}
+ v(xdut.xstart.rest)={vdd} v(xdut.xlsup.closed)={(1-third)*vdd}
