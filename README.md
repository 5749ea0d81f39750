# Maevolt

Maevolt is a clockless step-down switched-capacitor converter in SKY130, drawn at transistor level. From a 3.0 to 3.6 V cell it holds a 1.65 V always-on rail for a microcontroller at 0 to 200 uA in its 2/3 mode, and a 0.90 V rail in its 1/3 mode. The strap `third` selects the mode: tied to VSS the 2/3 mode, tied to VIN the 1/3 mode. The 1/3 mode is a first cut, shown at the typical corner.

Two identical flying-capacitor networks rest between the rail and ground, in series in the 2/3 mode and each across the rail in the 1/3 mode. A continuous-time comparator watches the rail. While the rail is below its fire threshold (1.650 V, or 0.900 V in the 1/3 mode) the controller fires the networks in turn, each for one transfer pulse T_p, and disarms itself for the re-arm time T_r after every fire. There is no oscillator: at light load each crossing of the threshold fires exactly one transfer, and at heavy load the transfers run back to back at one per T_r. A second comparator at the rescue threshold (1.584 V, or 0.855 V) turns on a PMOS rescue switch from the input, limited to about 1 mA, which catches overload and brings the rail up from cold. The controller is held in reset until the rail first crosses the rescue threshold. Both thresholds of both modes are set from one mismatch budget, kept in the note on thresholds under mismatch in doc/, since the comparators have no trim.

In the 2/3 mode the comparators see the divided rail against VREF. In the 1/3 mode they see the rail itself against fractions of VREF from a string of 8.3 MOhm, and the controller, the fire comparator's output stage and the level shifters run from `vlogic`, which mv_logic_supply makes from VIN at 1.68 V. A mode latch copies the strap only while the converter is stopped, and a strap that differs from the latch stops the converter first.

## Block diagram

```
 VIN ─┬────────────┬───────────────┬────────────────┬───────────────┬─────────────┐
      │            │               │                │               │             │
   mv_bias ──ib──► mv_comparator   mv_rescue_       mv_network A/B  mv_rescue     mv_logic_supply
      │ bias_ok    (fire)          comparator       ▲ fire_a/_b     ▲ rescue_on_n   │ vlogic
      ▼              │ below         │ low_hv        │ run, mode     │               │
   mv_start ◄────────┼───────────────┘               │               │               │
      │ vin_ok, run, rescue_on_n, rst_n, mode        │               │               │
      ▼              ▼                               │               │               │
   mv_ctrl (on vlogic) ───────── fire_a, fire_b ─────┘               │               │
                                                                     │               │
 third ──► mv_start (mode latch) ──► mode ──► networks, mv_threshold_select, mv_logic_supply
 VREF 1.20 V ──► mv_threshold_select ──► comparators (references), mv_start │
 VOUT ──► mv_divider ──► taps ──► mv_threshold_select ──► comparators (sense)│
 VOUT ◄── networks, rescue switch, mv_outcap (2 nF), the load ◄─────────────┘
 vlogic = VOUT in the 2/3 mode, 1.68 V from VIN in the 1/3 mode
```

## Results

