mv_ctrl held fire, lone pulse, reset in mid-pulse and re-arm edge sweep

.param tolscale=1
.param tmax={0.5n*tolscale}
.csparam tolscale={tolscale}
.csparam tmax={tmax}

.include ../build/ctrl/mv_ctrl.spice
.include ../cells/mv_level_shifter.spice

* RAIL
* The controller has its own meter, so its energy leaves out the stimulus buffers and the level
* shifters, which sit on the rail ahead of it.
Vrail rail 0 {vrail}
Rrail rail vout 10
Cdec vout 0 100p
Vmeter vout vctrl 0

* INPUT SUPPLY OF THE LEVEL SHIFTERS
Vin vin_src 0 {vdd}
Rin vin_src vin 1
Cvin vin 0 100p

* STIMULUS
* below is held high through the reset release until 580 ns. A lone pulse follows at 750 ns, then below
* is held from 900 ns to 1050 ns to time the re-arm from rest. Reset falls 10 ns into the fire at
* 1.2 us and rises at 1.4 us, and the pulse at 1.5 us must fire network A.
Vbelow below_src 0 pwl(0 {vrail} 580n {vrail} 581n 0 750n 0 751n {vrail} 760n {vrail} 761n 0
+ 900n 0 901n {vrail} 1050n {vrail} 1051n 0 1200n 0 1201n {vrail} 1220n {vrail} 1221n 0
+ 1500n 0 1501n {vrail} 1510n {vrail} 1511n 0)
Vrst rst_src 0 pwl(0 0 100n 0 101n {vrail} 1210n {vrail} 1211n 0 1400n 0 1401n {vrail})
Rbelow below_src below_in 1k
Rrst rst_src rst_in 1k
Xbelow1 below_in 0 0 vout vout below_x sky130_fd_sc_hd__inv_1
Xbelow2 below_x 0 0 vout vout below sky130_fd_sc_hd__inv_1
Xrst1 rst_in 0 0 vout vout rst_x sky130_fd_sc_hd__inv_1
Xrst2 rst_x 0 0 vout vout rst_n sky130_fd_sc_hd__inv_1

* DUT
Xctrl vctrl 0 below rst_n fire_a fire_b mv_ctrl

* LOADS
* Each fire line carries the top level's wire and the input of a network's level shifter.
Cw_fire_a fire_a 0 40f
Cw_fire_b fire_b 0 40f
Xls_a vin vout 0 fire_a fire_hv_a mv_level_shifter
Xls_b vin vout 0 fire_b fire_hv_b mv_level_shifter
Cfire_hv_a fire_hv_a 0 10f
Cfire_hv_b fire_hv_b 0 10f

.option klu method=gear
.save v(vctrl) i(Vmeter) v(rst_n) v(below) v(fire_a) v(fire_b) v(xctrl.run) v(xctrl.ring_13)
.tran 0.1n 1600n 0 {tmax}

.control
set wr_singlescale
set wr_vecnames

* STEP CONTROL
* tolscale below 1 tightens every tolerance of the step control and the largest step together.
let reltol_value = 1e-3 * tolscale
let abstol_value = 1e-12 * tolscale
let vntol_value = 1e-6 * tolscale
let chgtol_value = 1e-14 * tolscale
option reltol=$&reltol_value abstol=$&abstol_value vntol=$&vntol_value chgtol=$&chgtol_value

run
wrdata ctrl_fixed.dat v(vctrl) i(Vmeter) v(rst_n) v(below) v(fire_a) v(fire_b) v(xctrl.run) v(xctrl.ring_13)

* RE-ARM TIME FROM REST
* The first two fires after 890 ns, from rest and then with below held, are one re-arm time apart.
let half = v(vctrl)[0] / 2
let fired = (v(fire_a) gt half) + (v(fire_b) gt half)
let count = length(fired)
let rises = (fired[1,count-1] - fired[0,count-2]) gt 0.5
let stamp = time[1,count-1]
let later = rises * (stamp gt 890n)
let first = vecmin(later * stamp + (1 - later) * 1)
let later = later * (stamp gt first + 1n)
let second = vecmin(later * stamp + (1 - later) * 1)
let rearm = second - first
* A controller that never fired again still gets a sweep, which the post-processing then fails.
if rearm gt 1u
  let rearm = 100n
end

* SWEEP ACROSS THE RE-ARM EDGE
* Each trial fires from rest with a 10 ns pulse, asserts below again 20 ns later and releases it at the
* re-arm time plus an offset, from -2.5 ns to +2.5 ns in steps of 0.25 ns. The next trial starts 2.5
* re-arm times after the first fire, and a last pulse of 10 ns closes the sweep.
let trials = 21
let span = 2.5 * rearm
let start = 300n
let points = vector(2 + 16 * trials + 8 + 2) * 0
let at = 2
let trial = 0
while trial le trials
  let origin = start + trial * span
  let offset = (trial - 10) * 0.25n
  let edges = vector(4) * 0
  let edges[0] = origin
  let edges[1] = origin + 10n
  let edges[2] = origin + 20n
  let edges[3] = origin + rearm + offset
  let pulses = 2
  if trial eq trials
    let pulses = 1
  end
  let pulse = 0
  while pulse lt pulses
    let points[at] = edges[2 * pulse]
    let points[at + 1] = 0
    let points[at + 2] = edges[2 * pulse] + 1n
    let points[at + 3] = half * 2
    let points[at + 4] = edges[2 * pulse + 1]
    let points[at + 5] = half * 2
    let points[at + 6] = edges[2 * pulse + 1] + 1n
    let points[at + 7] = 0
    let at = at + 8
    let pulse = pulse + 1
  end
  let trial = trial + 1
end
let stop = start + trials * span + rearm
let points[at] = stop
let points[at + 1] = 0
alter @Vbelow[pwl] = points
let reset = vector(6) * 0
let reset[2] = 100n
let reset[4] = 101n
let reset[5] = half * 2
alter @Vrst[pwl] = reset
tran 0.1n $&stop 0 $&tmax
wrdata ctrl_sweep.dat v(vctrl) i(Vmeter) v(rst_n) v(below) v(fire_a) v(fire_b) v(xctrl.run) v(xctrl.ring_13)
quit
.endc
.end
