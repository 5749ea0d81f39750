mv_ctrl fire pulse, re-arm and reset release
.include build/ctrl/mv_ctrl.spice

* RAIL
Vrail rail 0 {vrail}
Rrail rail vout 10
Cdec vout 0 100p

* STIMULUS
* below is held high across the reset release, low from 400 ns, then one 20 ns pulse at 500 ns.
Vbelow below_src 0 pwl(0 {vrail} 400n {vrail} 401n 0 500n 0 501n {vrail} 520n {vrail} 521n 0)
Vrst rst_src 0 pwl(0 0 100n 0 101n {vrail})
Rbelow below_src below_in 1k
Rrst rst_src rst_in 1k
Xbelow1 below_in 0 0 vout vout below_x sky130_fd_sc_hd__inv_1
Xbelow2 below_x 0 0 vout vout below sky130_fd_sc_hd__inv_1
Xrst1 rst_in 0 0 vout vout rst_x sky130_fd_sc_hd__inv_1
Xrst2 rst_x 0 0 vout vout rst_n sky130_fd_sc_hd__inv_1

* DUT
Xctrl vout 0 below rst_n fire_a fire_b mv_ctrl
Cfa fire_a 0 100f
Cfb fire_b 0 100f

.option klu method=gear
.save v(rail) v(rst_n) v(below) v(fire_a) v(fire_b) i(Vrail)
.tran 0.2n 720n

* MEASURES
* The run is made here, so the batch run after it is skipped by quit.
.control
run
let half = mean(v(rail)) / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_a1 when v(fire_a)=$&half rise=1
meas tran t_a1_fall when v(fire_a)=$&half fall=1
meas tran t_b1 when v(fire_b)=$&half rise=1
meas tran t_a2 when v(fire_a)=$&half rise=2
let fire_10 = 0.1 * mean(v(rail))
let fire_90 = 0.9 * mean(v(rail))
meas tran t10 when v(fire_a)=$&fire_10 rise=1
meas tran t90 when v(fire_a)=$&fire_90 rise=1
meas tran q_two integ i(Vrail) from=$&t_a1 to=$&t_a2

* counts of fire edges in the held window and after the lone pulse
let fired = (v(fire_a) gt half) + (v(fire_b) gt half)
let count = length(fired)
let rises = (fired[1,count-1] - fired[0,count-2]) gt 0.5
let stamp = time[1,count-1]
let fires_held = mean(rises * (stamp gt 100n) * (stamp lt 400n)) * (count - 1)
let fires_one = mean(rises * (stamp gt 480n)) * (count - 1)

let tp_ns = (t_a1_fall - t_a1) * 1e9
let tr_ns = (t_b1 - t_a1) * 1e9
let first_fire_ns = (t_a1 - t_release) * 1e9
let fire_rise_ns = (t90 - t10) * 1e9
let ctrl_energy_pj = -q_two * mean(v(rail)) / 2 * 1e12
echo "tp_ns = $&tp_ns"
echo "tr_ns = $&tr_ns"
echo "first_fire_ns = $&first_fire_ns"
echo "fires_held = $&fires_held"
echo "fires_one = $&fires_one"
echo "fire_rise_ns = $&fire_rise_ns"
echo "ctrl_energy_pj = $&ctrl_energy_pj"
quit
.endc
.end
