Maevolt flying-capacitor network, back-to-back transfers into a held rail
.param tp=20n
.param period={6*tp}
.param ntr=6
.param tstart=20n
.param cf=20p
* C_f at the corner, from the kit's MIM parameters and the cell's 20 units of 24.85 um x 19.85 um
.param cf_corner={20*sw_cap_mim_ca*(24.85+sw_cap_mim_dw*1e6)*(19.85+sw_cap_mim_dw*1e6)}
.param tfirst={tstart+period}
.param tlast={tstart+(ntr-1)*period}
.param tstop={tstart+ntr*period}

* SUPPLY AND RAIL
VDD vdd_source 0 {vdd}
RIN vdd_source vin 0.5
VRAIL rail_source 0 {vrail}
RRAIL rail_source rail 20
CRAIL rail 0 2n
VOUTM vout rail 0
VLOGICM vlogic rail 0
VSSM vss 0 0

* FIRE FROM THE RAIL DOMAIN, RUN HIGH
VFIRE fire_source 0 pulse(0 {vrail} {tstart} 1n 1n {tp-1n} {period})
RFIRE fire_source fire 1k
VRUN run_source 0 {vdd}
RRUN run_source run 1k

* 2/3 MODE
RTHIRD third vss 1k

XDUT vin vout vlogic vss fire run third mv_network

* PHI2 PRESET
.ic v(xdut.t1)={vrail} v(xdut.b1)={vrail/2} v(xdut.t2)={vrail/2} v(xdut.b2)=0

* PROBES
Bvc1 vc1 0 v=v(xdut.t1)-v(xdut.b1)
Bvc2 vc2 0 v=v(xdut.t2)-v(xdut.b2)
Bsum vsum 0 v=v(vc1)+v(vc2)
Bheadroom headroom 0 v=v(vin)-v(vout)
Bforward forward 0 v=max(v(xdut.b1),v(xdut.b2))-v(vout)
Bwell well_forward 0 v=max(v(xdut.b1),v(vout))-v(xdut.w3)

* S1 AND S2 CHARGE, FROM THE FLYING CAPACITORS WHILE S1 AND S2 CONDUCT
* The drive charge is the input charge less this estimate. The charge of the t nodes' own parasitics
* is thereby counted as drive, which reads about 5 % high against separate driver supplies.
Bswitch iswitch 0 v={cf_corner}*(ddt(v(vc1))+ddt(v(vc2)))*u({vdd/2}-v(xdut.g1))
.save v(vin) v(vout) v(fire) v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2) v(xdut.g1) v(xdut.g2) v(xdut.g34)
+ v(xdut.g5) v(xdut.g6) v(xdut.g7) v(vc1) v(vc2) v(vsum) v(headroom) v(forward) v(well_forward) i(VDD) i(VOUTM)
+ i(VSSM)
+ v(iswitch)

.option method=gear
.tran 0.05n {tstop}

* CHARGE PER TRANSFER
.meas tran qout integ i(VOUTM) from={tfirst} to={tstop}
.meas tran qin integ i(VDD) from={tfirst} to={tstop}
.meas tran qswitch integ v(iswitch) from={tfirst} to={tstop}
.meas tran vin_mean avg v(vin) from={tfirst} to={tstop}
.meas tran vout_mean avg v(vout) from={tfirst} to={tstop}
.meas tran dq_pc param='qout/(ntr-1)*1e12'
.meas tran dq_ideal_pc param='3*cf*(vin_mean-1.5*vout_mean)*1e12'
.meas tran dq_ideal_corner_pc param='3*cf_corner*(vin_mean-1.5*vout_mean)*1e12'
.meas tran dq_ratio_pct param='100*dq_pc/dq_ideal_corner_pc'
.meas tran cf_pf param='cf_corner*1e12'
.meas tran qin_pc param='-qin/(ntr-1)*1e12'
.meas tran qin_drive_pc param='(-qin-qswitch)/(ntr-1)*1e12'
.meas tran drive_energy_pj param='qin_drive_pc*vin_mean'
.meas tran network_efficiency_pct param='100*qout*vout_mean/(-qin*vin_mean)'

* NODE RANGE
.meas tran t1_min min v(xdut.t1)
.meas tran t1_max max v(xdut.t1)
.meas tran b1_min min v(xdut.b1)
.meas tran b1_max max v(xdut.b1)
.meas tran t2_min min v(xdut.t2)
.meas tran t2_max max v(xdut.t2)
.meas tran b2_min min v(xdut.b2)
.meas tran b2_max max v(xdut.b2)
.meas tran node_min_v param='min(min(t1_min,b1_min),min(t2_min,b2_min))'
.meas tran node_max_v param='max(max(t1_max,b1_max),max(t2_max,b2_max))'
.meas tran node_above_vin_v param='node_max_v-vdd'
.meas tran forward_max_v max v(forward)
.meas tran well_forward_v max v(well_forward) from={tfirst} to={tstop}

* CONTROL DELAY, LAST TRANSFER
.meas tran tctrl trig v(fire) val={vrail/2} rise=1 td={tlast} targ v(xdut.g34) val={vdd/2} fall=1 td={tlast}
.meas tran t_ctrl_ns param='tctrl*1e9'
.meas tran tclose12 trig v(fire) val={vrail/2} rise=1 td={tlast} targ v(xdut.g1) val={vdd/2} fall=1 td={tlast}
.meas tran t_close12_ns param='tclose12*1e9'

* PHI1 SETTLING, LAST TRANSFER
.meas tran vc1_start find v(vc1) at={tlast}
.meas tran vc2_start find v(vc2) at={tlast}
.meas tran vc1_end find v(vc1) when v(xdut.g34)={vdd/2} rise=1 td={tlast}
.meas tran vc2_end find v(vc2) when v(xdut.g34)={vdd/2} rise=1 td={tlast}
.meas tran target find v(headroom) when v(xdut.g34)={vdd/2} rise=1 td={tlast}
.meas tran settle1_pct param='100*(vc1_end-vc1_start)/(target-vc1_start)'
.meas tran settle2_pct param='100*(vc2_end-vc2_start)/(target-vc2_start)'
.meas tran settle_pct param='min(settle1_pct,settle2_pct)'

* PHI2 SETTLING, TRANSFER BEFORE THE LAST
.meas tran vsum_start find v(vsum) when v(xdut.g34)={vdd/2} rise=1 td={tlast-period}
.meas tran vsum_end find v(vsum) at={tlast}
.meas tran vout_end find v(vout) at={tlast}
.meas tran phi2_settle_pct param='100*(vsum_start-vsum_end)/(vsum_start-vout_end)'
.end
