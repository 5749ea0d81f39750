# Drawn flying-capacitor network

One mv_network is drawn in Magic by layout/mv_network.tcl, with the placement, channel and wiring procedures in layout/draw.tcl. Every device comes from the kit's generators (`magic::gencell`): the g5v0d10v5 transistors with their own guard rings and the cap_mim_m3_1 unit. There is no router. Each wire is a rectangle placed by the script, the script assigns the channel tracks of the logic itself, and it refuses a channel or riser whose nets come too close. `make layout` writes build/layout/mv_network.gds in about 3 s, and no GDS is committed.

![mv_network layout](mv_network_layout.png)

The picture is generated from the built GDS by scripts/layout_png.py (`make layout-png`).

## Floorplan

The cell is 216.4 um by 205.4 um (44,450 um²).

- C1 and C2 fill the left 138.7 um. Each is 20 units of 24.85 um by 19.85 um in 5 columns and 4 rows at a pitch of 28.0 um by 21.5 um. C2 is placed below C1 as its mirror image about y = 88.2 um.
- The top plates are metal4. In each column a wide metal4 bridge joins a unit to the next, and the row nearest the middle lands on its spine. The t2 and t1 spines run side by side between the arrays (y = 85.0 to 88.0 um and 88.4 to 91.4 um), both to x = 194.2 um.
- Each bottom plate is one sheet of metal3 under its 20 units, so the units' own metal4 bottom-plate straps are left unconnected.
- The switches stand at the right end of the spines in two rows that mirror each other. The upper row holds S9, S6, S6P, S3, W3B, W3A, S1, S5 and S5N, the lower row S7, S10, S4, S2 and S8. Every source and drain stripe carries a metal2 strap over its whole length. Straps on the capacitor node leave towards the spines and the others towards the outside, where each set lands on a metal2 and metal3 bar.
- S6 and S6P reach t2 on metal5 across the t1 spine.
- W3B and W3A stand beside S3 and set its well. Their n-wells merge with that of S3, and the three rings are joined in metal1. W3A takes the well on its inner bar, where the inner band is free of b1 and t1.
- The nfet rings reach vss in pairs across the spines (S9 through S7, S6 through S10, S5N through S8), and S10 and S8 go down to the vss rail below the lower vout rail. The ring of S6P reaches the vin rail of the first logic band.
- Five logic bands stand above the upper switch row, each a row of devices on either side of a channel. The drivers of S1 to S7 take the first band and the phase order of the 2/3 mode the second. The third holds the other drivers and the first steps of the 1/3 order, the fourth the rest of that order and the mode inverters, and the fifth the requests, the gate of W3A and the level shifter. Neighbouring bands share a rail, and the first band's lower row stands on vin.
- Nets share a channel track where their runs do not overlap. Where a stub from the lower row and a stub from the upper row meet at one x, the lower row's net takes the lower track. A net used in more than one band rises on metal4 at the free position nearest the mean of its pins.
- The switch gates and the three inputs from the top edge run on 14 metal2 lanes at a pitch of 1.2 um right of the switches. Every band that uses a gate net reaches its lane, and no switch gate is used above the fourth band.
- The level shifter's input pfet sits on vlogic at the left end of the fifth band's lower row, 2.8 um from the vin rail and more than 2 um from the vin well.
- vss comes in on a metal4 spine and vin on a metal5 spine at the right edge. vout is a metal4 rail along each switch row, joined at the right end.

| Port | Layer | Label at (um) |
|---|---|---|
| vin | metal5 | 215.4, 204.9 |
| vout | metal4 | 195.9, 88.2 |
| vlogic | metal1 | 136.4, 186.7 |
| vss | metal4 | 212.6, 204.9 |
| fire | metal2 | 210.6, 205.2 |
| run | metal2 | 208.2, 205.2 |
| third | metal2 | 209.4, 205.2 |

The ports are numbered in the order of the schematic's subcircuit (vin vout vlogic vss fire run third), which the extracted netlist keeps.

## Matching

The two capacitors must hold equal charge in the series phase of the 2/3 mode and in the rest phase of the 1/3 mode, so C1 and C2 are drawn as exact mirror images with the same units, bridges and spines. The extracted wiring agrees to within 1.3 % (t1 1035.9 fF against t2 1041.6 fF, b1 1182.0 fF against b2 1167.3 fF).

S1 and S2, and S3 and S4, are drawn with the same generator parameters and the same procedure, mirrored, so their straps, bars and gate risers are the same length. The 1/3 mode rests with C1 across the rail through S5N and S9 and with C2 through S8 and S7, so S5N and S8, and S9 and S7, are mirrored pairs in the same way.

The other differences are intended. S6 is one finger beside the four of S6P, S10 stands under them, and W3B and W3A have no partner in the lower row. The logic is not matched, since no figure depends on it.

## Sign-off results

All figures in this section come from `signoff run signoff/mv_network.toml -j 2` (run folder signoff), which ended in SIGNOFF PASS. The network bench runs on the extracted netlist at each corner.

| Check | Result | CPU (s) |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation | 15 |
| LVS, Magic extraction and netgen | 181 devices, 91 nets and 7 ports match | 10 |
| Extraction, capacitance only | 3,518 fF of wiring | 10 |
| Row network_charge at tt | 98.22 % | 57.7 |
| Row network_charge at ss_cold | 95.22 % (worst) | 49.0 |
| Row network_charge at ff_hot | 100.75 % | 71.3 |
| Fault t1_spine_via | caught by LVS | 12 |