The table is the one that `signoff run signoff/maevolt.toml` wrote (build/signoff/maevolt/spec/table.md) in the clean-clone CI run of 2026-12-24 at commit 4c558cd described below, with a column added by scripts/readme_results.py that names the netlist each row was simulated on. That run ended in SIGNOFF PASS. signoff says "on the schematic" whenever any block of a run comes from its schematic. In every whole-circuit row both flying-capacitor networks are the drawn and extracted mv_network (capacitance only) and the controller's kit cells are the kit's extracted layouts, while the comparators, divider, bias, start-up, rescue switch and output capacitor are schematics. The model rows compare the model, with its parameters from block runs at the corner, against one whole-circuit run. The only row missed is the stretch row on the model's efficiency at 3.0 V, which gates nothing. doc/datasheet.md is written from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Rail mean at 100 uA, whole circuit, typical | at least 1.58, at most 1.75 | 1.657 | V | tt iload=100u | 1.657 | 1.657 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail mean at 100 uA, whole circuit, every corner | at least 1.58, at most 1.75 | 1.6523 | V | ss_cold iload=100u | 1.6523 | 1.6626 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail mean at 10 and 200 uA | at least 1.58, at most 1.75 | 1.6518 | V | ss_cold iload=200u | 1.6518 | 1.6674 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail mean at 10 and 200 uA over the mismatch run | at least 1.58, at most 1.75 | 1.6407 | V | tt iload=200u sample 8 | 1.6407 | 1.6688 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail ripple peak to peak at 200 uA | at most 50 | 34.628 | mV | tt iload=200u | 18.224 | 34.628 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Efficiency at 100 uA and 3.3 V over whole transfers | at least 55 | 58.805 | % | tt iload=100u | 58.805 | 58.805 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Input current at no load and 3.3 V | at most 10 | 4.9514 | uA | tt | 4.9514 | 4.9514 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Lowest rail in a 10 to 200 uA load step with 20 ns edges | at least 1.52 | 1.6413 | V | ss_cold | 1.6413 | 1.6433 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Time from the load step until the rail is back above 1.58 V | at most 2 | 0 | us | tt | 0 | 0 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Shift of the rail mean for a 3.6 to 3.0 V input fall in 1 us | at most 40 | 9.1533 | mV | ss_cold iload=10u | 2.1138 | 9.1533 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Time from the start of a 20 us input ramp until the rail stays within 1.58 to 1.75 V | at most 50 | 40.307 | us | ss_cold iload=200u | 19.199 | 40.307 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Time after the end of the input ramp until the bias current is within 10 % of its settled value | at most 5 | 0 | us | tt tramp=20u | 0 | 0 | met on the schematic | schematic |
| Model against transistors, rail mean at 100 uA | at most 10 | 0.90746 | mV | ss_cold | 0.45878 | 0.90746 | met on the schematic | model, from block runs at the corner, against one whole-circuit run as above |
| Model efficiency at 100 uA and 3.0 V | at least 65 | 55.263 | % | ff_hot | 55.263 | 64.534 | missed on the schematic (stretch) | model, from block runs at the corner, against one whole-circuit run as above |
| Controller bench failures against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met | controller's synthesised netlist in Icarus |
| Unknown controller outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | controller's synthesised netlist in Icarus |
| Worst slack of the routed controller at the slow corner, 5 % derate | at least 0 | 0.8877 | ns | tt | 0.8877 | 0.8877 | met | controller placed and routed by OpenROAD |
| Worst slack of the routed controller at the fast corner, 5 % derate | at least 0 | 0.2231 | ns | tt | 0.2231 | 0.2231 | met | controller placed and routed by OpenROAD |
| Routing and DRC violations of the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met | controller placed and routed by OpenROAD |
| Transfers fired per crossing of the fire threshold at 10 uA | at least 1, at most 1 | 1 |  | tt iload=10u | 1 | 1 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Transfers fired per crossing of the fire threshold at no load | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Efficiency at 100 uA and 3.3 V, 2 points clear of the specification's 55 % | at least 57 | 58.805 | % | tt iload=100u | 58.805 | 58.805 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rescue switch turn-ons over the measured transfers at 100 uA | at most 0 | 0 |  | tt iload=100u | 0 | 0 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail mean over three load steps between 10 and 200 uA, from the first transfer after the first step | at least 1.58, at most 1.75 | 1.6556 | V | ss_cold | 1.6556 | 1.6646 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rescue switch turn-ons from the first of three load steps between 10 and 200 uA on | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Highest rail in a cold start from a 20 us ramp | at most 1.75 | 1.6822 | V | ff_hot iload=10u | 1.6524 | 1.6822 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Network transfers after the rail has settled in a cold start | at least 1 | 9 |  | tt iload=10u | 9 | 14 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Re-arm time less the fire comparator's release, worst fire at 10 uA | at least 5 | 25.237 | ns | ff_hot iload=10u | 25.237 | 61.956 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail when rst_n rises, VREF arriving 30 us after the start of the input ramp | at least 1.5 | 1.6059 | V | ss_cold iload=10u vref_rise=2u vref_start=30u | 1.6059 | 1.6222 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Bias sink current when bias_ok rises, as a share of its settled value | at least 1 | 1.2981 | % | ff_hot tramp=1m | 1.2981 | 99.887 | met on the schematic | schematic |
| Rail when rst_n rises, VREF rising with VIN over a 20 us ramp | at least 1.5 | 1.5511 | V | ff_hot iload=10u | 1.5511 | 1.6136 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Highest rail in a start on a 1 ms input ramp from its operating point at 2.3 V, VREF present | at most 1.75 | 1.6302 | V | ss_cold iload=10u tmark=1u tramp=1m vfrom=2.3 vref0=1.2 | 1.614 | 1.6302 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail when rst_n rises in a start on a 1 ms input ramp from its operating point at 2.3 V, VREF present | at least 1.5 | 1.6036 | V | ss_cold iload=10u tmark=1u tramp=1m vfrom=2.3 vref0=1.2 | 1.6036 | 1.6138 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Network transfers after the rail has settled in a start on a 1 ms input ramp from 2.3 V | at least 1 | 9 |  | tt iload=10u tmark=1u tramp=1m vfrom=2.3 vref0=1.2 | 9 | 9 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Lowest flying-capacitor node of one network | at least -0.3 | -0.2962 | V | ff_hot | -0.2962 | -0.27697 | met | network drawn and extracted |
| Highest flying-capacitor node of one network, above VIN | at most 0.3 | 0.14529 | V | ss_cold | 0.13217 | 0.14529 | met | network drawn and extracted |
| Charge per transfer against 3 C_f (V_IN - 1.5 V_OUT) at the corner's C_f | at least 90 | 95.091 | % | ss_cold | 95.091 | 100.93 | met | network drawn and extracted |
| Fire comparator delay through the divider, rail falling at 0.1 mV/ns | at most 100 | 63.54 | ns | tt | 59.02 | 63.54 | met on the schematic | schematic |
| Fire comparator recovery after a 25 mV rail step | at most 50 | 38.97 | ns | ff_hot | 30.69 | 38.97 | met on the schematic | schematic |
| Rescue switch current with the rail at 0 V | at least 0.5, at most 2 | 0.9409 | mA | ss_cold | 0.9409 | 1.1073 | met on the schematic | schematic |
| Rescue switch current with the rail at 1.6 V | at least 0.5, at most 2 | 0.87464 | mA | ss_cold | 0.87464 | 1.0444 | met on the schematic | schematic |
| Input at which vin_ok rises on a slow ramp | at most 2.9 | 2.69 | V | ss_cold | 2.4982 | 2.69 | met on the schematic | schematic |
| Highest vin_ok while VREF has not yet arrived | at most 0.3 | 0.058144 | V | ss_cold | 0.026836 | 0.058144 | met on the schematic | schematic |
| Controller alone, first fire after the reset release with below held high | at most 5 | 2.0928 | ns | ss_cold | 0.83122 | 2.0928 | met | controller's kit cells extracted |
| Controller alone, fires on the network that fired last, or not on A first after a reset | at most 0 | 0 |  | tt | 0 | 0 | met | controller's kit cells extracted |
| Controller alone, pulses of below that fire nothing within one re-arm time | at most 0 | 0 |  | tt | 0 | 0 | met | controller's kit cells extracted |
| Controller alone, trials of the re-arm edge sweep with a missing, extra or misplaced fire | at most 0 | 0 |  | tt | 0 | 0 | met | controller's kit cells extracted |
| Controller alone, the sweep fires at the re-arm edge in some trials and not in others | at least 1 | 1 |  | tt | 1 | 1 | met | controller's kit cells extracted |
| Controller alone, fires for a lone pulse of below | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met | controller's kit cells extracted |
| Controller alone, fires after a reset in mid-pulse and before the next pulse of below | at most 0 | 0 |  | tt | 0 | 0 | met | controller's kit cells extracted |
| Controller alone, end of the fire pulse after rst_n falls in mid-pulse | at most 3 | 1.0607 | ns | ss_cold | 0.53936 | 1.0607 | met | controller's kit cells extracted |
| Controller alone, transfer pulse T_p | at least 14, at most 60 | 14.923 | ns | ff_hot | 14.923 | 42.144 | met | controller's kit cells extracted |
| Controller alone, shortest fire pulse against T_p | at least 95 | 99.117 | % | ff_hot | 99.117 | 99.597 | met | controller's kit cells extracted |
| Controller alone, longest fire pulse against T_p | at most 110 | 108.32 | % | ss_cold | 103.98 | 108.32 | met | controller's kit cells extracted |
| Controller alone, largest change of the back-to-back re-arm time with below held | at most 5 | 1.7467 | % | ss_cold | 1.2438 | 1.7467 | met | controller's kit cells extracted |
| Controller alone, re-arm time T_r from rest, typical | at least 34 | 68.091 | ns | tt | 68.091 | 68.091 | met | controller's kit cells extracted |
| Controller alone, re-arm time T_r from rest, ss_cold | at least 82 | 124.62 | ns | ss_cold | 124.62 | 124.62 | met | controller's kit cells extracted |
| Controller alone, re-arm time T_r from rest, ff_hot | at least 23 | 43.814 | ns | ff_hot | 43.814 | 43.814 | met | controller's kit cells extracted |
| Controller alone, energy a transfer from the rail, typical | at most 3.5 | 3.4099 | pJ | tt | 3.4099 | 3.4099 | met | controller's kit cells extracted |
| Fire threshold at the rail, mean of the mismatch run | at least 1.646, at most 1.654 | 1.651 | V | tt, mean of 30 samples | 1.651 | 1.651 | met on the schematic | schematic |
| Fire threshold at the rail, sigma of the mismatch run | at most 0.0145 | 0.0066841 | V | tt, sigma of 30 samples | 0.0066841 | 0.0066841 | met on the schematic | schematic |
| Fire threshold at the rail, every sample of the mismatch run | at least 1.61, at most 1.69 | 1.6361 | V | tt sample 5 | 1.6361 | 1.6632 | met on the schematic | schematic |
| Rescue threshold at the rail, every sample of the mismatch run | at least 1.55, at most 1.62 | 1.5995 | V | tt sample 28 | 1.5784 | 1.5995 | met on the schematic | schematic |
| Fire less rescue threshold, sigma of the mismatch run | at most 13 | 7.9139 | mV | tt, sigma of 30 samples | 7.9139 | 7.9139 | met on the schematic | schematic |
| Fire less rescue threshold, every sample of the mismatch run | at least 30 | 36.7 | mV | tt sample 5 | 36.7 | 77.587 | met on the schematic | schematic |
| Fire threshold at the rail without mismatch | at least 1.64, at most 1.66 | 1.6526 | V | ff_hot | 1.6503 | 1.6526 | met on the schematic | schematic |
| Fire less rescue threshold without mismatch | at least 50, at most 80 | 66.098 | mV | ff_hot | 65.8 | 66.098 | met on the schematic | schematic |

