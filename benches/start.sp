mv_start VIN threshold, hysteresis, late VREF and start latch

* CASE A SUPPLIES
* vin ramps up in 100 us, holds, then falls slowly to 2.0 V.
Vina vin_a 0 pwl(0 0 100u {vdd} 140u {vdd} 240u 2.0)
Vdra drv_a 0 pwl(0 0 100u {vdd} 140u {vdd} 240u 2.0)
Vrefa vref_src_a 0 1.2
Rrefa vref_src_a vref_a 10k
Vrla rail_a 0 {vrail}
Rrla rail_a vout_a 100
Cvoa vout_a 0 100p

* CASE A BIAS SINK
* mv_bias sinks 0.25 uA through an nfet mirror, and its reference has a supply of its own.
Vaux aux 0 {vdd}
Irfa aux nra 0.25u
XMRA nra nra 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSA ib_a nra 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cib_a ib_a 0 10f

* CASE A LOGIC INPUTS
* bias_ok rises at 40 us, drops from 125 to 127 us, and low_hv falls at 120 us, each through
* an inverter pair on vin.
Vboa bo_src_a 0 pwl(0 0 40u 0 40.02u 3.6 125u 3.6 125.02u 0 127u 0 127.02u 3.6)
Vlha lh_src_a 0 pwl(0 0 120u 0 120.02u 3.6)
Rboa bo_src_a bo_in_a 1k
Rlha lh_src_a lh_in_a 1k
XMPBA1 bo_x_a bo_in_a drv_a drv_a sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBA1 bo_x_a bo_in_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBA2 bias_ok_a bo_x_a drv_a drv_a sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBA2 bias_ok_a bo_x_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPLA1 low_hv_a lh_in_a drv_a drv_a sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLA1 low_hv_a lh_in_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cbo_x_a bo_x_a 0 2f

* CASE A DUT AND LOADS
* The mode strap follows vin from 150 us, while the start latch is set.
Vtsa ts_a 0 pwl(0 0 150u 0 150.02u 1)
Btha third_a 0 V = v(vin_a)*v(ts_a)
Xsa vin_a vout_a 0 vref_a ib_a bias_ok_a low_hv_a third_a vin_ok_a run_a ron_a rst_a mode_a mv_start
Cmode_a mode_a 0 60f
Cvok_a vin_ok_a 0 20f
Crun_a run_a 0 30f
Cron_a ron_a 0 10f
Crst_a rst_a 0 15f

* CASE B SUPPLIES
* vin is up in 20 us and vref arrives 10 us later, with bias_ok up from 8 us.
Vinb vin_b 0 pwl(0 0 20u {vdd})
Vdrb drv_b 0 pwl(0 0 20u {vdd})
Vrefb vref_src_b 0 pwl(0 0 30u 0 31u 1.2)
Rrefb vref_src_b vref_b 10k
Vrlb rail_b 0 {vrail}
Rrlb rail_b vout_b 100
Cvob vout_b 0 100p

* CASE B BIAS SINK
Irfb aux nrb 0.25u
XMRB nrb nrb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB ib_b nrb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cib_b ib_b 0 10f

* CASE B LOGIC INPUTS
* low_hv stays high (the rail is still low).
Vbob bo_src_b 0 pwl(0 0 8u 0 8.02u 3.6)
Rbob bo_src_b bo_in_b 1k
XMPBB1 bo_x_b bo_in_b drv_b drv_b sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBB1 bo_x_b bo_in_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBB2 bias_ok_b bo_x_b drv_b drv_b sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNBB2 bias_ok_b bo_x_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPLB1 low_hv_b 0 drv_b drv_b sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cbo_x_b bo_x_b 0 2f

* CASE B DUT AND LOADS
Xsb vin_b vout_b 0 vref_b ib_b bias_ok_b low_hv_b 0 vin_ok_b run_b ron_b rst_b mode_b mv_start
Cmode_b mode_b 0 60f
Cvok_b vin_ok_b 0 20f
Crun_b run_b 0 30f
Cron_b ron_b 0 10f
Crst_b rst_b 0 15f

* CASE C SUPPLIES
* bias_ok reads high from the start while the sink current only appears at 8 us, as
* mv_bias does on a fast ramp. vin is up in 20 us and vref is present throughout.
Vinc vin_c 0 pwl(0 0 20u {vdd})
Vdrc drv_c 0 pwl(0 0 20u {vdd})
Vrefc vref_src_c 0 1.2
Rrefc vref_src_c vref_c 10k
Vrlc rail_c 0 {vrail}
Rrlc rail_c vout_c 100
Cvoc vout_c 0 100p

* CASE C BIAS SINK
Irfc aux nrc pwl(0 0 8u 0 10u 0.25u)
XMRC nrc nrc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSC ib_c nrc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cib_c ib_c 0 10f