The check times are the wall times that signoff prints, and the bench times are ngspice's own analysis times. The whole run took 2 minutes 24 s of wall time on two cores.

The same extracted netlist gives these figures on the network bench, whose node rows signoff/maevolt.toml holds:

| Corner | node_min_v (V) | node_above_vin_v (V) | t_ctrl_ns | S3 well below max(b1, vout) (V) |
|---|---|---|---|---|
| tt | -0.249 | 0.122 | 7.08 | 0.40 |
| ss_cold | -0.241 | 0.123 | 7.58 | 0.33 |
| ff_hot | -0.256 | 0.117 | 6.72 | 0.45 |

The last column is the bench's well_forward_v. S3's gate couples into its well as it falls, and W3A holds the well within about the 0.41 V by which b1 already rises above vout at the start of each transfer (forward_max_v). W3A is four fingers wide for this reason. With one finger of 10 um the well fell 0.73 V below vout at tt.

The 1/3 bench (benches/network_third.sp) on the same netlist at tt, run by `signoff sim signoff/maevolt.toml network_third --corner tt` (run folder e13_f):

| Figure | Value |
|---|---|
| Charge a transfer against 1.5 C_f (V_IN - 3 V_OUT), rail at 0.90 V | 95.40 % |
| Lowest and highest node in 1/3 transfers | -0.041 V (b2 -0.036 V) and V_IN + 0.040 V |
| Lowest and highest node through the steps of the mode in fire phases | -0.050 V and V_IN + 0.147 V |
| S3 well below max(b1, vout), 1/3 transfers and the step back | 0.26 V |
| Drive charge from VIN a transfer | 4.93 pC (16.3 pJ) |
| CPU | 38 s |

## Extracted capacitances

The capacitances that matter are those of the flying-capacitor plates and of the nets that swing from 0 to vin in every transfer. The table lists each net's total wiring capacitance to all other nets.

| Net | Extracted (fF) | Main coupling |
|---|---|---|
| b1, b2 | 1182.0, 1167.3 | 961 to t1 or t2, 172 to vss |
| t1, t2 (apart from b1, b2) | 74.6, 81.0 | vss, each other |
| g34 | 80.5 | 18.9 to vout, 12.3 to vss |
| g1, g2 | 60.7, 41.1 | vss, vin, each other |
| g6, g7 | 65.3, 64.0 | vss, the neighbouring lanes |
| g5 | 34.5 | g6, vss |
| g6p, g10 | 57.1, 61.2 | 12.7 to each other, vss |
| g9, g58 | 47.3, 34.2 | vss |
| w3 | 58.2 | 28.9 to vss, 16.9 to vout |

The 961 fF between each pair of plates is mostly an artefact of the kit's Magic rules, as in the first layout. They keep the MIM top plate on its own plane, so the unit's metal4 over the top plate is extracted as coupling to the metal3 bottom plate, beside the kit's MIM device that already models that area. This adds about 4.8 % to C_f in every simulation of the extracted netlist, which raises network_charge.

The sign-off extraction is not ours to change, so the rows are judged with these capacitors, and signoff/pending keeps the item as a fault of the tool. `make network-nomim` stands in for a clean extraction: scripts/network_nomim.py takes 43.8 fF for each MIM unit (the figure of one unit extracted alone) out of each plate pair's coupling in the extracted netlist, which leaves about 85 fF of each 961 fF, and the network bench runs on the result at the three corners. On this layout it gave the figures below (build/records/nomim, run after the clean-clone CI run at 3f008a6, whose own network bench gives the first column of each pair).

| Corner | network_charge with / without (%) | Drive charge with / without (pC a transfer) | Drive energy with / without (pJ a transfer) |
|---|---|---|---|
| tt | 98.21 / 94.63 | 7.07 / 5.74 | 23.3 / 18.9 |
| ss_cold | 95.21 / 92.28 | 5.98 / 4.99 | 17.9 / 15.0 |
| ff_hot | 100.75 / 96.39 | 8.24 / 6.63 | 29.7 / 23.9 |

The charge row holds at every corner without the duplicate coupling, with at least 2.3 points of margin over 90 %.

## Energy a transfer

The layout costs more drive energy than the schematic in both modes, mostly in the wiring of the logic and the gate nets. The clean measure is the input charge beyond the ideal network's, which is qin_pc less 2/3 dq_pc in the 2/3 mode and less 1/3 dq_pc in the 1/3 mode. The runs below are the network benches at tt, on copies of the extracted netlist with groups of wiring capacitors left out.

| Wiring left in | 2/3 mode (pC a transfer) | 1/3 mode (pC a transfer) |
|---|---|---|
| none | 3.09 | 2.09 |
| plates and supplies only | 3.50 | 2.53 |
| all | 5.64 | 5.25 |

The drawn network with seven switches drew 4.60 pC a transfer beyond the ideal in the 2/3 mode on the same bench (run folder n23_head_ext), so the 2/3 mode now costs about 1.0 pC (3.4 pJ) a transfer more. Most of it is wiring of the gate nets. S1 and S2, and S6 and S7, no longer share a gate net, and each of the four nets has its own lane and tracks. In the 1/3 mode the logic and gate wiring adds 2.7 pC (9.0 pJ) a transfer to the 2.5 pC that the devices and plates cost. The largest single items are the seven gate nets that switch in that mode, at 0.4 to 0.7 pJ each.
