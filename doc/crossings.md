# Crossings

The CI corners put slow transistors with the cold end, the low input and high passives (ss_cold), and fast ones with the hot end, the high input and low passives (ff_hot). The specification's ranges allow other pairings, and each of them can hurt a block that the CI corners flatter. We run each block's shortest bench once at six crossings, outside CI, with `make crossings`. The script (scripts/crossings.py) writes a configuration with these corners from signoff/maevolt.toml, with the same cells, kit cells and block benches, and judges each run by the block rows that hold at every corner. The drawn network is simulated extracted, as in CI.

| Crossing | Process | VIN (V) | Temperature (C) | R and C | Rail preset (V) |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 | -40 | high | 1.58 |
| ff_hot_3v0 | ff | 3.0 | 85 | low | 1.75 |
| ss_low_rc | ss | 3.0 | -40 | low | 1.58 |
| ff_high_rc | ff | 3.6 | 85 | high | 1.75 |
| tt_low_rc | tt | 3.3 | 27 | low | 1.65 |
| tt_high_rc | tt | 3.3 | 27 | high | 1.65 |

## Results

Every block works at every crossing, and every row holds except one.

- The network's bottom plate b2 dips to -0.333 V at ss_cold_3v6 in the first transfer after rest, against our own bound of -0.3 V (row network_node_low). The high input gives the largest step of the flying-capacitor voltages, and the slow, cold switches with high-resistance wiring of the extracted network turn over slowly. A junction at -40 C conducts only picoamperes at 0.33 V, so the dip does no harm that we can see, but the bound stands and the case is listed in signoff/pending.
- The controller's timing follows its transistors and not its passives, so the crossings repeat the CI corners' figures within 1 %.
- The fire threshold stays within 1.650 to 1.653 V and the separation within 65.8 to 66.1 mV at every crossing, because both come from one divider and one reference.
- The comparator's recovery is slowest at ff with high R and C (39.1 ns against its 50 ns row), and the re-arm time at ff_hot (44 ns) is set against it.

Whole-circuit benches are not run at the crossings. Their cost (about 100 to 270 CPU s a run) would double the CPU time of CI for six corners, and the block runs above are the ones that a corner can move.

## Table

The table below was written by `make crossings` (scripts/crossings.py) on this design. The controller rows were written by a later run of the same script with `--bench=ctrl`, after the re-arm time was lengthened, and the other rows come from the first run's logs. The run took 20.6 CPU minutes in all, on two threads.

The rescue rows bias the switch from a fixed 0.5 uA reference in place of mv_bias. In the converter the limit follows the current of mv_bias over corners, as the comparators' idle current does, and that current is about two thirds of its tt figure at ss_cold and 1.65 times it at ff_hot in `make comparator-idle`.

