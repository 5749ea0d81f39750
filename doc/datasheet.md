# Maevolt datasheet

Maevolt is a clockless 2/3 step-down switched-capacitor converter in SKY130 that holds a 1.65 V always-on rail at 0 to 200 uA from a 3.0 to 3.6 V cell. A comparator on the divided rail fires two interleaved flying-capacitor networks in turn, with no oscillator, and a current-limited PMOS rescue switch catches overload and starts the rail from cold.

Every figure below comes from one run, the clean-clone CI run of 2026-12-24 at commit 4c558cd: `signoff run` of signoff/maevolt.toml (verdict PASS) and of signoff/mv_network.toml (verdict PASS). This file and its plots were written by scripts/datasheet.py from that run's spec/table.md, spec/values.csv, run logs and waveforms.

## Ports

| Port | Kind | Note |
|---|---|---|
| vin | supply | input cell, 3.0 to 3.6 V |
| vss | ground |  |
| vout | output | the 1.65 V rail, 0 to 200 uA, with its 2 nF reservoir inside |
| vref | input | 1.20 V reference, fed through 10 kOhm in every bench |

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
| model_agreement | tt | 0.7582 | mV |
| model_agreement | ss_cold | 0.9075 | mV |
| model_agreement | ff_hot | 0.4588 | mV |
| model_efficiency_3v0 | tt | 61.1 | % |
| model_efficiency_3v0 | ss_cold | 64.53 | % |
| model_efficiency_3v0 | ff_hot | 55.26 | % |

model_efficiency_3v0 is a stretch row of 65 % and is missed at every corner. The comparator noise that the model bench prints (noise_uv_rms) is an estimate from .noise of the comparator's front end, since ngspice has no periodic noise analysis.

## Energy a transfer

At 100 uA and tt, from the regulation, network, controller and no-load runs of the clean-clone CI run of 2026-12-24 at commit 4c558cd.

| Part | pJ a transfer | Share (%) |
|---|---|---|
| delivered to the load | 77.3 | 58.8 |
| charge sharing of the 2/3 ratio | 25.3 | 19.3 |
| drives of the network (level shifter, phase order, drivers) | 18.7 | 14.2 |
| controller, from the rail | 3.4 | 2.6 |
| no-load input current over one transfer interval | 7.6 | 5.8 |
| rest (switch conduction, rescue path, and what the no-load current counts twice) | -0.9 | -0.7 |
| from the input in all | 131.4 | 100.0 |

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
