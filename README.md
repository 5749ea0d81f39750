# Maevolt

Maevolt is a clockless 2/3 step-down switched-capacitor converter in SKY130, drawn at transistor level. It holds a 1.65 V always-on rail for a microcontroller at 0 to 200 uA from a 3.0 to 3.6 V cell.

Two identical flying-capacitor networks rest in their series phase between the rail and ground. A continuous-time comparator watches the divided rail. While the rail is below 1.650 V the controller fires the networks in turn, each for one transfer pulse T_p, and disarms itself for the re-arm time T_r after every fire. There is no oscillator: at light load each crossing of the threshold fires exactly one transfer, and at heavy load the transfers run back to back at one per T_r. A second comparator at 1.584 V turns on a PMOS rescue switch from the input, limited to about 1 mA, which catches overload and brings the rail up from cold. The controller is held in reset until the rail first crosses 1.584 V. Both thresholds are set from a mismatch budget, kept in the note on thresholds under mismatch in doc/, since the comparators have no trim.

## Block diagram

```
 VIN ─┬────────────┬──────────────┬─────────────────┬──────────────┐
      │            │              │                 │              │
   mv_bias ──ib──► mv_comparator  mv_rescue_       mv_network A/B  mv_rescue
      │ bias_ok    (fire)         comparator        ▲ fire_a/_b    ▲ rescue_on_n
      ▼              │ below        │ low_hv          │ run          │
   mv_start ◄────────┼──────────────┘                 │              │
      │ vin_ok, run, rescue_on_n, rst_n               │              │
      ▼              ▼                                │              │
   mv_ctrl (on VOUT) ─────────── fire_a, fire_b ──────┘              │
                                                                     │
 VREF 1.20 V ──► both comparators (-) and mv_start                   │
 VOUT ──► mv_divider ──► tap_fire, tap_rescue ──► comparators (+)     │
 VOUT ◄── networks, rescue switch, mv_outcap (2 nF), the load ◄───────┘
```

## Results

