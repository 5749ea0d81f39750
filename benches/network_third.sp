Maevolt flying-capacitor network, 1/3 transfers into a held 0.90 V rail, with mode steps in fire phases
.param tp=20n
.param period={6*tp}
.param ntr=4
.param tstart=20n
.param vrail3=0.9
.param vlogic23={vrail}
.param vlogic13=1.45
.param cf=20p
* C_f at the corner, from the kit's MIM parameters and the cell's 20 units of 24.85 um x 19.85 um
.param cf_corner={20*sw_cap_mim_ca*(24.85+sw_cap_mim_dw*1e6)*(19.85+sw_cap_mim_dw*1e6)}

* TIMELINE
* Two fire pulses in the 2/3 mode. 10 ns into the second, third rises and run falls together, as a
* change of the mode pin clears the start latch. The rail falls to vrail3 while run is low, and ntr
* transfers in the 1/3 mode follow. 10 ns into one more pulse, third and run fall together.
.param tstep_up={tstart+period+10n}
.param tramp={tstep_up+40n}
.param tramp_end={tramp+100n}
.param tthird_start={tramp_end+40n}
.param tfirst={tthird_start+period}
.param tlast={tthird_start+(ntr-1)*period}
.param tstop13={tthird_start+ntr*period}
.param tstep_down={tstop13+10n}
.param trun_up={tthird_start-20n}
.param tstop={tstop13+120n}

* SUPPLY AND RAIL
VDD vdd_source 0 {vdd}
RIN vdd_source vin 0.5
VRAIL rail_source 0 pwl(0 {vrail} {tramp} {vrail} {tramp_end} {vrail3})
RRAIL rail_source rail 20
CRAIL rail 0 2n
VOUTM vout rail 0
VSSM vss 0 0

* LOGIC SUPPLY
* The rail in the 2/3 mode. In the 1/3 mode a separate supply at the lowest level it may hold.
VLOGIC vlogic_source 0 pwl(0 {vlogic23} {tramp} {vlogic23} {tramp_end} {vlogic13})
RLOGIC vlogic_source vlogic_node 20
CLOGIC vlogic_node 0 100p
VLOGICM vlogic vlogic_node 0

* FIRE FROM THE LOGIC DOMAIN
VPULSE23 pulse23 0 pulse(0 1 {tstart} 1n 1n {tp-1n} {period} 2)
VPULSE13 pulse13 0 pulse(0 1 {tthird_start} 1n 1n {tp-1n} {period} {ntr+1})
Bfire fire_source 0 v=v(vlogic_node)*(v(pulse23)+v(pulse13))
RFIRE fire_source fire 1k

* RUN AND MODE
VRUN run_source 0 pwl(0 {vdd} {tstep_up} {vdd} {tstep_up+1n} 0 {trun_up} 0 {trun_up+1n} {vdd} {tstep_down} {vdd}
+ {tstep_down+1n} 0)
RRUN run_source run 1k
VTHIRD third_source 0 pwl(0 0 {tstep_up} 0 {tstep_up+1n} {vdd} {tstep_down} {vdd} {tstep_down+1n} 0)
RTHIRD third_source third 1k

XDUT vin vout vlogic vss fire run third mv_network

* 2/3 PRESET
.ic v(xdut.t1)={vrail} v(xdut.b1)={vrail/2} v(xdut.t2)={vrail/2} v(xdut.b2)=0

* PROBES
Bvc1 vc1 0 v=v(xdut.t1)-v(xdut.b1)
Bvc2 vc2 0 v=v(xdut.t2)-v(xdut.b2)
Bwell well_forward 0 v=max(v(xdut.b1),v(vout))-v(xdut.w3)

* S1 CHARGE, INTO C1 WHILE S1 CONDUCTS
* In the 1/3 fire phase S1 feeds the series string, so C1's charge is what S1 passes to the capacitors.
Bswitch iswitch 0 v={cf_corner}*ddt(v(vc1))*u({vdd/2}-v(xdut.g1))
.save v(vin) v(vout) v(fire) v(xdut.t1) v(xdut.b1) v(xdut.t2) v(xdut.b2) v(xdut.w3) v(xdut.g1) v(vc1) v(vc2)
+ v(well_forward) i(VDD) i(VOUTM) i(VLOGICM) v(iswitch)

.tran 0.05n {tstop}

* CHARGE PER TRANSFER
.meas tran qout integ i(VOUTM) from={tfirst} to={tstop13}
.meas tran qin integ i(VDD) from={tfirst} to={tstop13}
.meas tran qlogic integ i(VLOGICM) from={tfirst} to={tstop13}
.meas tran qswitch integ v(iswitch) from={tfirst} to={tstop13}
.meas tran vin_mean avg v(vin) from={tfirst} to={tstop13}
.meas tran vout_mean avg v(vout) from={tfirst} to={tstop13}
.meas tran dq_pc param='qout/(ntr-1)*1e12'
.meas tran dq_ideal_corner_pc param='1.5*cf_corner*(vin_mean-3*vout_mean)*1e12'
.meas tran dq_ratio_pct param='100*dq_pc/dq_ideal_corner_pc'
.meas tran cf_pf param='cf_corner*1e12'
.meas tran qin_pc param='-qin/(ntr-1)*1e12'
.meas tran qin_drive_pc param='(-qin-qswitch)/(ntr-1)*1e12'
.meas tran drive_energy_pj param='qin_drive_pc*vin_mean'
.meas tran logic_energy_pj param='-qlogic/(ntr-1)*1e12*vlogic13'
.meas tran network_efficiency_pct param='100*qout*vout_mean/(-qin*vin_mean-qlogic*vlogic13)'