| Bench | Crossing | Row | Value | Status |
|---|---|---|---|---|
| bias | ss_cold_3v6 | bias_startup | 0 us (at most 5) at ss_cold_3v6 tramp=20u; 2 values from 0 to 0 | met |
| bias | ss_cold_3v6 | bias_ok_started | 7.146003 % (at least 1) at ss_cold_3v6 tramp=1m; 2 values from 7.146 to 104.6 | met |
| bias | ff_hot_3v0 | bias_startup | 0 us (at most 5) at ff_hot_3v0 tramp=20u; 2 values from 0 to 0 | met |
| bias | ff_hot_3v0 | bias_ok_started | 1.165818 % (at least 1) at ff_hot_3v0 tramp=1m; 2 values from 1.1658 to 43.084 | met |
| bias | ss_low_rc | bias_startup | 0 us (at most 5) at ss_low_rc tramp=20u; 2 values from 0 to 0 | met |
| bias | ss_low_rc | bias_ok_started | 4.097702 % (at least 1) at ss_low_rc tramp=1m; 2 values from 4.0977 to 77.863 | met |
| bias | ff_high_rc | bias_startup | 0 us (at most 5) at ff_high_rc tramp=20u; 2 values from 0 to 0 | met |
| bias | ff_high_rc | bias_ok_started | 2.12617 % (at least 1) at ff_high_rc tramp=1m; 2 values from 2.1262 to 61.016 | met |
| bias | tt_low_rc | bias_startup | 0 us (at most 5) at tt_low_rc tramp=20u; 2 values from 0 to 0 | met |
| bias | tt_low_rc | bias_ok_started | 2.521805 % (at least 1) at tt_low_rc tramp=1m; 2 values from 2.5218 to 60.624 | met |
| bias | tt_high_rc | bias_startup | 0 us (at most 5) at tt_high_rc tramp=20u; 2 values from 0 to 0 | met |
| bias | tt_high_rc | bias_ok_started | 3.926992 % (at least 1) at tt_high_rc tramp=1m; 2 values from 3.927 to 84.176 | met |
| network | ss_cold_3v6 | network_node_low | -0.332802 V (at least -0.3) at ss_cold_3v6 | missed |
| network | ss_cold_3v6 | network_node_high | 0.151998 V (at most 0.3) at ss_cold_3v6 | met |
| network | ss_cold_3v6 | network_charge | 98.59 % (at least 90) at ss_cold_3v6 | met |
| network | ff_hot_3v0 | network_node_low | -0.243964 V (at least -0.3) at ff_hot_3v0 | met |
| network | ff_hot_3v0 | network_node_high | 0.128853 V (at most 0.3) at ff_hot_3v0 | met |
| network | ff_hot_3v0 | network_charge | 96.936 % (at least 90) at ff_hot_3v0 | met |
| network | ss_low_rc | network_node_low | -0.276983 V (at least -0.3) at ss_low_rc | met |
| network | ss_low_rc | network_node_high | 0.145057 V (at most 0.3) at ss_low_rc | met |
| network | ss_low_rc | network_charge | 99.3509 % (at least 90) at ss_low_rc | met |
| network | ff_high_rc | network_node_low | -0.296121 V (at least -0.3) at ff_high_rc | met |
| network | ff_high_rc | network_node_high | 0.132063 V (at most 0.3) at ff_high_rc | met |
| network | ff_high_rc | network_charge | 97.1407 % (at least 90) at ff_high_rc | met |
| network | tt_low_rc | network_node_low | -0.291929 V (at least -0.3) at tt_low_rc | met |
| network | tt_low_rc | network_node_high | 0.142959 V (at most 0.3) at tt_low_rc | met |
| network | tt_low_rc | network_charge | 100.261 % (at least 90) at tt_low_rc | met |
| network | tt_high_rc | network_node_low | -0.2919 V (at least -0.3) at tt_high_rc | met |
| network | tt_high_rc | network_node_high | 0.142576 V (at most 0.3) at tt_high_rc | met |
| network | tt_high_rc | network_charge | 96.1903 % (at least 90) at tt_high_rc | met |
| comparator | ss_cold_3v6 | comparator_delay | 57.58 ns (at most 100) at ss_cold_3v6 | met |
| comparator | ss_cold_3v6 | comparator_recovery | 31.63 ns (at most 50) at ss_cold_3v6 | met |
| comparator | ff_hot_3v0 | comparator_delay | 62.48 ns (at most 100) at ff_hot_3v0 | met |
| comparator | ff_hot_3v0 | comparator_recovery | 38.06 ns (at most 50) at ff_hot_3v0 | met |
| comparator | ss_low_rc | comparator_delay | 59.65 ns (at most 100) at ss_low_rc | met |
| comparator | ss_low_rc | comparator_recovery | 30.8 ns (at most 50) at ss_low_rc | met |
| comparator | ff_high_rc | comparator_delay | 60.43 ns (at most 100) at ff_high_rc | met |
| comparator | ff_high_rc | comparator_recovery | 39.1 ns (at most 50) at ff_high_rc | met |
| comparator | tt_low_rc | comparator_delay | 64.04 ns (at most 100) at tt_low_rc | met |
| comparator | tt_low_rc | comparator_recovery | 35.4 ns (at most 50) at tt_low_rc | met |
| comparator | tt_high_rc | comparator_delay | 63.5 ns (at most 100) at tt_high_rc | met |
| comparator | tt_high_rc | comparator_recovery | 35.43 ns (at most 50) at tt_high_rc | met |
| rescue | ss_cold_3v6 | rescue_limit | 1.03213 mA (at least 0.5, at most 2) at ss_cold_3v6 | met |
| rescue | ss_cold_3v6 | rescue_limit_high | 0.976847 mA (at least 0.5, at most 2) at ss_cold_3v6 | met |
| rescue | ff_hot_3v0 | rescue_limit | 1.01835 mA (at least 0.5, at most 2) at ff_hot_3v0 | met |
| rescue | ff_hot_3v0 | rescue_limit_high | 0.940284 mA (at least 0.5, at most 2) at ff_hot_3v0 | met |
| rescue | ss_low_rc | rescue_limit | 0.9409 mA (at least 0.5, at most 2) at ss_low_rc | met |
| rescue | ss_low_rc | rescue_limit_high | 0.874641 mA (at least 0.5, at most 2) at ss_low_rc | met |
| rescue | ff_high_rc | rescue_limit | 1.10729 mA (at least 0.5, at most 2) at ff_high_rc | met |
| rescue | ff_high_rc | rescue_limit_high | 1.04439 mA (at least 0.5, at most 2) at ff_high_rc | met |
| rescue | tt_low_rc | rescue_limit | 1.02394 mA (at least 0.5, at most 2) at tt_low_rc | met |
| rescue | tt_low_rc | rescue_limit_high | 0.959638 mA (at least 0.5, at most 2) at tt_low_rc | met |
| rescue | tt_high_rc | rescue_limit | 1.02394 mA (at least 0.5, at most 2) at tt_high_rc | met |
| rescue | tt_high_rc | rescue_limit_high | 0.959638 mA (at least 0.5, at most 2) at tt_high_rc | met |
| start | ss_cold_3v6 | vin_ok_threshold | 2.700842 V (at most 2.9) at ss_cold_3v6 | met |
| start | ss_cold_3v6 | vin_ok_without_vref | 0.05871967 V (at most 0.3) at ss_cold_3v6 | met |
| start | ff_hot_3v0 | vin_ok_threshold | 2.486574 V (at most 2.9) at ff_hot_3v0 | met |
| start | ff_hot_3v0 | vin_ok_without_vref | 0.02548882 V (at most 0.3) at ff_hot_3v0 | met |
| start | ss_low_rc | vin_ok_threshold | 2.689982 V (at most 2.9) at ss_low_rc | met |
| start | ss_low_rc | vin_ok_without_vref | 0.05814387 V (at most 0.3) at ss_low_rc | met |
| start | ff_high_rc | vin_ok_threshold | 2.497879 V (at most 2.9) at ff_high_rc | met |
| start | ff_high_rc | vin_ok_without_vref | 0.02683648 V (at most 0.3) at ff_high_rc | met |
| start | tt_low_rc | vin_ok_threshold | 2.593542 V (at most 2.9) at tt_low_rc | met |
| start | tt_low_rc | vin_ok_without_vref | 0.0436826 V (at most 0.3) at tt_low_rc | met |
| start | tt_high_rc | vin_ok_threshold | 2.593326 V (at most 2.9) at tt_high_rc | met |
| start | tt_high_rc | vin_ok_without_vref | 0.04368261 V (at most 0.3) at tt_high_rc | met |
| thresholds | ss_cold_3v6 | threshold_fire_corners | 1.650476 V (at least 1.64, at most 1.66) at ss_cold_3v6 | met |
| thresholds | ss_cold_3v6 | threshold_separation_corners | 65.9 mV (at least 50, at most 80) at ss_cold_3v6 | met |
| thresholds | ff_hot_3v0 | threshold_fire_corners | 1.652274 V (at least 1.64, at most 1.66) at ff_hot_3v0 | met |
| thresholds | ff_hot_3v0 | threshold_separation_corners | 66.074 mV (at least 50, at most 80) at ff_hot_3v0 | met |
| thresholds | ss_low_rc | threshold_fire_corners | 1.650673 V (at least 1.64, at most 1.66) at ss_low_rc | met |
| thresholds | ss_low_rc | threshold_separation_corners | 66.101 mV (at least 50, at most 80) at ss_low_rc | met |
| thresholds | ff_high_rc | threshold_fire_corners | 1.652077 V (at least 1.64, at most 1.66) at ff_high_rc | met |
| thresholds | ff_high_rc | threshold_separation_corners | 65.795 mV (at least 50, at most 80) at ff_high_rc | met |
| thresholds | tt_low_rc | threshold_fire_corners | 1.651173 V (at least 1.64, at most 1.66) at tt_low_rc | met |
| thresholds | tt_low_rc | threshold_separation_corners | 65.9 mV (at least 50, at most 80) at tt_low_rc | met |
| thresholds | tt_high_rc | threshold_fire_corners | 1.650876 V (at least 1.64, at most 1.66) at tt_high_rc | met |
| thresholds | tt_high_rc | threshold_separation_corners | 65.8 mV (at least 50, at most 80) at tt_high_rc | met |
| ctrl | ss_cold_3v6 | ctrl_first_fire | 1.96463 ns (at most 5) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_alternation | 0 (at most 0) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_lockups | 0 (at most 0) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_sweep | 0 (at most 0) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_sweep_edge | 1 (at least 1) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_lone_pulse | 1 (at least 1, at most 1) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_reset_stray | 0 (at most 0) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_reset_cut | 0.98923 ns (at most 3) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_pulse | 42.2463 ns (at least 14, at most 60) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_pulse_short | 99.6086 % (at least 95) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_pulse_long | 108.232 % (at most 110) at ss_cold_3v6 | met |
| ctrl | ss_cold_3v6 | ctrl_rearm_steady | 1.67665 % (at most 5) at ss_cold_3v6 | met |
| ctrl | ff_hot_3v0 | ctrl_first_fire | 0.815004 ns (at most 5) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_alternation | 0 (at most 0) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_lockups | 0 (at most 0) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_sweep | 0 (at most 0) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_sweep_edge | 1 (at least 1) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_lone_pulse | 1 (at least 1, at most 1) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_reset_stray | 0 (at most 0) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_reset_cut | 0.537595 ns (at most 3) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_pulse | 15.0101 ns (at least 14, at most 60) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_pulse_short | 98.987 % (at least 95) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_pulse_long | 103.183 % (at most 110) at ff_hot_3v0 | met |
| ctrl | ff_hot_3v0 | ctrl_rearm_steady | 0.891288 % (at most 5) at ff_hot_3v0 | met |
| ctrl | ss_low_rc | ctrl_first_fire | 1.96456 ns (at most 5) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_alternation | 0 (at most 0) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_lockups | 0 (at most 0) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_sweep | 0 (at most 0) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_sweep_edge | 1 (at least 1) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_lone_pulse | 1 (at least 1, at most 1) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_reset_stray | 0 (at most 0) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_reset_cut | 1.06046 ns (at most 3) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_pulse | 42.1661 ns (at least 14, at most 60) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_pulse_short | 99.9835 % (at least 95) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_pulse_long | 107.764 % (at most 110) at ss_low_rc | met |
| ctrl | ss_low_rc | ctrl_rearm_steady | 1.59142 % (at most 5) at ss_low_rc | met |
| ctrl | ff_high_rc | ctrl_first_fire | 0.815144 ns (at most 5) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_alternation | 0 (at most 0) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_lockups | 0 (at most 0) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_sweep | 0 (at most 0) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_sweep_edge | 1 (at least 1) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_lone_pulse | 1 (at least 1, at most 1) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_reset_stray | 0 (at most 0) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_reset_cut | 0.526767 ns (at most 3) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_pulse | 14.9432 ns (at least 14, at most 60) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_pulse_short | 99.3278 % (at least 95) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_pulse_long | 103.923 % (at most 110) at ff_high_rc | met |
| ctrl | ff_high_rc | ctrl_rearm_steady | 1.0381 % (at most 5) at ff_high_rc | met |
| ctrl | tt_low_rc | ctrl_first_fire | 1.20764 ns (at most 5) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_alternation | 0 (at most 0) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_lockups | 0 (at most 0) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_sweep | 0 (at most 0) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_sweep_edge | 1 (at least 1) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_lone_pulse | 1 (at least 1, at most 1) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_reset_stray | 0 (at most 0) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_reset_cut | 0.718697 ns (at most 3) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_pulse | 23.1879 ns (at least 14, at most 60) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_pulse_short | 99.3536 % (at least 95) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_pulse_long | 105.592 % (at most 110) at tt_low_rc | met |
| ctrl | tt_low_rc | ctrl_rearm_steady | 1.33147 % (at most 5) at tt_low_rc | met |
| ctrl | tt_high_rc | ctrl_first_fire | 1.20764 ns (at most 5) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_alternation | 0 (at most 0) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_lockups | 0 (at most 0) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_sweep | 0 (at most 0) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_sweep_edge | 1 (at least 1) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_lone_pulse | 1 (at least 1, at most 1) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_reset_stray | 0 (at most 0) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_reset_cut | 0.69106 ns (at most 3) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_pulse | 23.1714 ns (at least 14, at most 60) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_pulse_short | 99.4215 % (at least 95) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_pulse_long | 105.352 % (at most 110) at tt_high_rc | met |
| ctrl | tt_high_rc | ctrl_rearm_steady | 1.49265 % (at most 5) at tt_high_rc | met |

1 of the cases above failed or missed a row
