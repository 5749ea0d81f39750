# Maevolt

Maevolt is a clockless step-down switched-capacitor converter in SKY130, drawn at transistor level. From a 3.0 to 3.6 V cell it holds a 1.65 V always-on rail for a microcontroller at 0 to 200 uA in its 2/3 mode, and a 0.90 V rail in its 1/3 mode. The strap `third` selects the mode: tied to VSS the 2/3 mode, tied to VIN the 1/3 mode. The 1/3 mode is a first cut, shown at the typical corner.

Two identical flying-capacitor networks rest between the rail and ground, in series in the 2/3 mode and each across the rail in the 1/3 mode. A continuous-time comparator watches the rail. While the rail is below its fire threshold (1.650 V, or 0.900 V in the 1/3 mode) the controller fires the networks in turn, each for one transfer pulse T_p, and disarms itself for the re-arm time T_r after every fire. There is no oscillator: at light load each crossing of the threshold fires exactly one transfer, and at heavy load the transfers run back to back at one per T_r. A second comparator at the rescue threshold (1.584 V, or 0.855 V) turns on a PMOS rescue switch from the input, limited to about 1 mA at tt, which catches overload and brings the rail up from cold. The limit follows the current of mv_bias over corners, as the comparators' idle current does, and that current is about two thirds of its tt figure at ss_cold and 1.65 times it at ff_hot in `make comparator-idle`. The controller is held in reset until the rail first crosses the rescue threshold. Both thresholds of both modes are set from one mismatch budget, kept in the note on thresholds under mismatch in doc/, since the comparators have no trim.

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

The table is the one that `signoff run signoff/maevolt.toml` wrote (build/signoff/maevolt/spec/table.md) in the clean-clone CI run of 2026-12-25 at commit f75a18e, with a column added by scripts/readme_results.py that names the netlist each row was simulated on. That run ended in SIGNOFF OPEN: the only row missed outside the stretch row is ctrl_energy (3.30 pJ against our own 3.2 pJ), which signoff/pending lists with its four recorded attempts. signoff says "on the schematic" whenever any block of a run comes from its schematic. In every whole-circuit row both flying-capacitor networks are the drawn and extracted mv_network (capacitance only) and the controller's kit cells are the kit's extracted layouts, while the comparators, divider, threshold select, bias, start-up, logic supply, rescue switch and output capacitor are schematics. Rows whose text begins "1/3 mode," hold the strap at VIN and run at tt only. The model rows compare the model, with its parameters from block runs at the corner, against one whole-circuit run. doc/datasheet.md is written from the same run. The earlier clean-clone CI runs at 3f008a6 and 853993b, on the same circuits and benches, gave the same table to every printed digit and the same verdicts.

In the 1/3 mode at 50 uA and tt the rail's mean is 0.906 V and its ripple 17.5 mV, with the networks carrying the load (no rescue turn-on over the measured transfers). The efficiency reads 38.9 % over one transfer of each network, but it moved between 31 and 39 % with the window of transfers in runs of this cut, so its margin over the 33 % row is not shown (failure note on third_efficiency). A change of the strap from VSS to VIN at 100 uA reaches the new window 13.9 us later with every flying-capacitor node inside -0.3 V to V_IN + 0.3 V.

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

### Checks outside CI

These make targets ran on the design of the clean-clone CI run at 3f008a6, after it.

