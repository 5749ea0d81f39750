bias start-up on a vin ramp
.param tramp=20u
VIN vin 0 pwl(0 0 {tramp} {vdd})
VRX rx 0 pwl(0 0 {tramp} {vdd})
VRF rf 0 {vdd}
VTR tr 0 {tramp}

* DEVICE UNDER TEST
XBIAS vin 0 ib_fire ib_rescue ib_rescue_sw ib_start bias_ok ib_logic mv_bias

* RECEIVER DIODES
* The receivers sit on their own copy of the ramp, so VIN carries the bias's own current alone. The
* rescue switch's sink has its receiver on a settled supply instead, so that its current shows as soon
* as the core runs, with no headroom of its own.
VMF ib_fire_rx ib_fire 0
XPF ib_fire_rx ib_fire_rx rx rx sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR ib_rescue ib_rescue rx rx sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VMS ib_rescue_sw_rx ib_rescue_sw 0
XPS ib_rescue_sw_rx ib_rescue_sw_rx rf rf sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT ib_start ib_start rx rx sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL ib_logic ib_logic rx rx sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CW_OK bias_ok 0 10f

.control
save v(vin) v(bias_ok) i(VMF) i(VMS) v(tr) i(VIN) v(rx)
tran 20n 1.05m 0 100n
let t_ramp = v(tr)[0]
let t_settle = t_ramp + 40e-6
meas tran i_settled find i(VMF) at=$&t_settle
let off_band = abs(i(VMF) - i_settled) gt 0.1*abs(i_settled)
let t_bad = off_band*time
let t_last = vecmax(t_bad)
let start_us = (t_last - t_ramp)*1e6
if start_us < 0
  let start_us = 0
end
let okn = v(bias_ok) - 0.5*v(vin)
meas tran vin_bias_ok_v find v(vin) when okn=0.05 rise=1
meas tran t_bias_ok when okn=0.05 rise=1
meas tran i_at_ok find i(VMS) at=t_bias_ok
meas tran i_sink_settled find i(VMS) at=$&t_settle
meas tran i_own avg i(VIN) from=$&t_settle to=1.05m
let ib_fire_ua = i_settled*1e6
let iq_ua = -i_own*1e6
let ib_at_ok_pct = 100*i_at_ok/i_sink_settled
print start_us ib_fire_ua iq_ua ib_at_ok_pct
.endc
.end