signoff's faults check ran the three planted faults of this configuration on patched copies, and each failed its row: a smaller input pair in the fire comparator (threshold_fire_sigma), a slip in the digits of the rescue switch's output mirror (rescue_limit) and a lost reset on the controller's `done` latch (logic_reset).

The controller's logic bench and reset test run on its synthesised netlist in Icarus, timed by an SDF from the tt Liberty (doc/logic.md). The stock OpenROAD flow places and routes the same netlist on sky130hd and times it at the slow and fast Liberty corners with a 5 % derate (doc/flow.md, picture in doc/mv_ctrl_layout.png). Its constraints leave some self-timed paths untimed, and the flow note lists them.

The drawn network has a configuration of its own. `signoff run signoff/mv_network.toml` ended in SIGNOFF PASS in the same CI run: zero DRC errors with the kit's KLayout deck and Magic, an LVS match, a capacitance-only extraction, its own row on the charge per transfer at 95.1 to 100.9 % of the ideal over tt, ss_cold and ff_hot (limit 90 %) on the extracted netlist, and its planted fault caught by LVS. The layout, its matching and its extracted capacitances are in the layout note (doc/layout.md), and a picture is in doc/mv_network_layout.png.

### Checks outside CI

- Step control: `make stepcheck` reran the regulation bench (100 uA) and the load-step bench at tt of this commit with every tolerance and the largest step halved, and ended in STEPCHECK FAIL. Every fire count was equal and every figure agreed within 1 mV and 0.2 % except the load-step bench's rail mean over the steps, which moved by 2.4 mV. At the first step to 200 uA the rail's peak after a transfer was 0.25 mV lower in the default run, so the fire comparator released only after the re-arm and the default run made a back-to-back transfer that the halved run did not. The two runs then followed different valid sequences (see the step-control note). signoff/pending lists the miss. The no-load bench at its 10 ns step gave the same fires and an input current within 0.03 % with its step control halved (run q_half). The controller's latches can still flip in the step across the fire comparator's trip when that step fails to converge at longer steps (DR16 in the design review).
- Crossings: `make crossings` ran every block bench at six crossings of the specification's ranges (doc/crossings.md). Every row held except the network's lowest node at ss, -40 C, 3.6 V with high R and C (-0.333 V against our own -0.3 V), which signoff/pending lists.