* CASE C LOGIC INPUTS
XMPBC bias_ok_c 0 drv_c drv_c sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPLC low_hv_c 0 drv_c drv_c sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CASE C DUT AND LOADS
Xsc vin_c vout_c 0 vref_c ib_c bias_ok_c low_hv_c 0 vin_ok_c run_c ron_c rst_c mode_c mv_start
Cmode_c mode_c 0 60f
Cvok_c vin_ok_c 0 20f
Crun_c run_c 0 30f
Cron_c ron_c 0 10f
Crst_c rst_c 0 15f

.option klu
.save v(mode_a) v(vin_c) v(vin_ok_c) v(vin_a) v(vin_ok_a) v(run_a) v(ron_a) v(rst_a) v(low_hv_a) i(Vina) v(vref_b) v(vin_ok_b) v(run_b) v(ron_b)
.tran 10n 240u

* THRESHOLD AND HYSTERESIS
.meas tran t_ok_rise when v(vin_ok_a)=1.0 rise=1
.meas tran t_ok_fall when v(vin_ok_a)=1.0 fall=1 td=141u
.meas tran vin_ok_rise_v find v(vin_a) when v(vin_ok_a)=1.0 rise=1
.meas tran vin_ok_fall_v find v(vin_a) when v(vin_ok_a)=1.0 fall=1 td=141u
.meas tran vin_det_rise_v find v(vin_a) when v(xsa.det_ok)=1.0 rise=1
.meas tran vin_det_fall_v find v(vin_a) when v(xsa.det_ok)=1.0 fall=1 td=141u
.meas tran hysteresis_mv param='(vin_det_rise_v - vin_det_fall_v) * 1e3'

* START LATCH
* Delays run from the start of the 20 ns edge that pulls low_hv down.
.meas tran t_run when v(run_a)={vdd/2} rise=1
.meas tran t_rst when v(rst_a)={vrail/2} rise=1
.meas tran run_delay_ns param='(t_run - 120u) * 1e9'
.meas tran rst_delay_ns param='(t_rst - 120u) * 1e9'
.meas tran run_after_v max v(run_a) from=235u to=240u
.meas tran run_before_v max v(run_a) from=0 to=119u
.meas tran ron_on_v min v(ron_a) from=100u to=119u
.meas tran ron_after_v max v(ron_a) from=121u to=140u
.meas tran iin_ua avg i(Vina) from=105u to=118u
.meas tran iin_start_ua param='-iin_ua * 1e6'

* BIAS DIP
.meas tran vin_ok_dip_v min v(vin_ok_a) from=126u to=127u
.meas tran run_dip_v min v(run_a) from=126u to=127u
.meas tran run_back_v min v(run_a) from=135u to=140u

* MODE CHANGE
* The strap's edge at 150 us must stop run first, and the mode latch may follow only once run is low.
.meas tran t_stop when v(run_a)={vdd/2} fall=1 td=150u
.meas tran t_mode when v(mode_a)={vdd/2} rise=1 td=141u
.meas tran t_restart when v(run_a)={vdd/2} rise=1 td=150u
.meas tran mode_stop_ns param='(t_stop - 150u) * 1e9'
.meas tran mode_follow_us param='(t_mode - 150u) * 1e6'
.meas tran mode_restart_us param='(t_restart - 150u) * 1e6'
.meas tran mode_before_v max v(mode_a) from=0 to=150u
.meas tran mode_at_stop_v find v(mode_a) when v(run_a)={vdd/2} fall=1 td=150u

* BIAS LATE UNDER A HIGH BIAS_OK
.meas tran vin_ok_c_rise_v find v(vin_c) when v(vin_ok_c)=1.0 rise=1

* DECISION ON A 20 US RAMP
* Case C ramps vin linearly from 0 past the level that the slow ramp of case A finds, and vin_ok must
* follow soon.
.meas tran t_ok_c when v(vin_ok_c)=1.0 rise=1
.meas tran vin_ok_lag_us param='(t_ok_c - 20u * vin_ok_rise_v / vdd) * 1e6'
.meas tran t_hold_c when v(xsc.hold_n)={vdd/2} fall=1
.meas tran start_delay_us param='(t_hold_c - t_ok_c) * 1e6'

* LATE VREF
.meas tran t_vref when v(vref_b)=1.1 rise=1
.meas tran vref_trip_v find v(vref_b) when v(xsb.vref_ok)={vdd/2} rise=1
.meas tran t_ok_b when v(vin_ok_b)=1.0 rise=1
.meas tran settle_us param='(t_ok_b - t_vref) * 1e6'
.meas tran vin_ok_early_v max v(vin_ok_b) from=0 to=30u
.meas tran run_late_v max v(run_b) from=0 to=40u
.end