Every figure below is from the schematic, which is transistor-level SPICE with estimated wire loads. Nothing is drawn or extracted yet, and no figure comes from the model, which does not exist yet. The table is the one that `signoff run signoff/maevolt.toml` wrote (build/signoff/maevolt/spec/table.md) in the clean-clone CI run of 2026-12-24 described below. Rows marked missed or not measured are listed with their reasons in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rail mean at 100 uA, whole circuit, typical | at least 1.58, at most 1.75 | 1.6573 | V | tt iload=100u | 1.6573 | 1.6573 | met on the schematic |
| Rail mean at 100 uA, whole circuit, every corner | at least 1.58, at most 1.75 | 1.6516 | V | ss_cold iload=100u | 1.6516 | 1.6635 | met on the schematic |
| Rail mean at 10 and 200 uA | at least 1.58, at most 1.75 | 1.6495 | V | ss_cold iload=200u | 1.6495 | 1.6658 | met on the schematic |
| Rail mean at 10 and 200 uA over the mismatch run | at least 1.58, at most 1.75 |  | V |  |  |  | not measured |
| Rail ripple peak to peak at 200 uA | at most 50 | 27.183 | mV | ff_hot iload=200u | 10.707 | 27.183 | met on the schematic |
| Efficiency at 100 uA and 3.3 V over whole transfers | at least 55 | 55.011 | % | tt iload=100u | 55.011 | 55.011 | met on the schematic |
| Input current at no load and 3.3 V | at most 10 | 6.8193 | uA | tt | 6.8193 | 6.8193 | met on the schematic |
| Lowest rail in a 10 to 200 uA load step with 20 ns edges | at least 1.52 | 1.6158 | V | ss_cold | 1.6158 | 1.6462 | met on the schematic |
| Time from the load step until the rail is back above 1.58 V | at most 2 | 0 | us | tt | 0 | 0 | met on the schematic |
| Shift of the rail mean for a 3.6 to 3.0 V input fall in 1 us | at most 40 | 9.6626 | mV | tt iload=10u | 8.1306 | 9.6626 | met on the schematic |
| Time from the start of a 20 us input ramp until the rail stays within 1.58 to 1.75 V | at most 50 | 29.548 | us | ss_cold iload=200u | 19.027 | 29.548 | met on the schematic |
| Time after the end of the input ramp until the bias current is within 10 % of its settled value | at most 5 | 0 | us | tt tramp=20u | 0 | 0 | met on the schematic |
| Model against transistors, rail mean at 100 uA | at most 10 |  | mV |  |  |  | not measured |
| Model efficiency at 100 uA and 3.0 V | at least 65 |  | % |  |  |  | not measured (stretch) |
| Controller bench failures against its reference model | at most 0 |  |  |  |  |  | not measured |
| Unknown controller outputs after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst slack of the routed controller at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst slack of the routed controller at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed controller | at most 0 |  |  |  |  |  | not measured |
| Transfers fired per crossing of the fire threshold at 10 uA | at least 1, at most 1 | 1 |  | tt iload=10u | 1 | 1 | met on the schematic |
| Transfers fired per crossing of the fire threshold at no load | at least 1, at most 1 | 3 |  | tt | 3 | 3 | missed on the schematic |
| Rescue switch turn-ons over the measured transfers at 100 uA | at most 0 | 0 |  | tt iload=100u | 0 | 0 | met on the schematic |
| Highest rail in a cold start from a 20 us ramp | at most 1.75 | 1.681 | V | ff_hot iload=10u | 1.6106 | 1.681 | met on the schematic |
| Network transfers after the rail has settled in a cold start | at least 1 | 0 |  | ss_cold iload=10u | 0 | 70 | missed on the schematic |
| Re-arm time less the fire comparator's release, worst fire at 10 uA | at least 5 | 33.348 | ns | ff_hot iload=10u | 33.348 | 66.857 | met on the schematic |
| Rail when rst_n rises, VREF arriving 30 us after the start of the input ramp | at least 1.5 | 1.6089 | V | ss_cold iload=10u vref_rise=2u vref_start=30u | 1.6089 | 1.6219 | met on the schematic |
| Lowest flying-capacitor node of one network | at least -0.3 | -0.23626 | V | tt | -0.23626 | -0.22528 | met on the schematic |
| Highest flying-capacitor node of one network, above VIN | at most 0.3 | 0.13021 | V | ss_cold | 0.12679 | 0.13021 | met on the schematic |
| Charge per transfer against 3 C_f (V_IN - 1.5 V_OUT) at the corner's C_f | at least 90 | 93.71 | % | ss_cold | 93.71 | 96.908 | met on the schematic |
| Fire comparator delay through the divider, rail falling at 0.1 mV/ns | at most 100 | 57.14 | ns | ss_cold | 20.05 | 57.14 | met on the schematic |
| Fire comparator recovery after a 25 mV rail step | at most 50 | 15.08 | ns | ff_hot | 14.89 | 15.08 | met on the schematic |
| Rescue switch current with the rail at 0 V | at least 0.5, at most 2 | 0.9409 | mA | ss_cold | 0.9409 | 1.1073 | met on the schematic |
| Rescue switch current with the rail at 1.6 V | at least 0.5, at most 2 | 0.87464 | mA | ss_cold | 0.87464 | 1.0444 | met on the schematic |
| Input at which vin_ok rises on a slow ramp | at most 2.9 | 2.7692 | V | ss_cold | 2.5638 | 2.7692 | met on the schematic |
| Highest vin_ok while VREF has not yet arrived | at most 0.3 | 0.058132 | V | ss_cold | 0.027254 | 0.058132 | met on the schematic |

Note that the start-up time at ss_cold is met by the rescue switch alone. In that run the controller never fires after the reset release, which the row startup_fires catches and signoff/pending explains. The efficiency at 100 uA meets its limit by 0.01 %.

Figures of the same run that no row holds, at tt:

| Figure | 10 uA | 100 uA | 200 uA |
|---|---|---|---|
| Rail mean (V) | 1.660 | 1.657 | 1.654 |
| Ripple, peak to peak (mV) | 23.1 | 20.7 | 18.6 |
| Efficiency over whole transfers (%) | 32.7 | 55.0 | 57.1 |
| Mean time a transfer (us) | 3.82 | 0.418 | 0.211 |
| Fires per crossing, worst | 1 | 1 | 1 |
| Rescue activations | 0 | 0 | 0 |
| Re-arm margin, worst fire (ns) | 45.2 | 38.2 | 31.7 |

### CPU time