### Energy a transfer

The split below is made by scripts/energy_split.py from the same CI run, at 100 uA and tt, where a transfer lasts 0.466 us. The load's share is the efficiency (58.80 %). The ratio's share is the charge-sharing loss of an ideal 2/3 network at this rail, 3.3 V × 2/3 × Q less 1.65 V × Q. The drives come from the network bench on the extracted network, and read about 5 pJ high, because Magic's sky130A rules count the MIM capacitors' metal4 coupling on top of the MIM devices (see the layout note), which is why the rest comes out slightly negative. The controller's share is what the controller bench meters from the rail (3.41 pJ, 2.91 pJ before the re-arm time was lengthened by one lap).

| Part | pJ a transfer | Share (%) |
|---|---|---|
| delivered to the load | 77.3 | 58.8 |
| charge sharing of the 2/3 ratio | 25.3 | 19.3 |
| drives of the network (level shifter, phase order, drivers) | 18.7 | 14.2 |
| controller, from the rail | 3.4 | 2.6 |
| no-load input current over one transfer interval | 7.6 | 5.8 |
| rest (switch conduction, rescue path, and what the no-load current counts twice) | -0.9 | -0.7 |
| from the input in all | 131.4 | 100.0 |

### CPU time

Each simulation run is one ngspice thread. The seconds below are the wall time of each run in the same CI run (scripts/run_times.py on build/signoff/maevolt and build/signoff/mv_network), with no more runs than the 8 cores, so they bound each run's CPU time from above. Whole-circuit benches stop on counts of transfers (4 to settle and 8 measured, each network firing four times; 8 a side of the line step; 8 after the reset release in a start-up).

