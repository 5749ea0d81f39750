# Maevolt datasheet

Maevolt is a clockless step-down switched-capacitor converter in SKY130 that holds a 1.65 V always-on rail at 0 to 200 uA from a 3.0 to 3.6 V cell in its 2/3 mode, and a 0.90 V rail in its 1/3 mode, which the strap third selects. A comparator on the rail fires two interleaved flying-capacitor networks in turn, with no oscillator, and a current-limited PMOS rescue switch catches overload and starts the rail from cold. The 1/3 mode is a first cut, with its rows at the typical corner.

Every figure below comes from one run, the clean-clone CI run of 2026-12-25 at f75a18e: `signoff run` of signoff/maevolt.toml (verdict OPEN) and of signoff/mv_network.toml (verdict PASS). This file and its plots were written by scripts/datasheet.py from that run's spec/table.md, spec/values.csv, run logs and waveforms.

## Ports

| Port | Kind | Note |
|---|---|---|
| vin | supply | input cell, 3.0 to 3.6 V |
| vss | ground |  |
| vout | output | the rail, 1.65 V (2/3 mode) or 0.90 V (1/3 mode), with its 2 nF reservoir inside, for a current load of 0 to 200 uA. The rows hold with no capacitance on vout beyond the internal 2 nF, and capacitance added there lengthens the start from cold. |
| vref | input | 1.20 V reference, fed through 10 kOhm in every bench, at most 0.2 uA of DC load |
| third | input | mode strap: VSS for the 2/3 mode, VIN for the 1/3 mode |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage V_IN | 3.0 | 3.3 | 3.6 | V |
| Load current | 0 |  | 200 | uA |
| Temperature | -40 | 27 | 85 | C |
| Reference VREF |  | 1.20 |  | V |

The corners are tt (3.3 V, 27 C, typical R and C), ss_cold (3.0 V, -40 C, high R and C) and ff_hot (3.6 V, 85 C, low R and C).

## Model

The model (maevolt/model.py) takes its parameters from block runs of the model bench at each corner and is held against one whole-circuit run at 100 uA in the same bench.

| Row | Where | Value | Unit |
|---|---|---|---|
| model_agreement | tt | 0.926 | mV |
| model_agreement | ss_cold | 0.8643 | mV |
| model_agreement | ff_hot | 0.6961 | mV |
| model_efficiency_3v0 | tt | 59.05 | % |
| model_efficiency_3v0 | ss_cold | 62.7 | % |
| model_efficiency_3v0 | ff_hot | 52.67 | % |

model_efficiency_3v0 is a stretch row of 65 % and is missed at every corner. The comparator noise that the model bench prints (noise_uv_rms) is an estimate from .noise of the comparator's front end, since ngspice has no periodic noise analysis.

## Energy a transfer

At 100 uA and tt, from the regulation, network, controller and no-load runs of the clean-clone CI run of 2026-12-25 at f75a18e.

| Part | pJ a transfer | Share (%) |
|---|---|---|
| delivered to the load | 77.5 | 57.4 |
| charge sharing of the 2/3 ratio | 25.4 | 18.8 |
| drives of the network (level shifter, phase order, drivers) | 23.3 | 17.3 |
| controller, from the rail | 3.3 | 2.4 |
| no-load input current over one transfer interval | 7.8 | 5.8 |
| rest (switch conduction, rescue path, and what the no-load current counts twice) | -2.3 | -1.7 |
| from the input in all | 134.9 | 100.0 |

## Curves

![Efficiency against load](datasheet_efficiency.png)

Model curves at each corner's parameters, at 3.0, 3.3 and 3.6 V, with the whole-circuit runs as dots at each corner's own V_IN (tt 3.3 V, ss_cold 3.0 V, ff_hot 3.6 V).

![Load steps](datasheet_loadstep.png)

![Cold start](datasheet_startup.png)

## Layout