- Step control: `make stepcheck` reran the regulation bench at 100 uA in the 2/3 mode and at 10 uA in the 1/3 mode, and the load-step bench, at tt with every tolerance and the largest step halved, and ended in STEPCHECK PASS (build/stepcheck). Every fire count was equal, and every figure agreed within 1 mV and 0.2 %: the 2/3 rail mean moved by 2 uV, its efficiency by 0.03 points, the 1/3 rail mean by 2 uV, and the load step's lowest rail and rail mean by 17 uV and 0.15 mV. A first run of the target with the 1/3 run at 50 uA gave no crossing figures there, since its transfers run back to back, and its transfer time moved by 0.34 %. The load-step bench's miss of the step check at 4c558cd (a back-to-back transfer hanging on 0.25 mV) did not come back with the shorter steps.
- Comparator idle current: `make comparator-idle` gave 1.593, 1.061 and 2.624 uA on the comparator bench against 1.597, 1.063 and 2.637 uA for the same devices in the whole circuit at rest, at tt, ss_cold and ff_hot (build/records/idle).
- MIM coupling: `make network-nomim` ran the network bench without the duplicate metal4 coupling (layout note, build/records/nomim).
- Brown-out: `make brownout-full` ran the whole case from 3.3 V (tt) and 3.0 V (ss_cold) at 100 uA (build/records/brownout_full). The rail stood at 1.508 and 1.444 V when the input reached 2.0 V, fell to 0.353 and 0.423 V in the dip, peaked at 1.672 and 1.662 V, and was back in its window 0.34 and 7.13 us after the input's return, with transfers after it. The CI bench, which starts at the hold with the rail at 1.50 V, gave a dip of 0.352 and 0.429 V and a recovery of 1.35 and 7.12 us.
- Crossings: `make crossings` last ran at 4c558cd (doc/crossings.md), before the 1/3 mode, and was not rerun. Every row held there except the network's lowest node at ss, -40 C, 3.6 V with high R and C (-0.333 V against our own -0.3 V), which signoff/pending lists.

### Energy a transfer

The split below is made by scripts/energy_split.py from the same CI run, at 100 uA and tt in the 2/3 mode, where a transfer lasts 0.468 us. The load's share is the efficiency (57.42 %). The ratio's share is the charge-sharing loss of an ideal 2/3 network at this rail, 3.3 V × 2/3 × Q less 1.65 V × Q. The drives come from the network bench on the extracted network, and read about 5 pJ high, because Magic's sky130A rules count the MIM capacitors' metal4 coupling on top of the MIM devices (see the layout note), which is why the rest comes out negative. They rose from 18.7 to 23.3 pJ with the redrawn network, whose separate gate nets and interlock logic cost wiring (layout note). The controller's share is what the controller bench meters from the rail.

| Part | pJ a transfer | Share (%) |
|---|---|---|
| delivered to the load | 77.5 | 57.4 |
| charge sharing of the 2/3 ratio | 25.4 | 18.8 |
| drives of the network (level shifter, phase order, drivers) | 23.3 | 17.3 |
| controller, from the rail | 3.3 | 2.4 |
| no-load input current over one transfer interval | 7.8 | 5.8 |
| rest (switch conduction, rescue path, and what the no-load current counts twice) | -2.3 | -1.7 |
| from the input in all | 134.9 | 100.0 |

### CPU time

Each simulation run is one ngspice thread. The seconds below are the wall time of each run in the last clean-clone CI run, at 853993b (scripts/run_times.py on build/signoff/maevolt and build/signoff/mv_network), with no more runs than the 8 cores, so they bound each run's CPU time from above.

The redrawn network has 171 transistors against 59 and about four times the extracted capacitors, and a whole-circuit run with it took about 1.7 times as long at the same count of transfers (regulation at 100 uA and tt: 121 s against 70 s, run alone). The first clean-clone run with the 1/3 mode (at f99e0d1) therefore took 240.4 CPU-minutes, and these cuts brought it back inside the budget:

- Regulation and no-load benches measure one transfer of each network after two to settle (they measured four of each after two of each). The fires-per-crossing and re-arm figures are left out of a run whose window holds no whole crossing, and a row that needs them then fails.
- The line step measures one transfer of each network a side (four of each), and starts 1 us after the presets (2 us).
- Start-up and brown-out runs end two transfers after the reset release, the input's return and, for start-up, the rail's entry into its window (eight before).
- The load-step bench steps to 200 uA for 0.6 us (2 us), with 1.2 us at 10 uA between steps (4 us) and 2 us to settle (5 us). A recovery longer than a step fails, so the shorter steps judge the 2 us row from the strict side.
- The network bench runs six transfers (ten), and the model bench's network runs four (six).
- The brown-out's fall, where the starved converter fires back to back, is left to the make target `make brownout-full` (915 and 971 s for its two runs). The CI bench starts where the input has reached 2.0 V.