| Bench | Runs | Longest (s) | Minutes in all |
|---|---|---|---|
| regulation | 9 | 206 (ss_cold, 10 uA) | 22.6 |
| regulation, mismatch samples | 20 | 166 (tt, 10 uA, sample 4) | 40.6 |
| linestep | 6 | 404 (ss_cold, 10 uA) | 36.5 |
| model, 12 runs a corner | 36 | 149 (controller, ss_cold) | 20.6 |
| startup | 12 | 123 (ss_cold, 10 uA, 1 ms ramp) | 18.4 |
| loadstep | 3 | 474 (ss_cold) | 16.5 |
| ctrl | 3 | 145 (tt) | 7.0 |
| quiescent | 1 | 372 (tt) | 6.2 |
| thresholds, with mismatch samples and the planted fault | 63 | 6 | 4.8 |
| comparator | 3 | 80 (ss_cold) | 3.6 |
| start, bias, rescue, with the planted rescue fault | 15 | 31 (start, ff_hot) | 2.1 |
| network, in both configurations | 6 | 23 (ff_hot) | 1.8 |

The 177 runs took 180.8 minutes in all. The commands outside ngspice took 3 s each for the logic bench and the reset test and 71 s for the flow (76.1 CPU s as flow/run.sh prints, on at most 2 threads). The whole `.ci/run` in a fresh clone (`git clone`, then `HOME=$(mktemp -d) bash .ci/run`) took 1517 s of wall time on 8 cores and 178.4 CPU-minutes, as the script prints, against a budget of 180. A last clean-clone run at a15e773, after changes that leave every figure the same, gave the same table and SIGNOFF PASS on both configurations in 1473 s of wall time and 176.5 CPU-minutes.

