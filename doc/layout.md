# Drawn flying-capacitor network

One mv_network is drawn in Magic by layout/mv_network.tcl, with the placement and wiring procedures in layout/draw.tcl. Every device comes from the kit's generators (`magic::gencell`): the g5v0d10v5 transistors with their own guard rings and the cap_mim_m3_1 unit. There is no router. Each wire is a rectangle placed by the script, and the script refuses a channel or riser whose nets come too close. `make layout` writes build/layout/mv_network.gds in about 3 s, and no GDS is committed.

![mv_network layout](mv_network_layout.png)

The picture is generated from the built GDS by scripts/layout_png.py (`make layout-png`).

## Floorplan

The cell is 182.2 um by 176.4 um (32,140 um²).

- C1 and C2 fill the left 138.7 um. Each is 20 units of 24.85 um by 19.85 um in 5 columns and 4 rows at a pitch of 28.0 um by 21.5 um. C2 is placed below C1 as its mirror image about y = 88.2 um.
- The top plates are metal4. In each column a wide metal4 bridge joins a unit to the next, and the row nearest the middle lands on its spine. The t2 and t1 spines run side by side between the arrays (y = 85.0 to 88.0 um and 88.4 to 91.4 um).
- Each bottom plate is one sheet of metal3 under its 20 units, so the units' own metal4 bottom-plate straps are left unconnected.
- The power switches stand at the right end of the spines in two rows that mirror each other: S6, S3, S1 and S5 above the spines, S7, S4 and S2 below. Every source and drain stripe carries a metal2 strap over its whole length. Straps on the capacitor node leave towards the spines and the others towards the outside, where each set lands on a metal2 and metal3 bar.
- S6 reaches t2 on metal5 across the t1 spine.
- Three logic bands stand above the upper switch row: the switch drivers first, then the phase order logic, then the level shifter with the request and sense inverters. The drivers take the band nearest the switches to keep the gate nets short.
- The gate nets g12, g34, g5 and g67 run from the switch rows to the driver band on metal2 lanes at the right. Metal4 risers carry them and the other shared nets (d12, d34, d5, d67, request2, g5_n) between the bands.
- vss comes in on a metal4 spine and vin on a metal5 spine at the right edge. vout is a metal4 rail along each switch row, joined at the right end.

| Port | Layer | Label at (um) |
|---|---|---|
| vin | metal5 | 181.2, 170.7 |
| vout | metal4 | 171.9, 88.2 |
| vss | metal4 | 178.4, 153.7 |
| fire | metal2 | 175.6, 176.2 |
| run | metal2 | 176.6, 176.2 |

## Matching

The two capacitors must hold equal charge in the series phase, so C1 and C2 are drawn as exact mirror images with the same units, bridges and spines. The extracted wiring agrees to within 1 % (t1 1023.8 fF against t2 1015.2 fF, b1 1157.8 fF against b2 1157.5 fF). S1 and S2, and S3 and S4, are drawn with the same generator parameters and the same procedure, mirrored, so their straps, bars and gate risers are the same length.

Two differences are intended. S6 is one finger and S7 two, as in the schematic, and only t2 crosses to S6 on metal5. The logic is not matched, since no figure depends on it.

## Sign-off results

All figures in this section come from `signoff run signoff/mv_network.toml` (run folder signoff2), which ended in SIGNOFF PASS. The network bench runs on the extracted netlist at each corner.

| Check | Result | CPU (s) |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation | 21.7 |
| LVS, Magic extraction and netgen | 59 devices and 5 ports match | 4.0 |
| Extraction, capacitance only | 2,795 fF of wiring | 3.7 |
| Row network_charge at tt | 98.34 % | 18.3 |
| Row network_charge at ss_cold | 95.09 % (worst) | 19.3 |
| Row network_charge at ff_hot | 100.93 % | 19.6 |
| Fault t1_spine_via | caught by LVS | 10.3 |

The DRC, LVS and extraction times were taken in separate runs with `--only` (run folders only_drc, only_lvs and only_pex), the fault's in run folder fault1. The bench times are ngspice's own analysis times. The whole run took 90 s of CPU and 51 s of wall time on two cores, and the layout build takes 2.7 s. This is about 1.6 of the 180 CPU minutes that CI allows.

The same extracted netlist gives these node figures on the network bench, which the rows of signoff/maevolt.toml hold:

| Corner | node_min_v (V) | node_above_vin_v (V) | t_ctrl_ns |
|---|---|---|---|
| tt | -0.292 | 0.143 | 5.53 |
| ss_cold | -0.277 | 0.145 | 5.97 |
| ff_hot | -0.296 | 0.132 | 5.17 |

Note that node_min_v lies only 4 mV inside its limit of -0.3 V at ff_hot. The wiring of the four gate nets deepens the dip by about 40 mV at tt (-0.253 V without it, run folder attrib2), most likely through the 5.1 fF that g34 couples to each bottom plate.

## Extracted capacitances