Each whole-circuit run is one ngspice thread. The seconds below are the wall time of each typical-corner run in the same clean-clone run on this 8-core machine, with eight runs sharing the cores, so they bound the CPU time from above. Transfers are counted from the saved fire edges. The regulation runs at tt stay within the budget of 180 s of one thread. The line-step and heavy-load start-up runs do not, which stands in signoff/pending.

| Bench | Condition | Seconds | Transfers | Seconds a transfer |
|---|---|---|---|---|
| bias | tramp_1m | 2 | - | - |
| bias | tramp_20u | 2 | - | - |
| comparator | - | 28 | - | - |
| linestep | iload_10u | 417 | 62 | 6.7 |
| linestep | iload_200u | 399 | 68 | 5.9 |
| loadstep | - | 117 | - | - |
| network | - | 8 | - | - |
| quiescent | - | 154 | 22 | 7.0 |
| regulation | iload_100u | 155 | 25 | 6.2 |
| regulation | iload_10u | 178 | 25 | 7.1 |
| regulation | iload_200u | 146 | 25 | 5.9 |
| rescue | - | 3 | - | - |
| start | - | 21 | - | - |
| startup | iload_10u | 96 | 12 | 8.0 |
| startup | iload_10u_vref_rise_2u_vref_start_30u | 63 | 8 | 7.9 |
| startup | iload_200u | 377 | 65 | 5.8 |

The whole `.ci/run` took 1469 s of wall time in a fresh clone (same date, ending in SIGNOFF OPEN).


## Blocks

| Cell | Supply | Content |
|---|---|---|
| mv_network | VIN, VOUT | level shifter, phase order, switch drivers, S1 to S7, two 20 pF flying capacitors |
| mv_rescue | VIN | current-limited PMOS mirror output, about 1 mA |
| mv_comparator | VIN, VOUT | fire comparator, PMOS input, with a copy of its output on VOUT, about 1.7 uA |
| mv_rescue_comparator | VIN | rescue comparator, PMOS input, output on VIN only, within 1.5 uA |
| mv_divider | VOUT | 66 res_high_po units, taps at 48/66 and 50/66, MIM-compensated |
| mv_bias | VIN | beta multiplier with res_high_po and start-up |
| mv_start | VIN, VOUT | VIN and VREF detectors, settling delay, start latch, rescue enable, rst_n down-shifter |
| mv_outcap | none | 2 nF of cap_mim_m3_1 |
| mv_ctrl | VOUT | two self-timed latches, a gated ring and a lap counter, SystemVerilog synthesised to sky130_fd_sc_hd cells |

The top level `maevolt` (cells/maevolt.spice) has the ports vin, vss, vout and vref. Every bench feeds VREF through 10 kOhm.

## Running

The project needs the sign-off command `signoff`, ngspice 45, Yosys, Icarus Verilog, Magic, Netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make run` | synthesises the controller and runs the regulation bench at the typical corner, printing its figures |
| `make sim BENCH=loadstep CORNER=ss_cold` | one bench at one corner |
| `make smoke` | a short Icarus run of the controller's RTL on delay models of its kit cells |
| `make layout` | draws the flying-capacitor network in Magic from layout/mv_network.tcl into build/layout/mv_network.gds |
| `make layout-png` | redraws doc/mv_network_layout.png from that layout |
| `make crossings` | runs each block's bench at six crossings of the specification's ranges, recorded in doc/crossings.md |
| `make stepcheck` | reruns the regulation bench (100 uA) and the load-step bench at tt with halved step control and compares their figures |
| `make test` | the tests as CI runs them: pytest, then `signoff run` on each configuration in signoff/, then the open items |

`.ci/run` installs what the tests use and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file; mv_divider.spice is typed out by scripts/gen_divider.py |
| rtl/ | the controller in SystemVerilog |
| layout/ | the Magic Tcl script that draws one flying-capacitor network from the kit's device generators |
| scripts/ | the Yosys script and the converter that writes build/ctrl/mv_ctrl.spice, the divider generator, the layout picture, the crossings and step-control runs, and the run-time table |
| benches/ | ngspice decks, one a bench; ctrl.sp runs the controller alone |
| maevolt/ | the measurements that .meas cannot make (edge counts, settling), used as post-processing |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | the design review table, notes on the controller, the thresholds, the layout, the step-control check and the crossings, and a note for each design failure met |
| tests/ | tests of the measurement code and scripts, with their inputs in tests/cases/, the planted faults in tests/faults/ and the controller's Icarus smoke run in tests/smoke/ |