* NODE RANGE, 2/3 TRANSFER BEFORE THE STEP
.meas tran t1a_min min v(xdut.t1) from={tstart} to={tstep_up}
.meas tran t1a_max max v(xdut.t1) from={tstart} to={tstep_up}
.meas tran b1a_min min v(xdut.b1) from={tstart} to={tstep_up}
.meas tran b1a_max max v(xdut.b1) from={tstart} to={tstep_up}
.meas tran t2a_min min v(xdut.t2) from={tstart} to={tstep_up}
.meas tran t2a_max max v(xdut.t2) from={tstart} to={tstep_up}
.meas tran b2a_min min v(xdut.b2) from={tstart} to={tstep_up}
.meas tran b2a_max max v(xdut.b2) from={tstart} to={tstep_up}
.meas tran node23_min_v param='min(min(t1a_min,b1a_min),min(t2a_min,b2a_min))'
.meas tran node23_above_vin_v param='max(max(t1a_max,b1a_max),max(t2a_max,b2a_max))-vdd'

* NODE RANGE, 1/3 TRANSFERS
.meas tran t1_min min v(xdut.t1) from={tthird_start} to={tstop13}
.meas tran t1_max max v(xdut.t1) from={tthird_start} to={tstop13}
.meas tran b1_min min v(xdut.b1) from={tthird_start} to={tstop13}
.meas tran b1_max max v(xdut.b1) from={tthird_start} to={tstop13}
.meas tran t2_min min v(xdut.t2) from={tthird_start} to={tstop13}
.meas tran t2_max max v(xdut.t2) from={tthird_start} to={tstop13}
.meas tran b2_min min v(xdut.b2) from={tthird_start} to={tstop13}
.meas tran b2_max max v(xdut.b2) from={tthird_start} to={tstop13}
.meas tran node_min_v param='min(min(t1_min,b1_min),min(t2_min,b2_min))'
.meas tran b2_min_v param='b2_min'
.meas tran node_max_v param='max(max(t1_max,b1_max),max(t2_max,b2_max))'
.meas tran node_above_vin_v param='node_max_v-vdd'
.meas tran well_forward_v max v(well_forward) from={tthird_start} to={tstop13}

* NODE RANGE, STEP TO THE 1/3 MODE
* From the step to the first measured transfer, through the rail's fall.
.meas tran t1u_min min v(xdut.t1) from={tstep_up} to={tthird_start}
.meas tran t1u_max max v(xdut.t1) from={tstep_up} to={tthird_start}
.meas tran b1u_min min v(xdut.b1) from={tstep_up} to={tthird_start}
.meas tran b1u_max max v(xdut.b1) from={tstep_up} to={tthird_start}
.meas tran t2u_min min v(xdut.t2) from={tstep_up} to={tthird_start}
.meas tran t2u_max max v(xdut.t2) from={tstep_up} to={tthird_start}
.meas tran b2u_min min v(xdut.b2) from={tstep_up} to={tthird_start}
.meas tran b2u_max max v(xdut.b2) from={tstep_up} to={tthird_start}
.meas tran change_up_node_min_v param='min(min(t1u_min,b1u_min),min(t2u_min,b2u_min))'
.meas tran change_up_b2_min_v param='b2u_min'
.meas tran change_up_node_above_vin_v param='max(max(t1u_max,b1u_max),max(t2u_max,b2u_max))-vdd'
.meas tran change_up_well_forward_v max v(well_forward) from={tstep_up} to={tthird_start}

* NODE RANGE, STEP BACK TO THE 2/3 MODE
.meas tran t1d_min min v(xdut.t1) from={tstop13} to={tstop}
.meas tran t1d_max max v(xdut.t1) from={tstop13} to={tstop}
.meas tran b1d_min min v(xdut.b1) from={tstop13} to={tstop}
.meas tran b1d_max max v(xdut.b1) from={tstop13} to={tstop}
.meas tran t2d_min min v(xdut.t2) from={tstop13} to={tstop}
.meas tran t2d_max max v(xdut.t2) from={tstop13} to={tstop}
.meas tran b2d_min min v(xdut.b2) from={tstop13} to={tstop}
.meas tran b2d_max max v(xdut.b2) from={tstop13} to={tstop}
.meas tran change_down_node_min_v param='min(min(t1d_min,b1d_min),min(t2d_min,b2d_min))'
.meas tran change_down_b2_min_v param='b2d_min'
.meas tran change_down_node_above_vin_v param='max(max(t1d_max,b1d_max),max(t2d_max,b2d_max))-vdd'
.meas tran change_down_well_forward_v max v(well_forward) from={tstop13} to={tstop}
.meas tran change_node_min_v param='min(change_up_node_min_v,change_down_node_min_v)'
.meas tran change_node_above_vin_v param='max(change_up_node_above_vin_v,change_down_node_above_vin_v)'

* CONTROL DELAY, LAST TRANSFER
.meas tran tclose1 trig v(fire) val={vlogic13/2} rise=1 td={tlast} targ v(xdut.g1) val={vdd/2} fall=1 td={tlast}
.meas tran t_close1_ns param='tclose1*1e9'

* REST SETTLING, TRANSFER BEFORE THE LAST
.meas tran vc1_rest find v(vc1) at={tlast}
.meas tran vc2_rest find v(vc2) at={tlast}
.meas tran vout_rest find v(vout) at={tlast}
.meas tran rest_error_mv param='1000*max(abs(vc1_rest-vout_rest),abs(vc2_rest-vout_rest))'
.end