That is close to the budget, and the cause is the machine rather than the benches. The clean-clone run at 3dbd222, before the ring clear of the controller, the no-load bench's shorter step and the Icarus and flow commands, took 114.0 CPU-minutes, and the one at f1a21c7, which differs from this one only in the no-load bench's step, took 139.5. The load-step run at ss_cold took 296, 341 and 474 s in those three runs, and 310 CPU s when it was run alone on this machine after the last one. Runs that share the 8 cores slow each other down, by an amount that changed from one CI run to the next. Run alone, the longest runs stay under 6 minutes of CPU (the load step at ss_cold 310 s, the no-load bench 257 s). On 2 cores the whole run needs about 90 minutes at this run's CPU time.

## Model

maevolt/model.py gives the rail's mean and ripple, the transfer rate and the efficiency from the charge balance of the 2/3 networks, the comparator's undershoot, the controller's T_p and T_r and the rescue path (doc/model.md). The model bench takes every parameter from block runs at the corner and holds the model against one whole-circuit run at 100 uA. In `make model-records` on 2026-12-24 the mean agreed within 0.44 to 1.26 mV at tt, ss_cold, ff_hot and at tt with -40 and 85 C (limit 10 mV). The stretch row on efficiency at 3.0 V (65 %) is missed, at 55.3 to 64.5 %. The comparator's noise from .noise is an estimate, 94 to 127 uV rms at the rail.

## Blocks

| Cell | Supply | Content |
|---|---|---|
| mv_network | VIN, vlogic, VOUT | level shifter, phase order of both modes as chains of interlocks, a driver for each switch, S1 to S10 with S5N and S6P, the S3 well switch, two 20 pF flying capacitors; drawn in Magic by layout/mv_network.tcl and simulated extracted |
| mv_rescue | VIN | current-limited PMOS mirror output, about 1 mA |
| mv_comparator | VIN, vlogic | fire comparator, PMOS input, with a copy of its output on vlogic, about 1.7 uA |
| mv_rescue_comparator | VIN | rescue comparator, PMOS input, output on VIN only, within 1.5 uA |
| mv_divider | VOUT | 66 res_high_po units, taps at 48/66 and 50/66, MIM-compensated |
| mv_threshold_select | VIN | the comparators' inputs by mode: taps against VREF, or the rail against 60/80 and 57/80 of VREF from an 8.3 MOhm string that draws 0.14 uA only in the 1/3 mode |
| mv_bias | VIN | beta multiplier with res_high_po and start-up |
| mv_start | VIN, vlogic | VIN and VREF detectors, settling and RC start delays, mode latch, start latch, rescue enable, rst_n down-shifter |
| mv_logic_supply | VIN, VOUT | vlogic from VIN through six native nfets whose gate is regulated against VREF, a 40 pF reservoir, and a switch to the rail in the 2/3 mode, 0.17 uA in the 1/3 mode |
| mv_outcap | none | 2 nF of cap_mim_m3_1 |
| mv_ctrl | vlogic | two self-timed latches, a gated ring and a 2-bit lap count with a latch, SystemVerilog synthesised to sky130_fd_sc_hd cells |

