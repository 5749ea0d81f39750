Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was shown on a concrete failing
case, and the fix is part of the first transistor-level cut. The last column names the test or run that
covers the finding and says whether it has run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Edge-triggered firing never starts after a cold start, because `below` is already high when reset
       is released. The rail then cycles on the rescue switch at about 46 % efficiency.
     - blocker
     - The controller fires whenever `below` is high and it is armed, leaves reset armed, and is disarmed
       for T_r after each fire.
     - Row ``startup_fires`` (fires after settling, more than 0) and the regulation benches, which all start from a preset rail below V_F with the controller in reset. Row ``ctrl_first_fire`` holds the controller alone to a fire within 5 ns of the release with `below` held high, at every corner.
   * - DR2
     - With T_r = 2 T_p the comparator releases `below` after re-arm at ff_hot, so two transfers fire on
       one crossing and the ripple at 200 uA reaches 56 to 66 mV.
     - blocker
     - T_r = 3 T_p from the same delay chain, the rule t_ctrl + t_cross + t_rec + 5 ns <= T_r at every
       corner, and C_f = 20 pF.
     - Rows ``fires_per_crossing`` (exactly 1 at 10 uA), ``ripple`` and ``rearm_margin`` (re-arm time less the comparator release, at least 5 ns) at every corner.
   * - DR3
     - The divider tap lags the rail (327 kOhm against the tap's own capacitance), so several transfers
       fire on one crossing.
     - major
     - Units 0.35 um wide and a MIM capacitor from the rail to each tap, sized to the resistive ratio.
     - Rows ``comparator_delay`` and ``comparator_recovery`` on the comparator bench, which drives the comparator through mv_divider, and ``fires_per_crossing``.
   * - DR4
     - nfets for S3 to S5 have too little gate drive at ss_cold, and the networks deliver almost nothing.
     - blocker
     - S3, S4 and S5 are pfets with the gate driven to 0, sized for 90 % settling within T_p.
     - Row ``network_charge`` on the network bench at every corner (charge per transfer against 3 C_f (V_IN - 1.5 V_OUT)), and ``rescue_idle`` at 100 uA. The regulation run at ss_cold with 200 uA is part of ``vout_mean`` and ``ripple``.
   * - DR5
     - The start latch can set before the comparators can decide, so the rail follows VIN or the
       controller is never reset.
     - major
     - `vin_ok` is asserted only once both comparators can decide, with hysteresis, and it gates the rescue
       enable and the latch set.
     - Rows ``vin_ok_threshold`` (at most 2.9 V), ``vin_ok_without_vref`` and ``startup_vref_late`` (rail at least 1.5 V when rst_n rises). The 1 ms ramp and the VREF-from-zero cases of the whole circuit at ss_cold and ff_hot are not yet run.
   * - DR6
     - Gate drive and controller energy were under-counted, so the efficiency budget was optimistic.
     - minor
     - Budget re-made at 10 pJ and 3 pJ a transfer (59.7 % against 55 %).
     - Row ``efficiency`` at tt. The network bench splits out the input charge of the level shifter and drivers (qin_drive_pc).
   * - DR7
     - The longest run and the whole CI were over their CPU budget with long fixed windows.
     - major
     - Windows bounded by counts of transfers, with .ic presets, 8 transfers of warm-up and 16 measured.
     - The README lists each bench's CPU time at tt and the wall time of the whole run.

A second reading of the plan and the specification raised two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR8
     - VREF arrives after VIN. The VIN detector sees full headroom with its input pair at 0 V, the start
       latch sets with the rail near 0 V, and rst_n then rises with the rail, so the controller leaves
       reset unpowered and in an unknown state.
     - major
     - mv_start holds `vin_ok` low until an nfet detector on VREF has tripped and a settling delay of
       about 2.5 us has passed.
     - Rows ``vin_ok_without_vref`` (block bench) and ``startup_vref_late`` (whole circuit, VREF 30 us late).
   * - DR9
     - Fast logic with high-resistance passives stretches the comparator's recovery past re-arm, so two
       transfers fire on one crossing and the ripple at 200 uA passes 50 mV. No planned run crosses fast
       transistors with high resistance.
     - major
     - The comparator's recovery was made to depend little on its bias current (clamped swings), and the
       margin is measured on every regulation run.
     - Row ``rearm_margin`` at every corner. The whole-circuit ripple run at ff, 85 C, 3.6 V with high
       resistance and low capacitance was run once outside CI (ripple 27.2 mV, re-arm margin 31.8 ns, `signoff sim` of the regulation bench at 200 uA on a scratch corner).

The first landing was then run over corners, mismatch and cases outside CI. Each finding below was
seen in a run of the landed design.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR10
     - Thresholds invert under mismatch. In 30 samples at tt of the reference path alone (rail ramped
       at 5 mV/us) the fire threshold had 28.5 mV rms at the rail and the rescue threshold 37 mV rms,
       and the 50 mV separation was negative in 5 of 28 samples. In sample 5 of the mismatch run
       `below` never rises and the rescue switch cycles at about 3.5 MHz.
     - blocker
     - The offset-setting devices of both comparators are sized from a mismatch budget (input pair
       W=12 L=2 in four fingers, mirror W=1 L=4, gain-stage clamp referred to a replica), and the
       divider has 66 units with taps for V_F = 1.650 V and V_R = 1.584 V. The budget gives 6.3 mV
       (fire), 6.6 mV (rescue) and 9.1 mV (separation) of sigma at the rail, so the fire threshold
       at 4.5 sigma is 1.650 V +- 28 mV and 5 sigma of the separation is 46 mV of its 66 mV. No trim.
       The rescue comparator has its own cell. See the thresholds note.
     - Rows ``threshold_*`` on the thresholds bench (reference path alone, rail ramped, 30 samples
       at tt) and ``vout_mean_mismatch``. The planted fault with the input pair back at its old size
       fails ``threshold_fire_sigma``.
   * - DR11
     - The controller locks up. The toggle register was clocked by `go`, and only its own toggle ended
       `go`. A missed edge (seen at ss_cold after a cold start, and 0.8 us after a 10 to 200 uA load
       step) left `go` high for good and the rescue switch held the rail near 1.60 V. The kit cells'
       SPICE has no junction areas or wiring, so their internal nodes hold too little charge for the
       step control to see.
     - blocker
     - Every kit cell of the controller is simulated with its extracted capacitance. The toggle
       register is replaced by two latches, `phase` and `done`, and a ring of 13 a2111oi_0 cells
       that runs only while `run = phase ^ done` is high and is counted by a 3-bit Johnson counter.
       `go = below & ~run & ~last` ends by itself once `phase` has moved, and a runt `go` leaves
       `phase` moved or unchanged, so no state waits for an edge and a missed edge costs at most
       one re-arm time. See the controller note.
     - The controller bench at every corner (`below` held high through the reset release, a `below`
       pulse on the re-arm edge), rows ``loadsteps_mean`` and ``loadsteps_rescue`` at every corner,
       ``startup_fires``, and the step-control rerun of two benches recorded in the step-control note.
   * - DR12
     - The no-load figure came from wrong logic. The quiescent bench ran at 50 ns steps, at which the
       register flipped without a clock, so 6.82 uA counted false transfers.
     - major
     - The quiescent bench runs under the step control of DR11 with the new controller.
     - Rows ``quiescent`` and ``quiescent_fires`` at tt.
   * - DR13
     - Efficiency had no margin: 55.01 % at 100 uA on the schematic, 54.71 % with the kit cells'
       extracted capacitance. The controller drew 11.7 uA from the rail (8.1 pJ a transfer, mostly the
       MIM loads of the delay chain) and the rescue comparator 2.0 uA.
     - major
     - The controller is rebuilt from 30 kit cells without MIM loads (2.9 pJ a transfer at tt against
       8.1 pJ), and the rescue comparator has its own cell (1.1 uA against its budget of 1.5 uA).
       The energy per transfer is split in the README.
     - Row ``efficiency`` at tt on the extracted network, against our own bar of 57 %.
   * - DR14
     - CI took about 196 CPU-minutes, with line-step runs near 400 s and the 200 uA start-up at 377 s.
     - major
     - Whole-circuit benches stop on counts of 4 warm-up and 8 measured transfers, each network firing
       four times, and the line step measures 8 transfers a side.
     - The README lists each bench's CPU time and the CPU-minutes and wall time of CI.
   * - DR15
     - With VREF rising with VIN over a 20 us ramp at ff_hot, the VREF detector tripped at 0.70 V and
       the settling delay (5.4 us) ended while VREF was still rising. The rescue threshold follows
       VREF, so the start latch set and rst_n rose with the rail at 1.18 V.
     - major
     - The settling capacitor of mv_start is 240 fF, which gives 10.6 us at ff_hot and 13.8 us at
       ss_cold, so VREF has finished its ramp before `vin_ok` rises.
     - Row ``startup_vref_ramp`` (rail at least 1.5 V when rst_n rises) at every corner.
   * - DR16
     - In whole-circuit runs the step in which the fire comparator trips can fail to converge, and
       the point that ngspice accepts after cutting the step has a controller latch in its other
       state with every input unchanged. The fire then starts 3 to 14 ns ahead of `below`, and at
       50 ns steps, and once at 20 ns, the no-load bench fired with no crossing at all.
     - major
     - The no-load bench holds its largest step at 10 ns, as every whole-circuit bench does, and
       judges truncation on node voltages (newtrunc). The post-processing opens each crossing 20 ns
       ahead of its edge, so an early fire is counted with its own crossing and a fire with no
       crossing still counts as an extra one. Settings that keep the latches through a rejected
       step at any length of step are not found yet. See the note on fires ahead of `below`.
     - Rows ``quiescent_fires`` and ``fires_per_crossing``, and the step-control check (same fire
       counts with the tolerances and the largest step halved), recorded in the step-control note.
   * - DR17
     - With the resized comparators the fire comparator released `below` 40.9 ns after a fire at
       ff_hot and 200 uA, after the controller had re-armed (35 ns). Two transfers fired on each
       crossing and the ripple reached 52.2 mV.
     - major
     - The controller re-arms at the fifth counting edge of its ring (T_r = 120 stage delays, 44 ns
       at ff_hot). The controller's energy rose to 3.41 pJ a transfer at tt.
     - Rows ``ripple`` and ``rearm_margin`` at every corner, and ``ctrl_rearm_ff`` on the
       controller bench.
   * - DR18
     - A reset of 2 to 8 stage delays during a transfer, released with `below` high, left the edges of
       the cut transfer in the ring, and the new transfer's edge joined them. The logic bench listed
       44 misses (pulses of 10 to 51 stage delays), and at transistor level (tt) a reset of 2.2 ns gave
       a 5.8 ns fire pulse against 23.2 ns. mv_start gives such a reset on a short dip of vin_ok.
     - major
     - A reset drives the B1 inputs of the six stages that drive the ring's even nodes through an
       inv_1, so the ring is at rest two stages after rst_n falls and its release moves no node.
     - Row ``logic_bench`` (directed resets of 2 to 16 stage delays and random ones), and the
       transistor-level short-reset runs in the failure note on the short reset.

The plan for the 1/3 mode was reviewed before it was built. The findings below are the plan's own review,
with the row or run that now covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR19
     - The rows of the 1/3 mode overran the CPU budget. The first row table added about 17 whole-circuit
       runs, and at ss_cold and 50 uA a 50 us start-up window holds about 190 transfers.
     - blocker
     - The 1/3 rows run at tt only in this cut, whole-circuit benches measure 4 transfers after 4 of
       warm-up, and the brown-out's fall is a make target (README, CPU time).
     - The CPU-minutes that .ci/run prints: 144.3 in the clean-clone run at 3f008a6 and 135.8 at
       853993b, after the first run with the mode took 240.4 (README, CPU time).
   * - DR20
     - An nfet_g5v0d10v5 follower cannot make `vlogic` at ss_cold, where its threshold with body effect
       is about 1.45 V.
     - major
     - mv_logic_supply is a follower of six native nfet_05v0_nvt devices whose gate an error amplifier
       sets against a replica at 7/5 of VREF, with a 40 pF reservoir, and a PMOS switch to the rail in
       the 2/3 mode that closes only once the rail is above 1.50 V.
     - Rows ``logic_supply_*`` at every corner (`vlogic` over 16 transfers of 2 pC, quiescent current,
       overshoot of the loop on a VREF step, both mode changes, switch drop).
   * - DR21
     - Shared gates short the rail in the 1/3 mode, and closing S6 before S10 pushes b2 below ground.
     - major
     - A driver for each of S1, S2, S6 and S7, the 2/3 interlocks sensing both switches of each former
       pair, and the 1/3 phase order as a chain of interlocks.
     - The network benches in both modes, which print the lowest and highest node (rows
       ``network_node_low``, ``network_node_high`` and the 1/3 network rows).
   * - DR22
     - A mode edge inside a transfer forward-biases the S3 well.
     - major
     - A strap that differs from the mode latch clears the start latch, and the latch copies the strap
       only after run has been low for about 1.2 us. Every mode-dependent part follows the latch.
     - The start bench's strap step (run stops 9 ns after the edge, the mode follows 1.2 us later), the
       network bench's mode step inside a fire phase, and rows ``mode_change_*``.
   * - DR23
     - The 1/3 power budget left out the bottom-plate and well losses and 0.8 uA of static current.
     - major
     - Every 2/3 budget line carried over and the row set at 33 %.
     - Row ``third_efficiency`` at 50 uA, 3.3 V and tt.
   * - DR24
     - A 1/3 transfer delivers most of its charge after T_p, so the 2/3 re-arm rule could fire two
       transfers on one crossing.
     - minor
     - The re-arm rule is kept as it is for this cut and shown by the fires-per-crossing row.
     - Row ``third_fires_per_crossing`` at 10 uA and tt, and ``third_ripple`` at 50 uA.

The second landing was run over corners and cases outside CI. Each finding below was seen in a run of the
landed design.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR25
     - The comparator bench had no DC operating point. At tt every gmin and source-stepping attempt
       failed and ngspice fell back to a transient operating point.
     - major
     - The bench's rail source has an explicit dc value for its supply sweeps, the transfer source is
       enabled by a source of its own in place of `time`, and the tail current comes from mv_bias.
     - The comparator bench at every corner, and ``make comparator-idle``, which sets its idle current
       beside a whole-circuit run at rest: 1.593, 1.061 and 2.624 uA on the bench against 1.597, 1.063
       and 2.637 uA in the whole circuit at tt, ss_cold and ff_hot (build/records/idle, after the CI run
       at 3f008a6). The logs of every run of that CI run were searched for the fallback. Every run found
       its operating point by gmin or source stepping except the start-up bench's slow-ramp case at
       ss_cold, which starts at its operating point with the input at 2.3 V and still falls back to a
       transient operating point. signoff/pending lists it. In the first CI run with the 1/3 mode it had
       also needed source stepping at ff_hot, which an nfet beside the logic supply's switch mended (see
       the failure note on vlogic under a low rail).
   * - DR26
     - vin_ok rose about 13.9 us after VIN had reached its final value at ss_cold, and the rail entered
       its window at 40.3 us of 50.
     - major
     - A short settling ramp for vin_ok and an RC start delay that gates only the start latch, so the
       rescue switch charges the rail while VREF settles.
     - Rows ``vin_ok_lag`` (at most 2 us) and ``startup_fast`` (at most 35 us), with
       ``vin_ok_threshold``, ``vin_ok_without_vref`` and ``startup_vref_ramp``. See the failure note on
       vin_ok.
   * - DR27
     - The MIM extraction item was a fault of the tool and kit, with no check of our own beside it.
     - minor
     - The pending item's reason starts with `tool:`, and ``make network-nomim`` runs the network bench
       on the extracted netlist without the duplicate coupling.
     - ``make network-nomim``, with its figures in the layout note.
   * - DR28
     - Our own row ctrl_energy had been raised from 3.2 to 3.5 pJ.
     - major
     - The row is back at 3.2 pJ. A 2-bit lap count with a latch brought the controller to 3.30 pJ,
       and four recorded attempts did not reach 3.2 pJ with the 13-stage ring.
     - Row ``ctrl_energy``, pending with its attempts in the failure note on ctrl_energy.
   * - DR29
     - A brown-out from 3.3 to 2.0 V for 50 us at 100 uA took the rail to 0.29 V, and no row covered the
       restart.
     - major
     - No change to the design. The case became rows of our own.
     - Rows ``brownout_peak``, ``brownout_fires`` and ``brownout_recovery`` at tt and ss_cold (the
       return from the hold), and ``make brownout-full`` (the whole case: lowest rail 0.353 and
       0.423 V, back in the window 0.34 and 7.13 us after the input's return, README).
   * - DR30
     - The rescue rows and the port note of vout named neither their bias nor their load.
     - minor
     - The rows name the fixed 0.5 uA reference, and the note a current load with no added capacitance.
     - None, documents only.