![Flying-capacitor network](mv_network_layout.png)

![Routed controller](mv_ctrl_layout.png)

## Every row

Status says 'on the schematic' whenever any block of the run is a schematic. The last column names what each row's bench simulates.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Rail mean at 100 uA, whole circuit, typical | at least 1.58, at most 1.75 | 1.6568 | V | tt iload=100u | 1.6568 | 1.6568 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail mean at 100 uA, whole circuit, every corner | at least 1.58, at most 1.75 | 1.6534 | V | ss_cold iload=100u | 1.6534 | 1.6622 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail mean at 10 and 200 uA | at least 1.58, at most 1.75 | 1.6495 | V | ss_cold iload=200u | 1.6495 | 1.6671 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail mean at 10 and 200 uA over the mismatch run | at least 1.58, at most 1.75 | 1.6781 | V | tt iload=10u sample 2 | 1.6551 | 1.6781 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail ripple peak to peak at 200 uA | at most 50 | 33.867 | mV | tt iload=200u | 14.562 | 33.867 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Efficiency at 100 uA and 3.3 V over whole transfers | at least 55 | 57.422 | % | tt iload=100u | 57.422 | 57.422 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Input current at no load and 3.3 V | at most 10 | 5.0276 | uA | tt | 5.0276 | 5.0276 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Lowest rail in a 10 to 200 uA load step with 20 ns edges | at least 1.52 | 1.6412 | V | ss_cold | 1.6412 | 1.6431 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Time from the load step until the rail is back above 1.58 V | at most 2 | 0 | us | tt | 0 | 0 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Shift of the rail mean for a 3.6 to 3.0 V input fall in 1 us | at most 40 | 8.9802 | mV | ss_cold iload=10u | 2.0891 | 8.9802 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Time from the start of a 20 us input ramp until the rail stays within 1.58 to 1.75 V | at most 50 | 27.222 | us | ss_cold iload=200u | 19.428 | 27.222 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Time after the end of the input ramp until the bias current is within 10 % of its settled value | at most 5 | 0 | us | tt tramp=20u | 0 | 0 | met on the schematic | schematic |
| Model against transistors, rail mean at 100 uA | at most 10 | 0.92603 | mV | tt | 0.69608 | 0.92603 | met on the schematic | model, from block runs at the corner, against one whole-circuit run as above |
| Model efficiency at 100 uA and 3.0 V | at least 65 | 52.675 | % | ff_hot | 52.675 | 62.703 | missed on the schematic (stretch) | model, from block runs at the corner, against one whole-circuit run as above |
| Controller bench failures against its reference model | at most 0 | 0 |  | tt | 0 | 0 | met | controller's synthesised netlist in Icarus |
| Unknown controller outputs after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | controller's synthesised netlist in Icarus |
| Worst slack of the routed controller at the slow corner, 5 % derate | at least 0 | 0.623 | ns | tt | 0.623 | 0.623 | met | controller placed and routed by OpenROAD |
| Worst slack of the routed controller at the fast corner, 5 % derate | at least 0 | 0.0915 | ns | tt | 0.0915 | 0.0915 | met | controller placed and routed by OpenROAD |
| Routing and DRC violations of the routed controller | at most 0 | 0 |  | tt | 0 | 0 | met | controller placed and routed by OpenROAD |
| Transfers fired per crossing of the fire threshold at 10 uA | at least 1, at most 1 | 1 |  | tt iload=10u | 1 | 1 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Transfers fired per crossing of the fire threshold at no load | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Efficiency at 100 uA and 3.3 V, 2 points clear of the specification's 55 % | at least 57 | 57.422 | % | tt iload=100u | 57.422 | 57.422 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rescue switch turn-ons over the measured transfers at 100 uA | at most 0 | 0 |  | tt iload=100u | 0 | 0 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail mean over three load steps between 10 and 200 uA, from the first transfer after the first step | at least 1.58, at most 1.75 | 1.6608 | V | ss_cold | 1.6608 | 1.6611 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rescue switch turn-ons from the first of three load steps between 10 and 200 uA on | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Highest rail in a cold start from a 20 us ramp | at most 1.75 | 1.6884 | V | ff_hot iload=10u | 1.6189 | 1.6884 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Network transfers after the rail has settled in a cold start | at least 1 | 2 |  | ss_cold iload=200u | 2 | 3 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Re-arm time less the fire comparator's release, worst fire at 10 uA | at least 5 | 23.402 | ns | ff_hot iload=10u | 23.402 | 60.041 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail when rst_n rises, VREF arriving 30 us after the start of the input ramp | at least 1.5 | 1.5868 | V | ff_hot iload=10u vref_rise=2u vref_start=30u | 1.5868 | 1.6139 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Bias sink current when bias_ok rises, as a share of its settled value | at least 1 | 1.3771 | % | ff_hot tramp=1m | 1.3771 | 97.432 | met on the schematic | schematic |
| Rail when rst_n rises, VREF rising with VIN over a 20 us ramp | at least 1.5 | 1.5779 | V | ss_cold iload=200u | 1.5779 | 1.6286 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Highest rail in a start on a 1 ms input ramp from its operating point at 2.3 V, VREF present | at most 1.75 | 1.6142 | V | ff_hot iload=10u tmark=1u tramp=1m vfrom=2.3 vref0=1.2 | 1.6065 | 1.6142 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Rail when rst_n rises in a start on a 1 ms input ramp from its operating point at 2.3 V, VREF present | at least 1.5 | 1.5862 | V | tt iload=10u tmark=1u tramp=1m vfrom=2.3 vref0=1.2 | 1.5862 | 1.6111 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Network transfers after the rail has settled in a start on a 1 ms input ramp from 2.3 V | at least 1 | 3 |  | ss_cold iload=10u tmark=1u tramp=1m vfrom=2.3 vref0=1.2 | 3 | 5 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Lowest flying-capacitor node of one network | at least -0.3 | -0.25224 | V | ff_hot | -0.25224 | -0.23863 | met | network drawn and extracted |
| Highest flying-capacitor node of one network, above VIN | at most 0.3 | 0.12269 | V | ss_cold | 0.1162 | 0.12269 | met | network drawn and extracted |
| Charge per transfer against 3 C_f (V_IN - 1.5 V_OUT) at the corner's C_f | at least 90 | 95.205 | % | ss_cold | 95.205 | 100.75 | met | network drawn and extracted |
| 1/3 mode, charge per transfer against 1.5 C_f (V_IN - 3 V_OUT) at the corner's C_f, rail held at 0.90 V | at least 90 | 95.404 | % | tt | 95.404 | 95.404 | met | network drawn and extracted |
| 1/3 mode, lowest flying-capacitor node of one network in back-to-back transfers | at least -0.3 | -0.041227 | V | tt | -0.041227 | -0.041227 | met | network drawn and extracted |
| 1/3 mode, highest flying-capacitor node of one network in back-to-back transfers, above VIN | at most 0.3 | 0.039718 | V | tt | 0.039718 | 0.039718 | met | network drawn and extracted |
| 1/3 mode, lowest flying-capacitor node through steps of the mode inside fire phases, both ways | at least -0.3 | -0.049556 | V | tt | -0.049556 | -0.049556 | met | network drawn and extracted |
| 1/3 mode, highest flying-capacitor node through steps of the mode inside fire phases, both ways, above VIN | at most 0.3 | 0.14652 | V | tt | 0.14652 | 0.14652 | met | network drawn and extracted |
| Fire comparator delay through the divider, rail falling at 0.1 mV/ns | at most 100 | 74.11 | ns | ss_cold | 37.48 | 74.11 | met on the schematic | schematic |
| Fire comparator recovery after a 25 mV rail step | at most 50 | 42.07 | ns | ss_cold | 24.99 | 42.07 | met on the schematic | schematic |
| Rescue switch current with the rail at 0 V, on a fixed 0.5 uA reference in place of mv_bias | at least 0.5, at most 2 | 0.9409 | mA | ss_cold | 0.9409 | 1.1073 | met on the schematic | schematic |
| Rescue switch current with the rail at 1.6 V, on a fixed 0.5 uA reference in place of mv_bias | at least 0.5, at most 2 | 0.87464 | mA | ss_cold | 0.87464 | 1.0444 | met on the schematic | schematic |
| Input at which vin_ok rises on a slow ramp | at most 2.9 | 2.6458 | V | ss_cold | 2.4449 | 2.6458 | met on the schematic | schematic |
| Highest vin_ok while VREF has not yet arrived | at most 0.3 | 0.080661 | V | ss_cold | 0.041801 | 0.080661 | met on the schematic | schematic |
| Mode latch output when run falls after a strap edge with the converter running, still the old mode | at most 0.3 | 2.3862e-06 | V | ff_hot | 8.8577e-07 | 2.3862e-06 | met on the schematic | schematic |
| Time from a strap edge with the converter running until the mode latch follows, with run low throughout | at least 0.5, at most 5 | 1.0399 | us | ff_hot | 1.0399 | 1.3268 | met on the schematic | schematic |
| Delay of vin_ok on a 20 us input ramp after the input passes the level of a slow ramp | at most 2 | 1.0064 | us | ff_hot | 0.98894 | 1.0064 | met on the schematic | schematic |
| Time from the start of a 20 us input ramp until the rail stays within 1.58 to 1.75 V, 15 us inside the specification's 50 us | at most 35 | 27.222 | us | ss_cold iload=200u | 19.428 | 27.222 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Highest rail through a brown-out to 2.0 V at 100 uA | at most 1.75 | 1.6282 | V | ss_cold | 1.6282 | 1.6282 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Network transfers after the input has returned from a brown-out | at least 1 | 3 |  | tt | 3 | 3 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Time from the input's return after a brown-out until the rail stays within 1.58 to 1.75 V | at most 50 | 7.1166 | us | ss_cold | 1.3456 | 7.1166 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| Controller alone, first fire after the reset release with below held high | at most 5 | 2.1234 | ns | ss_cold | 0.87056 | 2.1234 | met | controller's kit cells extracted |
| Controller alone, fires on the network that fired last, or not on A first after a reset | at most 0 | 0 |  | tt | 0 | 0 | met | controller's kit cells extracted |
| Controller alone, pulses of below that fire nothing within one re-arm time | at most 0 | 0 |  | tt | 0 | 0 | met | controller's kit cells extracted |
| Controller alone, trials of the re-arm edge sweep with a missing, extra or misplaced fire | at most 0 | 0 |  | tt | 0 | 0 | met | controller's kit cells extracted |
| Controller alone, the sweep fires at the re-arm edge in some trials and not in others | at least 1 | 1 |  | tt | 1 | 1 | met | controller's kit cells extracted |
| Controller alone, fires for a lone pulse of below | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met | controller's kit cells extracted |
| Controller alone, fires after a reset in mid-pulse and before the next pulse of below | at most 0 | 0 |  | tt | 0 | 0 | met | controller's kit cells extracted |
| Controller alone, end of the fire pulse after rst_n falls in mid-pulse | at most 3 | 0.57054 | ns | ss_cold | 0.2835 | 0.57054 | met | controller's kit cells extracted |
| Controller alone, transfer pulse T_p | at least 14, at most 60 | 14.605 | ns | ff_hot | 14.605 | 41.435 | met | controller's kit cells extracted |
| Controller alone, shortest fire pulse against T_p | at least 95 | 98.987 | % | ss_cold | 98.987 | 99.342 | met | controller's kit cells extracted |
| Controller alone, longest fire pulse against T_p | at most 110 | 108.14 | % | ss_cold | 105.4 | 108.14 | met | controller's kit cells extracted |
| Controller alone, largest change of the back-to-back re-arm time with below held | at most 5 | 2.0478 | % | ss_cold | 1.7584 | 2.0478 | met | controller's kit cells extracted |
| Controller alone, re-arm time T_r from rest, typical | at least 34 | 66.499 | ns | tt | 66.499 | 66.499 | met | controller's kit cells extracted |
| Controller alone, re-arm time T_r from rest, ss_cold | at least 82 | 121.38 | ns | ss_cold | 121.38 | 121.38 | met | controller's kit cells extracted |
| Controller alone, re-arm time T_r from rest, ff_hot | at least 23 | 42.931 | ns | ff_hot | 42.931 | 42.931 | met | controller's kit cells extracted |
| Controller alone, energy a transfer from the rail, typical | at most 3.2 | 3.2975 | pJ | tt | 3.2975 | 3.2975 | missed | controller's kit cells extracted |
| Fire threshold at the rail, mean of the mismatch run | at least 1.646, at most 1.654 | 1.6527 | V | tt, mean of 30 samples | 1.6527 | 1.6527 | met on the schematic | schematic |
| Fire threshold at the rail, sigma of the mismatch run | at most 0.0145 | 0.006781 | V | tt, sigma of 30 samples | 0.006781 | 0.006781 | met on the schematic | schematic |
| Fire threshold at the rail, every sample of the mismatch run | at least 1.61, at most 1.69 | 1.6643 | V | tt sample 1 | 1.6383 | 1.6643 | met on the schematic | schematic |
| Rescue threshold at the rail, every sample of the mismatch run | at least 1.55, at most 1.62 | 1.6032 | V | tt sample 2 | 1.5693 | 1.6032 | met on the schematic | schematic |
| Fire less rescue threshold, sigma of the mismatch run | at most 13 | 9.8037 | mV | tt, sigma of 30 samples | 9.8037 | 9.8037 | met on the schematic | schematic |
| Fire less rescue threshold, every sample of the mismatch run | at least 30 | 49.92 | mV | tt sample 12 | 49.92 | 88.519 | met on the schematic | schematic |
| Fire threshold at the rail without mismatch | at least 1.64, at most 1.66 | 1.6526 | V | ff_hot | 1.6503 | 1.6526 | met on the schematic | schematic |
| Fire less rescue threshold without mismatch | at least 50, at most 80 | 66.059 | mV | ff_hot | 65.823 | 66.059 | met on the schematic | schematic |
| 1/3 mode, vlogic lowest over 16 transfers back to back, 2 pC each | at least 1.45 | 1.5732 | V | ff_hot | 1.5732 | 1.5994 | met on the schematic | schematic |
| 1/3 mode, vlogic highest at no load and after 16 transfers | at most 1.9 | 1.7687 | V | ff_hot | 1.7507 | 1.7687 | met on the schematic | schematic |
| 1/3 mode, logic supply's own input current at no load | at most 0.5 | 0.22113 | uA | ff_hot | 0.14843 | 0.22113 | met on the schematic | schematic |
| 1/3 mode, logic supply's loop overshoot on a 20 mV VREF step, worst of no load, 6 and 14 uA | at most 15 | 9.6836 | % | ff_hot | 6.0115 | 9.6836 | met on the schematic | schematic |
| 1/3 mode, vlogic lowest from a change to the 1/3 mode through the first 16 transfers | at least 1.45 | 1.5767 | V | ss_cold | 1.5767 | 1.5911 | met on the schematic | schematic |
| 1/3 mode, vlogic highest from a change to the 1/3 mode through the first 16 transfers | at most 1.9 | 1.7669 | V | ff_hot | 1.737 | 1.7669 | met on the schematic | schematic |
| 1/3 mode, vlogic lowest from a change to the 2/3 mode with the rail at 0.90 V through the first 16 transfers | at least 1.45 | 1.544 | V | ss_cold | 1.544 | 1.5812 | met on the schematic | schematic |
| 1/3 mode, vlogic highest from a change to the 2/3 mode with the rail at 0.90 V through the first 16 transfers | at most 1.9 | 1.769 | V | ff_hot | 1.7509 | 1.769 | met on the schematic | schematic |
| 1/3 mode, rail-to-vlogic switch drop in the 2/3 mode at 250 uA peaks of 16 transfers | at most 50 | 39.389 | mV | ff_hot | 35.811 | 39.389 | met on the schematic | schematic |
| 1/3 mode, logic supply's input current in the 2/3 mode | at most 50 | 19.233 | nA | ff_hot | 1.77 | 19.233 | met on the schematic | schematic |
| 1/3 mode, rail mean at 50 uA over whole transfers | at least 0.85, at most 0.95 | 0.9061 | V | tt iload=50u third=1 vpreset=0.895 | 0.9061 | 0.9061 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, rail ripple at 50 uA | at most 30 | 17.496 | mV | tt iload=50u third=1 vpreset=0.895 | 17.496 | 17.496 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, efficiency at 50 uA and 3.3 V over whole transfers | at least 33 | 38.909 | % | tt iload=50u third=1 vpreset=0.895 | 38.909 | 38.909 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, rail mean at 10 uA over whole transfers | at least 0.85, at most 0.95 | 0.90346 | V | tt iload=10u third=1 vpreset=0.895 | 0.90346 | 0.90346 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, transfers fired on one crossing at 10 uA | at least 1, at most 1 | 1 |  | tt iload=10u third=1 vpreset=0.895 | 1 | 1 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, input current at no load and 3.3 V | at most 10 | 4.9264 | uA | tt third=1 vpreset=0.895 | 4.9264 | 4.9264 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, time from the start of a 20 us input ramp until the rail stays within 0.85 to 0.95 V at 50 uA | at most 50 | 23.371 | us | tt iload=50u third=1 | 23.371 | 23.371 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, highest rail in a start from a 20 us input ramp at 50 uA | at most 1 | 0.87787 | V | tt iload=50u third=1 | 0.87787 | 0.87787 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, fire threshold at the rail, mean of the mismatch run | at least 0.88, at most 0.92 | 0.90066 | V | tt third=1, mean of 30 samples | 0.90066 | 0.90066 | met on the schematic | schematic |
| 1/3 mode, fire less rescue threshold, sigma over mean of the mismatch run (at least 5 sigma) | at most 0.2 | 0.15516 |  | tt third=1, sigma/mean of 30 samples | 0.15516 | 0.15516 | met on the schematic | schematic |
| 1/3 mode, fire less rescue threshold, every sample of the mismatch run | at least 20 | 33.02 | mV | tt third=1 sample 12 | 33.02 | 61.819 | met on the schematic | schematic |
| 1/3 mode, lowest flying-capacitor node through a change from the 2/3 mode at 100 uA | at least -0.3 | -0.24412 | V | tt | -0.24412 | -0.24412 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, highest flying-capacitor node above VIN through a change from the 2/3 mode at 100 uA | at most 0.3 | 0.11244 | V | tt | 0.11244 | 0.11244 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, highest rail through a change from the 2/3 mode at 100 uA | at most 1.75 | 1.6689 | V | tt | 1.6689 | 1.6689 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, time from the strap's edge until the rail stays within 0.85 to 0.95 V at 100 uA | at most 50 | 13.927 | us | tt | 13.927 | 13.927 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
| 1/3 mode, network transfers after the rail has reached the new window at 100 uA | at least 1 | 4 |  | tt | 4 | 4 | met on the schematic | whole circuit: networks drawn and extracted, controller's kit cells extracted, other blocks schematic |
