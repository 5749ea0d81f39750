# Model

maevolt/model.py describes the converter by its charge balance. The rail falls at a slope set by the load, crosses the fire threshold, and one comparator delay later a network fires and lifts the rail by the charge of one transfer over the rail's capacitance. The rail's mean is the middle of that sawtooth.

## Equations

- Charge a transfer: q = k · 3 C_f (V_IN − 1.5 V_OUT), where the network rests in series across the rail and fires in parallel from VIN to VOUT. k is the share of the slow-limit charge that a pulse of T_p moves.
- Output resistance: R_SSL = 2 / (9 C_f f) in the slow limit, R_FSL = τ / (4.5 C_f D) in the fast limit with duty D = f T_p, and R_out = R_SSL / (1 − exp(−T_p/τ)) between them. τ follows from k.
- Undershoot below the static threshold when the transfer starts: a √s + s t_fire at rail slope s. The square root is the delay of a comparator whose front end integrates a ramp of overdrive. a is found from the comparator bench's two ramps (1 mV/us and 0.1 mV/ns), and the static threshold from the thresholds bench's 5 mV/us ramp.
- Hysteretic regime: f = (I_load + I_rail) / (q − E_ctrl/V), V_low = V_static − undershoot, and mean = V_low + q / 2C − s T_p / 2, with C the reservoir plus both resting series stacks (C_f / 2 each).
- Back to back, when 1/f would be shorter than T_r: f = 1/T_r and the rail sags to where q carries the load. Below V_R the rescue switch carries the rest, up to its limit.
- Input power: V_IN (f (r_sw q + q_drive) + I_Q,IN + I_rescue), where r_sw is the input charge through the switches over the output charge (2/3 when ideal) and q_drive the level shifter, phase order and driver charge.

## Parameters

The model bench (`model`, a command bench in signoff/maevolt.toml, python3 -m maevolt.model_bench) simulates the blocks at the corner through the corner's header and the netlist that signoff gives it, builds the parameters, and then simulates the whole circuit at 100 uA. Nothing is read from another bench's run.

| Parameter | Block run |
|---|---|
| V_F, V_R | thresholds bench deck: bias, divider, both comparators and start-up on a forced rail |
| a | comparator bench deck: trip point on a slow ramp, delay on a fast one |
| T_p, T_r, E_ctrl | controller bench deck and its post-processing (T_r back to back) |
| I_rescue | rescue bench deck, current at a 1.6 V rail |
| k, r_sw, q_drive, t_fire, C_f | network bench deck at 3.0, 3.3 and 3.6 V, with the pulse set to the controller's T_p and the rail at V_F, 6 transfers |
| I_Q,IN, I_rail, C | benches/model/quiescent.sp: the top level with the rail held at 1.68 V at 3.0, 3.3 and 3.6 V, and the reservoir alone on a ramp |

The thresholds, comparator and controller runs are made at the corner's own V_IN. The network and static currents are interpolated between the three supplies.

## Results

From `make model-records` on 2026-12-24 (the record in doc/model_records.md). The figures of the CI run are in the README and the datasheet.

| Point | Model mean (V) | Transistors (V) | Error (mV) | Model efficiency (%) | Transistors (%) | At 3.0 V (%) |
|---|---|---|---|---|---|---|
| tt | 1.6578 | 1.6570 | 0.77 | 59.8 | 58.9 | 61.1 |
| ss_cold | 1.6532 | 1.6523 | 0.91 | 64.5 | 63.2 | 64.5 |
| ff_hot | 1.6621 | 1.6625 | 0.45 | 53.2 | 52.7 | 55.3 |
| tt, -40 C | 1.6578 | 1.6565 | 1.26 | 60.7 | 59.8 | 62.2 |
| tt, 85 C | 1.6578 | 1.6574 | 0.44 | 58.9 | 57.9 | 59.9 |

The model's ripple reads 3 to 4 mV above the transistors' (24.5 against 20.9 mV at tt), since it takes each transfer's charge as one step of the rail. Its transfer interval agrees within 2 % at tt and ff_hot and reads 17 % long at ss_cold, where the transistors fire more often than the charge of the network bench accounts for. That difference is not explained yet, and it does not reach the mean, which agrees within 0.9 mV there. The model's efficiency reads about one point high at every point.

The stretch row on efficiency at 3.0 V and 100 uA (65 %) is missed everywhere: 55.3 to 64.5 %. At 3.0 V the 2/3 ratio alone allows 82.5 %, and the network's drives (about 15 pJ a transfer), the controller (3.4 pJ) and the no-load current (about 4 uA from VIN) take the rest.

## Noise

ngspice has no periodic noise analysis, so the comparator's noise is an estimate. benches/model/noise.sp finds the rail at which the gain stage sits at half of VIN, and runs .noise (without KLU) from the rail source to the input stage's output. The output noise from 1 Hz to 1 GHz over the front end's gain at 1 Hz gives 94 to 127 uV rms at the rail over the five points above, small against the 2.4 mV hysteresis and the 6.7 mV mismatch sigma of the fire threshold.

## CPU time

The model bench takes 285 to 366 s a point on one thread (nine block runs and the whole-circuit run, each well under six minutes).