The capacitances that matter are those of the flying-capacitor plates and of the nets that swing from 0 to vin in every transfer. The table lists each net's total wiring capacitance to all other nets, with the estimate that the schematic carried before the layout existed.

| Net | Extracted (fF) | Main coupling | Former estimate (fF) |
|---|---|---|---|
| b1, b2 | 1157.8, 1157.5 | 957.6 to t1 or t2, 165 and 170 to vss | 200 |
| t1, t2 (apart from b1, b2) | 66.2, 57.6 | vss, vin, each other | 45, 30 |
| g34 | 70.2 | 19.6 to vout, 10.6 to g67, 8.9 to vss | 20 |
| g12 | 44.3 | vin, vss, g34 | 20 |
| g67 | 43.5 | vss, g34 | 10 |
| g5 | 23.0 | vss | 10 |
| d12, d34, d5, d67 | 12.6 to 14.1 | the first driver stage, vss | 3 |
| request2 | 17.3 | vss, phase logic | 8 |

Much of the gate wiring lies inside the generated devices. A 10-finger S3 extracted alone has 7.8 fF between its poly fingers and its source and drain stripes, about half on each side, so the lanes and tracks can only trim the rest.

The 957.6 fF between each pair of plates is mostly an artefact of the kit's Magic rules. They keep the MIM top plate on its own plane, so the unit's metal4 over the top plate is extracted as coupling to the metal3 bottom plate, beside the kit's MIM device that already models that area. One unit extracted alone gives 43.8 fF of it (run folder mim), and a bare metal4 plate of the unit's size over metal3 gives 46.9 fF. The 20 units account for 876 fF and the bridges for the rest. This adds about 4.8 % to C_f in every simulation of the extracted netlist, which raises network_charge. Without these capacitors network_charge reads 94.39 % at tt and 91.88 % at ss_cold (run folder attrib2). The sign-off extraction is not ours to change, so the rows are judged with them.

## Energy on the whole circuit

The whole circuit was run with the extracted network in both instances and with the schematic network. Both runs use `signoff sim signoff/maevolt.toml regulation --corner tt --at iload=100u --samples 0`, the second with `--schematic`.

| Figure | Extracted (reg_tt2) | Schematic (reg_tt_schematic) |
|---|---|---|
| Rail mean (V) | 1.6575 | 1.6574 |
| Ripple (mV) | 21.46 | 20.54 |
| Input power (uW) | 306.4 | 294.4 |
| Efficiency (%) | 54.10 | 56.30 |
| Mean time a transfer (us) | 0.434 | 0.422 |
| CPU (s) | 196 | 239 |

CPU times on this shared machine vary with its load. An earlier extracted run, beside the schematic run, took 284 s. These runs still had the first controller with its delay chain (8.1 pJ a transfer). With the latch-pair controller the efficiency at 100 uA and tt on the extracted network is the README's figure, from the CI run.

Two more whole-circuit cases on the extracted network keep their rows:

| Case (run folder) | Rail mean (V) | Ripple (mV) | Re-arm margin (ns) | CPU (s) |
|---|---|---|---|---|
| ss_cold, 200 uA (reg_ss_200u) | 1.6495 | 11.98 | 16.6 | 205 |
| ff_hot, 10 uA (reg_ff_10u) | 1.6662 | 31.41 | 29.8 | 226 |

The schematic no longer carries wire loads, so it reads higher than the 55.01 % of the schematic with estimated loads. The extracted network misses the efficiency row (55 %) by 0.9 points. Reaching 57 % at 100 uA needs 15.6 uW less input power, which is about 6.8 pJ a transfer at 2.3 M transfers/s.

To find where the extra energy goes, we ran the network bench at tt on copies of the extracted netlist with groups of wiring capacitors left out (run folder attrib2). The clean measure is the input charge beyond two thirds of the output charge, qin_pc - 2/3 dq_pc, since an ideal 3:2 network draws exactly that much. The bench's own qin_drive_pc is not used here, because it takes the flying-capacitor charge at the nominal C_f and so books the overlap artefact above as drive.

| Wiring left in | Extra input charge (pC a transfer) | t_ctrl_ns |
|---|---|---|
| none (the schematic) | 2.85 | 2.90 |
| plates only | 3.37 | 2.98 |
| plates and logic, no gate nets | 3.76 | 4.06 |
| plates and gate nets, no logic | 4.07 | 4.33 |
| all but the overlap artefact | 4.60 | 5.53 |
| all | 4.60 | 5.53 |

The extracted network draws 1.75 pC (5.8 pJ) a transfer more than the schematic. About 0.84 pC goes into the wiring of the four gate nets, 0.54 pC into the logic nets, and 0.52 pC into the plates' parasitics, mostly the bottom plates to the substrate. The groups overlap a little, since slower edges in the logic also add crowbar current in the driver stages. The drive then comes to about 13.8 pJ a transfer against the 10 pJ of the power budget. At 2.3 M transfers/s the 5.8 pJ accounts for the 12 uW that separates the two whole-circuit runs.
