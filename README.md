# Maevolt

Maevolt is a clockless 2/3 step-down switched-capacitor converter in SKY130, drawn at transistor level. It holds a 1.65 V always-on rail for a microcontroller at 0 to 200 uA from a 3.0 to 3.6 V cell.

Two identical flying-capacitor networks rest in their series phase between the rail and ground. A continuous-time comparator watches the divided rail. While the rail is below 1.650 V the controller fires the networks in turn, each for one transfer pulse T_p, and disarms itself for T_r = 3 T_p after every fire. There is no oscillator: at light load each crossing of the threshold fires exactly one transfer, and at heavy load the transfers run back to back at one per T_r. A second comparator at 1.600 V turns on a PMOS rescue switch from the input, limited to about 1 mA, which catches overload and brings the rail up from cold. The controller is held in reset until the rail first crosses 1.600 V.

## Block diagram

```
 VIN ─┬────────────┬──────────────┬─────────────────┬──────────────┐
      │            │              │                 │              │
   mv_bias ──ib──► mv_comparator  mv_comparator    mv_network A/B  mv_rescue
      │ bias_ok    (fire)         (rescue)          ▲ fire_a/_b    ▲ rescue_on_n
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

RESULTS_TABLE

## Blocks

| Cell | Supply | Content |
|---|---|---|
| mv_network | VIN, VOUT | level shifter, phase order, switch drivers, S1 to S7, two 20 pF flying capacitors |
| mv_rescue | VIN | current-limited PMOS mirror output, about 1 mA |
| mv_comparator | VIN, VOUT | PMOS-input continuous-time comparator with a copy of its output on VOUT |
| mv_divider | VOUT | 44 res_high_po units, taps at 32/44 and 33/44, MIM-compensated |
| mv_bias | VIN | beta multiplier with res_high_po and start-up |
| mv_start | VIN, VOUT | VIN and VREF detectors, settling delay, start latch, rescue enable, rst_n down-shifter |
| mv_outcap | none | 2 nF of cap_mim_m3_1 |
| mv_ctrl | VOUT | toggle and delay chain, SystemVerilog synthesised to sky130_fd_sc_hd cells |
| mv_delay_stage | VOUT | one clkdlybuf4s50_1 with a 100 fF MIM load, the stage of the controller's chain |

The top level `maevolt` (cells/maevolt.spice) has the ports vin, vss, vout and vref. Every bench feeds VREF through 10 kOhm.

## Running

The project needs the sign-off command `signoff`, ngspice 45, Yosys, the sky130A PDK under `$PDK_ROOT`, and Python 3 with NumPy and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make run` | synthesises the controller and runs the regulation bench at the typical corner, printing its figures |
| `make sim BENCH=loadstep CORNER=ss_cold` | one bench at one corner |
| `make test` | the tests as CI runs them: pytest, then `signoff run` on each configuration in signoff/, then the open items |

`.ci/run` installs what the tests use and calls `make test`.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file; mv_divider.spice is typed out by scripts/gen_divider.py |
| rtl/ | the controller in SystemVerilog |
| scripts/ | the Yosys script and the converter that writes build/ctrl/mv_ctrl.spice, the divider generator |
| benches/ | ngspice decks |
| maevolt/ | the measurements that .meas cannot make (edge counts, settling), used as post-processing |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | the design review table and a note for each design failure met |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