The top level `maevolt` (cells/maevolt.spice) has these ports. Every bench feeds VREF through 10 kOhm.

| Port | Use |
|---|---|
| vin | input, 3.0 to 3.6 V |
| vss | ground |
| vout | the rail, 1.65 V in the 2/3 mode, 0.90 V in the 1/3 mode |
| vref | reference, 1.20 V, at most 0.2 uA of DC load in either mode |
| third | mode strap, tied to VSS for the 2/3 mode or to VIN for the 1/3 mode |

## Running

The project needs the sign-off command `signoff`, ngspice 45, Yosys, Icarus Verilog, OpenSTA, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and Python 3 with NumPy, Matplotlib and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make run` | synthesises the controller and runs the regulation bench at the typical corner, printing its figures |
| `make sim BENCH=loadstep CORNER=ss_cold` | one bench at one corner |
| `make smoke` | a short Icarus run of the controller's RTL on delay models of its kit cells |
| `make model-records` | runs the model bench at the three corners and at tt with -40 and 85 C, and tabulates the model from 1 to 300 uA and 3.0 to 3.6 V (recorded in doc/model_records.md) |
| `python3 scripts/datasheet.py --run DIR --name RUN` | writes doc/datasheet.md and its plots from the signoff output folder DIR of one run |
| `make logic` | the controller's self-checking Icarus bench and its reset test, on the synthesised netlist with SDF delays from the tt Liberty |
| `make layout` | draws the flying-capacitor network in Magic from layout/mv_network.tcl into build/layout/mv_network.gds |
| `make layout-png` | redraws doc/mv_network_layout.png from that layout |
| `make flow` | places and routes the controller with the stock OpenROAD flow and times it at the slow and fast Liberty corners (doc/flow.md) |
| `make flow-png` | redraws doc/mv_ctrl_layout.png from that layout |
| `make crossings` | runs each block's bench at six crossings of the specification's ranges, recorded in doc/crossings.md |
| `make stepcheck` | reruns the regulation bench (100 uA) and the load-step bench at tt with halved step control and compares their figures |
| `make comparator-idle` | the comparator bench and the whole circuit at rest at tt, ss_cold and ff_hot, for the comparator's idle current in both |
| `make network-nomim` | the network bench on the extracted network less the metal4 coupling that Magic's rules add over each MIM unit |
| `make brownout-full` | the whole brown-out from 3.3 V at tt and ss_cold, including the fall that the CI bench leaves out |
| `make test` | the tests as CI runs them: pytest, then `signoff run` on each configuration in signoff/, then the open items |

`.ci/run` installs what the tests use and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file; mv_divider.spice is typed out by scripts/gen_divider.py |
| rtl/ | the controller in SystemVerilog |
| layout/ | the Magic Tcl script that draws one flying-capacitor network from the kit's device generators |
| scripts/ | the Yosys script and the converter that writes build/ctrl/mv_ctrl.spice, the Icarus benches' driver and its STA script, the divider generator, the layout pictures, the crossings, step-control and model-record runs, the datasheet writer, and the run-time table |
| flow/ | the OpenROAD flow of the controller: its configuration, constraints, hooks and timing script |
| benches/ | ngspice decks, one a bench; ctrl.sp runs the controller alone |
| maevolt/ | the measurements that .meas cannot make (edge counts, settling), used as post-processing |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | the datasheet, the design review table, notes on the controller, its logic bench and flow, the model and its records, the thresholds, the layout, the step-control check and the crossings, a note for each design failure met, and the plots and layout pictures |
| tests/ | tests of the measurement code and scripts, with their inputs in tests/cases/, the planted faults in tests/faults/, the controller's Icarus smoke run in tests/smoke/ and its logic bench, reference model and reset test in tests/logic/ |