| Bench | Runs | Longest (s) | Minutes in all |
|---|---|---|---|
| regulation, mismatch samples | 20 | 90 (tt, 10 uA, sample 4) | 22.1 |
| linestep | 6 | 235 (ss_cold, 200 uA) | 21.4 |
| model, 12 runs a corner | 36 | 125 (controller, tt) | 17.2 |
| startup | 12 | 131 (ss_cold, 10 uA, 1 ms ramp) | 14.8 |
| regulation | 9 | 106 (ss_cold, 10 uA) | 12.5 |
| loadstep | 3 | 230 (ss_cold) | 8.0 |
| ctrl | 3 | 129 (ff_hot) | 6.3 |
| brownout | 2 | 118 (ss_cold) | 3.6 |
| thresholds, with mismatch samples | 33 | 8 | 3.2 |
| planted faults | 33 | 7 | 3.0 |
| network, in both configurations | 6 | 28 (tt) | 2.6 |
| quiescent | 1 | 144 (tt) | 2.4 |
| 1/3 mode: quiescent, startup and regulation | 4 | 155 (quiescent) | 7.2 |
| 1/3 mode: modechange | 1 | 152 (tt) | 2.5 |
| 1/3 mode: thresholds with mismatch samples | 30 | 6 | 2.4 |
| start | 3 | 42 (tt) | 1.9 |
| comparator | 3 | 16 (tt) | 0.8 |
| 1/3 mode: network_third | 1 | 38 (tt) | 0.6 |
| logic_supply | 3 | 9 (ff_hot) | 0.4 |
| bias, rescue | 9 | 4 | 0.4 |

The 218 runs took 133.6 minutes in all. The flow took 71.6 CPU s as flow/run.sh prints. The whole `.ci/run` in a fresh clone beside this checkout (`git clone . ../ci-clone`, then `HOME=$(mktemp -d) bash .ci/run` there) took 1231 s of wall time on 8 cores and 135.8 CPU-minutes, as the script prints, against a budget of 180, and ended with exit status 0. The longest run took 235 s. The run at 3f008a6, in a clone without ../shared beside it, took 1297 s and 144.3 CPU-minutes. On 2 cores the whole run needs about 70 minutes at this CPU time.

The last clean-clone CI run, at f75a18e beside this checkout, gave the same figures and verdicts but took 1797 s of wall time and 209.8 CPU-minutes, over the budget of 180, and ended with exit status 0. Five of its six line-step runs (394 to 497 s) and its load step at ss_cold (459 s) ran over the 6 minutes that one run may take. Some whole-circuit runs took up to 2.3 times as long as at 853993b and others less, while the block benches took about the same time. In `signoff sim` afterwards, with its two runs the only ones on the machine, the quiescent bench at tt took 366 s, and its 1/3 run 331 s against 128 s in CI. signoff/pending lists the overrun (ci-cpu-time), and the failure note on CI's CPU budget gives the times of each bench.

## Model

maevolt/model.py gives the rail's mean and ripple, the transfer rate and the efficiency from the charge balance of the 2/3 networks, the comparator's undershoot, the controller's T_p and T_r and the rescue path (doc/model.md). The model bench takes every parameter from block runs at the corner and holds the model against one whole-circuit run at 100 uA. In `make model-records` on 2026-12-24 the mean agreed within 0.44 to 1.26 mV at tt, ss_cold, ff_hot and at tt with -40 and 85 C (limit 10 mV). The stretch row on efficiency at 3.0 V (65 %) is missed, at 55.3 to 64.5 %. The comparator's noise from .noise is an estimate, 94 to 127 uV rms at the rail. In the clean-clone CI run at 3f008a6, with the redrawn network and the new controller, the mean agreed within 0.70 to 0.93 mV over the three corners and the stretch row read 52.7 to 62.7 %. `make model-records` was not rerun on that design. The model covers the 2/3 mode only.

## Blocks

| Cell | Supply | Content |
|---|---|---|
| mv_network | VIN, vlogic, VOUT | level shifter, phase order of both modes as chains of interlocks, a driver for each switch, S1 to S10 with S5N and S6P, the S3 well switch, two 20 pF flying capacitors; drawn in Magic by layout/mv_network.tcl and simulated extracted |
| mv_rescue | VIN | current-limited PMOS mirror output, about 1 mA at tt, following the current of mv_bias over corners |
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
| vout | the rail, 1.65 V in the 2/3 mode, 0.90 V in the 1/3 mode, for a current load of 0 to 200 uA. The rows hold with no capacitance on vout beyond the internal 2 nF, and capacitance added there lengthens the start from cold. |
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
