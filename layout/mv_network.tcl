source [file join [file dirname [file normalize [info script]]] draw.tcl]

drc off
cellname create mv_network
load mv_network -silent

# FLOORPLAN
# C2 fills the lower left, C1 the upper left, mirrored about y = 88.2. The two top-plate spines run
# between them, with the switches in two rows at their right ends. The logic bands stand above the
# switches, the drivers nearest, and the gate nets reach them on the lanes at the right.

set unit_pitch_x 28.0
set unit_pitch_y 21.5
set c2_near 74.625                 ;# centre of C2's unit row next to its spine
set c1_near 101.775                ;# centre of C1's unit row next to its spine
set array_right 138.71
set middle 88.2

proc mirror {y} {
    global middle
    expr {2 * $middle - $y}
}

# FLYING CAPACITORS
# One generator unit, repeated. Each unit's top plate (metal4) joins the unit above and below it
# through a wide bridge, and the lowest (C1) or highest (C2) row reaches its spine. The bottom plates
# are one sheet of metal3, so the units' own metal4 bottom-plate straps are left unconnected.

proc capacitor {name near step spine_edge} {
    global unit_pitch_x unit_pitch_y unit_cell
    set rows {}
    for {set k 0} {$k < 4} {incr k} {
        lappend rows [expr {$near + $step * $k * $unit_pitch_y}]
    }
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {13.355 + $j * $unit_pitch_x}]
        foreach y $rows k {0 1 2 3} {
            getcell $unit_cell child 0 0 parent [grid $x]um [grid $y]um
            identify ${name}_${j}_${k}
        }
        for {set k 0} {$k < 3} {incr k} {
            set y0 [expr {min([lindex $rows $k], [lindex $rows [expr {$k + 1}]])}]
            set y1 [expr {max([lindex $rows $k], [lindex $rows [expr {$k + 1}]])}]
            rect metal4 [expr {$x - 12.5}] [expr {$y0 + 9.0}] [expr {$x + 11.0}] [expr {$y1 - 9.0}]
        }
        rect metal4 [expr {$x - 12.5}] [expr {$near - 9.0 * $step}] [expr {$x + 11.0}] $spine_edge
    }
    set low [expr {min([lindex $rows 0], [lindex $rows end]) - 10.125}]
    set high [expr {max([lindex $rows 0], [lindex $rows end]) + 10.125}]
    rect metal3 0 $low [expr {4 * $unit_pitch_x + 26.71}] $high
}

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 24.85 l 19.85 nx 1 ny 1
select cell unit
set unit_cell [instance list celldef unit]
delete

capacitor xc2 $c2_near -1 85.0
capacitor xc1 $c1_near 1 91.4

# TOP-PLATE SPINES
# Both spines run to the last switch, so that they are the same length.
set spine_end 194.2
rect metal4 0 85.0 $spine_end 88.0          ;# t2
rect metal4 0 88.4 $spine_end 91.4          ;# t1

# SWITCHES
# Every stripe of a switch carries a metal2 strap over its whole length. Straps of one terminal leave
# towards the middle (the capacitor side) and those of the other towards the outside, where each
# lands on a metal2 and metal3 bar. The gate contacts face the outside and rise in metal1.

set upper_y 97.5
set lower_y [mirror $upper_y]
set inner_bar {89.0 91.4}
set outer_bar {103.3 105.3}

proc strap {name stripe edge} {
    set x [lindex [dev $name stripes] $stripe]
    stripe_via $name $stripe
    set low [expr {[dev $name low] - 0.05}]
    set high [expr {[dev $name high] + 0.05}]
    if {$edge > $high} {
        rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $edge
    } else {
        rect metal2 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] $high
    }
}

proc bar {x0 x1 band} {
    lassign $band y0 y1
    rect metal2 $x0 $y0 $x1 $y1
    rect metal3 $x0 $y0 $x1 $y1
    via via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

proc flip {band} {
    lassign $band y0 y1
    list [mirror $y1] [mirror $y0]
}

# One switch: the even stripes go outwards, the odd ones inwards. Stripes listed in skip get no strap,
# and only the bars named in bars are drawn.
proc power_switch {name type w nf x face sides {skip {}} {bars {inner outer}}} {
    global upper_y lower_y inner_bar outer_bar
    set y [expr {$face eq "up" ? $upper_y : $lower_y}]
    set inner [expr {$face eq "up" ? $inner_bar : [flip $inner_bar]}]
    set outer [expr {$face eq "up" ? $outer_bar : [flip $outer_bar]}]
    set options {}
    foreach side $sides {
        lappend options viag$side 100
    }
    mos $name $type $w 0.5 $nf $x $y $face {*}$options
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i in $skip} {
            continue
        }
        if {$i % 2 == 0} {
            strap $name $i [lindex $outer [expr {$face eq "up" ? 0 : 1}]]
        } else {
            strap $name $i [lindex $inner [expr {$face eq "up" ? 1 : 0}]]
        }
    }
    if {$nf > 1} {
        gate_bar $name
    }
    set stripes [dev $name stripes]
    set x0 [expr {[lindex $stripes 0] - 0.13}]
    set x1 [expr {[lindex $stripes end] + 0.13}]
    if {"outer" in $bars} {
        bar $x0 $x1 $outer
    }
    if {"inner" in $bars} {
        bar $x0 $x1 $inner
    }
    return [list $x0 $x1 $inner $outer]
}

# Metal1 riser from a switch's gate bar to its track, then up to metal3.
proc riser {name track} {
    set x [lindex [dev $name gates] 0]
    set pad [dev $name pad]
    rect metal1 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] $track
    via_at via1 $x $track
    via_at via2 $x $track
    return $x
}

# Ring metal1 of one side carried past the end of the ring and tied to a bar.
proc ring_tie {name side y_from y_to} {
    set x [ring_line $name $side]
    rect metal1 [expr {$x - 0.115}] $y_from [expr {$x + 0.115}] $y_to
    via_at via1 $x $y_to
    return $x
}

proc ring_line {name side} {
    expr {[dev $name x] + ($side eq "r" ? 1 : -1) * [dev $name ring_x]}
}

# Metal1 along the ring line of one side, from y0 to y1.
proc ring_link {name side y0 y1} {
    set x [ring_line $name $side]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    return $x
}

# LANES
# Vertical metal2 lanes right of the switches carry the gate nets between the switches and every band
# that uses them, and the inputs from the top edge.

set lane_names {g34 g1 g7 g6 g2 g5 g9 g10 g6p g58 mode_w run third fire}
set lane_span [dict create]

proc lane_x {net} {
    global lane_names
    expr {195.0 + 1.2 * [lsearch -exact $lane_names $net]}
}

proc track {net y x_from} {
    global lane_span
    set x [lane_x $net]
    rect metal3 $x_from [expr {$y - 0.165}] $x [expr {$y + 0.165}]
    via_at via2 $x $y
    dict lappend lane_span $net $y
}

# UPPER SWITCH ROW
# S9, S6, S6P and S3 take b1 on their inner bars, S1, S5 and S5N take t1. W3B and W3A set the well of
# S3, which they share, so they stand beside it.
lassign [power_switch xs9 nfet 10 2 142.0 up {l}] s9_x0 s9_x1
lassign [power_switch xs6 nfet 10 1 146.2 up {l}] s6_x0 s6_x1
lassign [power_switch xs6p pfet 10 4 151.55 up {r}] s6p_x0 s6p_x1
lassign [power_switch xs3 pfet 10.5 10 161.47 up {r}] s3_x0 s3_x1
lassign [power_switch xw3b pfet 10 1 167.955 up {l r} {0} {inner}] w3b_x0 w3b_x1
lassign [power_switch xw3a pfet 10 4 172.07 up {l r}] w3a_x0 w3a_x1
lassign [power_switch xs1 pfet 10 7 180.805 up {r}] s1_x0 s1_x1
lassign [power_switch xs5 pfet 10 2 188.75 up {r}] s5_x0 s5_x1
lassign [power_switch xs5n nfet 6 1 193.295 up {r}] s5n_x0 s5n_x1

# LOWER SWITCH ROW
# S7 and S9, S10 and S6, S4 and S3, S2 and S1, S8 and S5N mirror each other.
lassign [power_switch xs7 nfet 10 2 142.0 down {l}] s7_x0 s7_x1
lassign [power_switch xs10 nfet 10 2 146.2 down {l}] s10_x0 s10_x1
lassign [power_switch xs4 pfet 10.5 10 161.47 down {r}] s4_x0 s4_x1
lassign [power_switch xs2 pfet 10 7 180.805 down {r}] s2_x0 s2_x1
lassign [power_switch xs8 nfet 6 1 193.295 down {r}] s8_x0 s8_x1

# BODIES
# The nfet rings reach vss in pairs across the spines: S9 through S7, S6 through S10, S5N through S8.
rect metal1 140.42 84.2 141.05 92.2                    ;# S9 ring to S7 ring
rect metal1 144.62 84.2 145.25 92.2                    ;# S6 ring to S10 ring
rect metal1 194.245 82.2 194.475 94.2                    ;# S5N ring to S8 ring
bar 140.3 $s9_x1 $outer_bar
ring_tie xs9 l 103.0 104.3
bar 140.3 $s7_x1 [flip $outer_bar]
ring_tie xs7 l [mirror 103.0] [mirror 104.3]
stack [ring_link xs10 l 65.2 73.2] 65.5 m4
stack [ring_link xs8 r 65.2 75.2] 65.5 m4
bar $s4_x0 [expr {161.47 + 4.8}] [flip $outer_bar]
ring_tie xs4 r [mirror 103.0] [mirror 104.3]
bar $s1_x0 [expr {180.805 + 3.74}] $outer_bar
ring_tie xs1 r 103.0 104.3
bar $s2_x0 [expr {180.805 + 3.74}] [flip $outer_bar]
ring_tie xs2 r [mirror 103.0] [mirror 104.3]
bar $s5_x0 [expr {188.75 + 1.74}] $inner_bar
ring_tie xs5 r 92.0 90.2

# S6P's well reaches the vin rail of the first logic band.
set vin_first 112.6
ring_link xs6p r 103.2 $vin_first

# S3 WELL
# W3B takes b1 on its inner stripe and gives the well on its outer one. W3A takes vout on its outer
# bar and the well on its inner bar, which is tied to its ring. The rings of S3, W3B and W3A are
# joined in metal1, and their n-wells merge.
rect metal1 [expr {[ring_line xs3 r] - 0.115}] 97.0 [expr {[lindex [dev xw3b stripes] 0] + 0.1}] 98.0
rect metal1 [expr {[ring_line xw3b r] - 0.115}] 97.0 [expr {[ring_line xw3a l] + 0.115}] 98.0
bar $w3a_x0 [expr {[ring_line xw3a r] + 0.28}] $inner_bar
ring_tie xw3a r 92.0 90.2
set w3b_gate [lindex [dev xw3b gates] 0]
rect metal1 [expr {$w3b_gate - 0.2}] [dev xw3b pad] [expr {$w3b_gate + 0.2}] 104.3
via_at via1 $w3b_gate 104.3

# BOTTOM PLATES
rect metal3 130.0 89.0 $w3b_x1 92.0                    ;# b1 from C1's sheet to S9, S6, S6P, S3 and W3B
rect metal3 130.0 [mirror 92.0] $s4_x1 [mirror 89.0]    ;# b2 from C2's sheet to S7, S10 and S4

# TOP PLATES
rect metal3 $s1_x0 89.0 $s5n_x1 91.4                    ;# t1 on S1, S5 and S5N
via via3 [expr {$s1_x0 + 0.2}] 89.2 [expr {$s5n_x1 - 0.2}] 91.2
rect metal3 $s2_x0 [mirror 91.4] $s8_x1 [mirror 89.0]   ;# t2 on S2 and S8
via via3 [expr {$s2_x0 + 0.2}] [mirror 91.2] [expr {$s8_x1 - 0.2}] [mirror 89.2]

# S6 and S6P take t2 over metal5, across the t1 spine.
bar $s6_x0 $s6p_x1 $outer_bar
via via3 147.1 103.4 148.9 105.2
rect metal5 147.0 85.4 149.0 105.4
via_at via4 148.0 104.3
via_at via4 148.0 86.5

# VOUT AND VIN AT THE SWITCHES
set vout_upper {105.8 108.5}
set vout_lower [flip $vout_upper]
set join {194.9 196.9}
bar $s3_x0 $w3a_x1 $outer_bar
rect metal4 140.6 [lindex $vout_upper 0] [lindex $join 1] [lindex $vout_upper 1]
rect metal4 $s10_x0 [lindex $vout_lower 0] [lindex $join 1] [lindex $vout_lower 1]
rect metal4 [lindex $join 0] [lindex $vout_lower 0] [lindex $join 1] [lindex $vout_upper 1]
foreach {x0 x1} [list $s3_x0 $s3_x1 $s5_x0 $s5_x1 $s5n_x0 $s5n_x1] {
    via via3 [expr {$x0 + 0.1}] 103.4 [expr {$x1 - 0.1}] 105.2
    rect metal4 $x0 103.3 $x1 [lindex $vout_upper 1]
}
foreach {x0 x1} [list $s10_x0 $s10_x1 $s4_x0 $s4_x1 $s8_x0 $s8_x1] {
    via via3 [expr {$x0 + 0.1}] [mirror 105.2] [expr {$x1 - 0.1}] [mirror 103.4]
    rect metal4 $x0 [lindex $vout_lower 0] $x1 [mirror 103.3]
}

foreach {x0 x1 band} [list $s1_x0 [expr {180.805 + 3.74}] $outer_bar $s2_x0 [expr {180.805 + 3.74}] [flip $outer_bar]] {
    lassign $band y0 y1
    via via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect metal4 $x0 $y0 $x1 $y1
    via via4 [expr {$x0 + 0.3}] [expr {($y0 + $y1) / 2 - 0.59}] [expr {$x1 - 0.3}] [expr {($y0 + $y1) / 2 + 0.59}]
}
set vin_upper {103.2 105.4}
set vin_lower [flip $vin_upper]

# S7's source and ring go to vss below the vout rail.
set vss_lower {64.5 66.5}
via via3 140.4 [mirror 105.2] [expr {$s7_x1 - 0.1}] [mirror 103.4]
rect metal4 140.3 [lindex $vss_lower 0] $s7_x1 [mirror 103.3]

# GATES OF THE SWITCHES
track g9 106.1 [riser xs9 106.1]
track g6 106.8 [riser xs6 106.8]
track g6p 107.5 [riser xs6p 107.5]
track g34 108.2 [riser xs3 108.2]
track mode_w 108.9 [riser xw3a 108.9]
track g1 109.6 [riser xs1 109.6]
track g5 110.3 [riser xs5 110.3]
track g58 111.0 [riser xs5n 111.0]
track g7 [mirror 106.1] [riser xs7 [mirror 106.1]]
track g10 [mirror 106.8] [riser xs10 [mirror 106.8]]
track g34 [mirror 107.5] [riser xs4 [mirror 107.5]]
track g2 [mirror 108.2] [riser xs2 [mirror 108.2]]
track g58 [mirror 108.9] [riser xs8 [mirror 108.9]]

# LOGIC
# Five bands stand above the switches, each a row on either side of its channel. The drivers and the
# phase order of the 2/3 mode take the first two bands and those of the 1/3 mode the next two, so that
# every gate net stops by the fourth band. The mode inverters, the requests and the level shifter
# take the last. Neighbouring bands share a rail. The first band's lower row stands on vin.

set x_start 140.0
set band_5_lower_start 134.8               ;# the level shifter's input pfet stands left of the vin well

set band_1_lower {
    {xd1_xmp1 pfet 1 0.5 1 {rail xd1_n1} d1}
    {xd1_xmp2 pfet 1.5 0.5 1 {rail xd1_n2} xd1_n1}
    {xd1_xmp3 pfet 2 0.5 1 {rail g1} xd1_n2}
    {xd2_xmp1 pfet 1 0.5 1 {rail xd2_n1} d2}
    {xd2_xmp2 pfet 1.5 0.5 1 {rail xd2_n2} xd2_n1}
    {xd2_xmp3 pfet 2 0.5 1 {rail g2} xd2_n2}
    {xd34_xmp1a pfet 1 0.5 1 {rail xd34_n1} d34}
    {xd34_xmp1b pfet 0.42 0.5 1 {rail xd34_n1} mode_n}
    {xd34_xmp2 pfet 4 0.5 1 {rail xd34_n2} xd34_n1}
    {xd34_xmp3 pfet 6 0.5 2 {rail g34 rail} xd34_n2}
    {xd5_xmp1 pfet 1 0.5 1 {rail xd5_n1} d5}
    {xd5_xmp2 pfet 4 0.5 1 {rail g5} xd5_n1}
    {xd6_xmpa pfet 1.5 0.5 1 {rail g6} n23}
    {xd6_xmpb pfet 1.5 0.5 1 {rail g6} y13}
    {xd7_xmpa pfet 3 0.5 1 {rail g7} n23}
    {xd7_xmpb pfet 3 0.5 1 {rail g7} x13}
}
set band_1_upper {
    {xd1_xmn1 nfet 0.5 0.5 1 {rail xd1_n1} d1}
    {xd1_xmn2 nfet 0.75 0.5 1 {rail xd1_n2} xd1_n1}
    {xd1_xmn3 nfet 4 0.5 1 {rail g1} xd1_n2}
    {xd2_xmn1 nfet 0.5 0.5 1 {rail xd2_n1} d2}
    {xd2_xmn2 nfet 0.75 0.5 1 {rail xd2_n2} xd2_n1}
    {xd2_xmn3 nfet 4 0.5 1 {rail g2} xd2_n2}
    {xd34_xmn1a nfet 1 0.5 1 {xd34_stack xd34_n1} d34}
    {xd34_xmn1b nfet 1 0.5 1 {rail xd34_stack} mode_n}
    {xd34_xmn2 nfet 2 0.5 1 {rail xd34_n2} xd34_n1}
    {xd34_xmn3 nfet 8 0.5 1 {rail g34} xd34_n2}
    {xd5_xmn1 nfet 0.5 0.5 1 {rail xd5_n1} d5}
    {xd5_xmn2 nfet 2 0.5 1 {rail g5} xd5_n1}
    {xd6_xmna nfet 0.42 1 1 {xd6_stack g6} n23}
    {xd6_xmnb nfet 1 0.5 1 {rail xd6_stack} y13}
    {xd7_xmna nfet 0.42 1 1 {xd7_stack g7} n23}
    {xd7_xmnb nfet 1 0.5 1 {rail xd7_stack} x13}
}
set band_2_lower {
    {xph_xmnb1 nfet 1 0.5 1 {stack_b g5_n} g5}
    {xph_xmnb2 nfet 1 0.5 1 {rail stack_b} mode_n}
    {xph_xmnc1 nfet 0.5 0.5 1 {rail d34} request2}
    {xph_xmnc2 nfet 0.5 0.5 1 {rail d34} g5_n}
    {xph_xmnc3 nfet 0.5 0.5 1 {rail d34} g6}
    {xph_xmnc4 nfet 0.5 0.5 1 {rail d34} g7}
    {xph_xmnd3 nfet 2 0.5 1 {rail d2} g34}
    {xph_xmnd1 nfet 3 0.5 1 {stack_d d1} g34}
    {xph_xmnd2 nfet 3 0.5 1 {rail stack_d} z13_n}
    {xph_xmne1 nfet 1.5 0.5 1 {stack_e1 n23} request2}
    {xph_xmne2 nfet 0.42 1 1 {stack_e2 stack_e1} g1}
    {xph_xmne3 nfet 0.42 1 1 {stack_e3 stack_e2} g2}
    {xph_xmne4 nfet 1.5 0.5 1 {rail stack_e3} g34}
    {xph_xmnf1 nfet 1 0.5 1 {stack_f1 d5} request2}
    {xph_xmnf2 nfet 1 0.5 1 {stack_f2 stack_f1} g6}
    {xph_xmnf3 nfet 1 0.5 1 {rail stack_f2} g7}
}
set band_2_upper {
    {xph_xmpb1 pfet 1 0.5 1 {rail g5_n} g5}
    {xph_xmpb2 pfet 0.5 0.5 1 {rail g5_n} mode_n}
    {xph_xmpc1 pfet 2 0.5 1 {rail stack_c1} request2}
    {xph_xmpc2 pfet 2 0.5 1 {stack_c1 stack_c2} g5_n}
    {xph_xmpc3 pfet 2 0.5 1 {stack_c2 stack_c3} g6}
    {xph_xmpc4 pfet 2 0.5 1 {stack_c3 d34} g7}
    {xph_xmpd3 pfet 0.42 1 1 {rail d2} g34}
    {xph_xmpd1 pfet 0.42 1 1 {rail d1} g34}
    {xph_xmpd2 pfet 1 0.5 1 {rail d1} z13_n}
    {xph_xmpe1 pfet 1 0.5 1 {rail n23} request2}
    {xph_xmpe2 pfet 1 0.5 1 {rail n23} g1}
    {xph_xmpe3 pfet 1 0.5 1 {rail n23} g2}
    {xph_xmpe4 pfet 1 0.5 1 {rail n23} g34}
    {xph_xmpf1 pfet 1 0.5 1 {rail d5} request2}
    {xph_xmpf2 pfet 1 0.5 1 {rail d5} g6}
    {xph_xmpf3 pfet 1 0.5 1 {rail d5} g7}
}
set band_3_lower {
    {xd6p_xmp1 pfet 1 0.5 1 {rail xd6p_n1} y13}
    {xd6p_xmp2 pfet 1 0.5 1 {rail g6p} xd6p_n1}
    {xd10_xmp1 pfet 3 0.5 1 {rail g10} d10}
    {xd9_xmp1 pfet 3 0.5 1 {rail g9} x13}
    {xd58_xmp1 pfet 1 0.5 1 {rail g58} d58}
    {xph_xmpj1 pfet 2 0.5 1 {rail stack_j1} mode_n}
    {xph_xmpj2 pfet 2 0.5 1 {stack_j1 stack_j2} g58}
    {xph_xmpj3 pfet 2 0.5 1 {stack_j2 stack_j3} g9}
    {xph_xmpj4 pfet 2 0.5 1 {stack_j3 rest13_off} g7}
    {xph_xmpk1 pfet 1 0.5 1 {rail hold} rest13}
    {xph_xmpk2 pfet 1 0.5 1 {rail stack_k2} g1}
    {xph_xmpk3 pfet 1 0.5 1 {stack_k2 hold} g6p}
    {xph_xmpl1 pfet 1 0.5 1 {rail d10} rest13_off}
    {xph_xmpl2 pfet 1 0.5 1 {rail d10} hold}
    {xph_xmpm3 pfet 1 0.5 1 {rail y13} g10}
    {xph_xmpm4 pfet 1 0.5 1 {rail y13} hold}
}
set band_3_upper {
    {xd6p_xmn1 nfet 0.5 0.5 1 {rail xd6p_n1} y13}
    {xd6p_xmn2 nfet 2 0.5 1 {rail g6p} xd6p_n1}
    {xd10_xmn1 nfet 0.42 1 1 {rail g10} d10}
    {xd9_xmn1 nfet 0.42 1 1 {rail g9} x13}
    {xd58_xmn1 nfet 0.5 0.5 1 {rail g58} d58}
    {xph_xmnj1 nfet 0.5 0.5 1 {rail rest13_off} mode_n}
    {xph_xmnj2 nfet 0.5 0.5 1 {rail rest13_off} g58}
    {xph_xmnj3 nfet 0.5 0.5 1 {rail rest13_off} g9}
    {xph_xmnj4 nfet 0.5 0.5 1 {rail rest13_off} g7}
    {xph_xmnk1 nfet 1 0.5 1 {stack_k hold} rest13}
    {xph_xmnk2 nfet 0.42 1 1 {rail stack_k} g1}
    {xph_xmnk3 nfet 0.5 0.5 1 {rail stack_k} g6p}
    {xph_xmnl1 nfet 1 0.5 1 {stack_l d10} rest13_off}
    {xph_xmnl2 nfet 1 0.5 1 {rail stack_l} hold}
    {xph_xmnm3 nfet 1 0.5 1 {stack_m y13} g10}
    {xph_xmnm4 nfet 1 0.5 1 {rail stack_m} hold}
}
set band_4_lower {
    {xph_xmns nfet 0.5 0.5 1 {rail hold_n} hold}
    {xph_xmnp1 nfet 0.5 0.5 1 {rail fire13_off} g6p_n}
    {xph_xmnp2 nfet 0.5 0.5 1 {rail fire13_off} g10}
    {xph_xmnp3 nfet 0.5 0.5 1 {rail fire13_off} g6}
    {xph_xmnq1 nfet 1 0.5 1 {stack_q1 x13} hold_n}
    {xph_xmnq2 nfet 1 0.5 1 {stack_q2 stack_q1} fire13_off}
    {xph_xmnq3 nfet 0.42 1 1 {rail stack_q2} g1}
    {xph_xmnn1 nfet 1 0.5 1 {stack_n g6p_n} g6p}
    {xph_xmnn2 nfet 1 0.5 1 {rail stack_n} mode}
    {xph_xmno1 nfet 1 0.5 1 {stack_o1 z13_n} fire13}
    {xph_xmno2 nfet 1 0.5 1 {stack_o2 stack_o1} g6}
    {xph_xmno3 nfet 1 0.5 1 {rail stack_o2} g6p_n}
    {xph_xmnr1 nfet 1 0.5 1 {stack_r1 d58} rest13}
    {xph_xmnr2 nfet 1 0.5 1 {stack_r2 stack_r1} g9}
    {xph_xmnr3 nfet 1 0.5 1 {rail stack_r2} g7}
    {xph_xmnm1 nfet 0.5 0.5 1 {rail mode_n} third}
    {xph_xmnm2 nfet 0.5 0.5 1 {rail mode} mode_n}
}
set band_4_upper {
    {xph_xmps pfet 1 0.5 1 {rail hold_n} hold}
    {xph_xmpp1 pfet 1.5 0.5 1 {rail stack_p1} g6p_n}
    {xph_xmpp2 pfet 1.5 0.5 1 {stack_p1 stack_p2} g10}
    {xph_xmpp3 pfet 1.5 0.5 1 {stack_p2 fire13_off} g6}
    {xph_xmpq1 pfet 1 0.5 1 {rail x13} hold_n}
    {xph_xmpq2 pfet 1 0.5 1 {rail x13} fire13_off}
    {xph_xmpq3 pfet 1 0.5 1 {rail x13} g1}
    {xph_xmpn1 pfet 1 0.5 1 {rail g6p_n} g6p}
    {xph_xmpn2 pfet 0.5 0.5 1 {rail g6p_n} mode}
    {xph_xmpo1 pfet 0.5 0.5 1 {rail z13_n} fire13}
    {xph_xmpo2 pfet 0.5 0.5 1 {rail z13_n} g6}
    {xph_xmpo3 pfet 0.5 0.5 1 {rail z13_n} g6p_n}
    {xph_xmpr1 pfet 1 0.5 1 {rail d58} rest13}
    {xph_xmpr2 pfet 1 0.5 1 {rail d58} g9}
    {xph_xmpr3 pfet 1 0.5 1 {rail d58} g7}
    {xph_xmpm1 pfet 1 0.5 1 {rail mode_n} third}
    {xph_xmpm2 pfet 1 0.5 1 {rail mode} mode_n}
}
set band_5_lower {
    {xls_xmpi pfet 2 0.5 1 {rail in_n} fire}
    {xph_xmpw pfet 1 0.5 1 {rail mode_w} mode_n 2.8}
    {xph_xmpa1 pfet 1 0.5 1 {stack_a1 request2} fire_hv}
    {xph_xmpa2 pfet 1 0.5 1 {stack_a1 request2} run}
    {xph_xmpa3 pfet 2 0.5 1 {rail stack_a1} mode}
    {xph_xmpg1 pfet 0.5 0.5 1 {rail fire13_n} fire_hv}
    {xph_xmpg2 pfet 0.5 0.5 1 {rail fire13_n} run}
    {xph_xmpg3 pfet 0.5 0.5 1 {rail fire13_n} mode}
    {xph_xmph pfet 1 0.5 1 {rail fire13} fire13_n}
    {xph_xmpi1 pfet 1 0.5 1 {rail stack_i} fire13}
    {xph_xmpi2 pfet 1 0.5 1 {stack_i rest13} mode_n}
    {xls_xmp1 pfet 0.42 1 1 {rail latch_n} latch}
    {xls_xmp2 pfet 0.42 1 1 {rail latch} latch_n}
    {xls_xmpo pfet 2 0.5 1 {rail fire_hv} latch_n}
}
set band_5_upper {
    {xph_xmnw nfet 0.42 4 1 {rail mode_w} mode_n}
    {xph_xmna1 nfet 1 0.5 1 {stack_a request2} fire_hv}
    {xph_xmna2 nfet 1 0.5 1 {rail stack_a} run}
    {xph_xmna3 nfet 0.5 0.5 1 {rail request2} mode}
    {xph_xmng1 nfet 1 0.5 1 {stack_g1 fire13_n} mode}
    {xph_xmng2 nfet 1 0.5 1 {stack_g2 stack_g1} fire_hv}
    {xph_xmng3 nfet 1 0.5 1 {rail stack_g2} run}
    {xph_xmnh nfet 0.5 0.5 1 {rail fire13} fire13_n}
    {xph_xmni1 nfet 0.5 0.5 1 {rail rest13} fire13}
    {xph_xmni2 nfet 0.5 0.5 1 {rail rest13} mode_n}
    {xls_xmni nfet 1 0.5 1 {rail in_n} fire}
    {xls_xmn1 nfet 4 0.5 1 {rail latch_n} fire}
    {xls_xmn2 nfet 4 0.5 1 {rail latch} in_n}
    {xls_xmno nfet 1 0.5 1 {rail fire_hv} latch_n}
}

proc track_count {tracks} {
    expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}
}

# Track positions from the lower row's rail upwards.
proc track_positions {tracks first} {
    set positions [dict create]
    dict for {net index} $tracks {
        dict set positions $net [expr {$first + 0.7 * $index}]
    }
    return $positions
}

proc band {lower_rail lower_entries upper_entries lanes lower_start} {
    global x_start
    set tracks [assign_tracks [row_pins $lower_start $lower_entries] [row_pins $x_start $upper_entries] $lanes]
    set first [expr {$lower_rail + [row_reach $lower_entries] + 0.49}]
    set last [expr {$first + 0.7 * ([track_count $tracks] - 1)}]
    set upper_rail [grid [expr {$last + 0.49 + [row_reach $upper_entries]}]]
    set lower [logic_row up $lower_rail $lower_start $lower_entries]
    set upper [logic_row down $upper_rail $x_start $upper_entries]
    channel [track_positions $tracks $first] [expr {$first - 0.01}] [expr {$last + 0.01}] $lanes
    return [list $upper_rail $lower $upper]
}

# METAL4 RISERS BETWEEN BANDS
# A net used in more than one band, other than a lane, rises on metal4 at the free position nearest the
# mean of its pins.
set bands {1 2 3 4 5}
set net_x [dict create]
set net_bands [dict create]
foreach k $bands {
    foreach row {lower upper} {
        set start $x_start
        if {[info exists band_${k}_${row}_start]} {
            set start [set band_${k}_${row}_start]
        }
        foreach pin [row_pins $start [set band_${k}_$row]] {
            lassign $pin net x
            dict lappend net_x $net $x
            dict set net_bands $net $k 1
        }
    }
}
proc tcl::mathfunc::avg {args} {
    expr {[tcl::mathop::+ {*}$args] / double([llength $args])}
}
set crossing {}
dict for {net xs} $net_x {
    if {[dict size [dict get $net_bands $net]] > 1 && $net ni $lane_names} {
        lappend crossing [list $net [tcl::mathfunc::avg {*}$xs]]
    }
}
set free {}
for {set i 0} {$i < 58} {incr i} {
    lappend free [expr {141.0 + 0.8 * $i}]
}
set taps [dict create]
foreach item [lsort -real -index 1 $crossing] {
    lassign $item net mean
    set best [lindex $free 0]
    foreach x $free {
        if {abs($x - $mean) < abs($best - $mean)} {
            set best $x
        }
    }
    dict set taps $net $best
    set free [lsearch -all -inline -not -exact $free $best]
}

set rail_y $vin_first
set placed {}
foreach k $bands {
    set start $x_start
    if {[info exists band_${k}_lower_start]} {
        set start [set band_${k}_lower_start]
    }
    lassign [band $rail_y [set band_${k}_lower] [set band_${k}_upper] $lane_names $start] upper_rail lower upper
    lappend placed [list $rail_y $upper_rail $lower $upper]
    set rail_y [expr {$upper_rail + 1.2}]
}

risers

# RAILS
# Logic rails run in metal1 to the supply spines on the right: vss in metal4, vin in metal5.

set vss_spine {211.6 213.6}
set vin_spine {214.4 216.4}
set vss_x 212.6
set vin_x 215.4

proc row_left {row} {
    set first [lindex $row 0]
    if {[lindex $first 0] eq "xls_xmpi"} {
        set first [lindex $row 1]
    }
    lindex $first 2
}

proc row_right {row} {
    lindex [lindex $row end] 3
}

# first band's lower row
lassign [lindex $placed 0] y0 y1 lower upper
rect metal1 [row_left $lower] [expr {$y0 - 0.35}] [expr {$vin_x + 0.4}] [expr {$y0 + 0.35}]
stack $vin_x $y0 m5

# shared rails
for {set k 0} {$k < 4} {incr k} {
    lassign [lindex $placed $k] y0 y1 lower upper
    lassign [lindex $placed [expr {$k + 1}]] next_y0 next_y1 next_lower next_upper
    set left [expr {min([row_left $upper], [row_left $next_lower])}]
    set right [expr {max([row_right $upper], [row_right $next_lower])}]
    set x [expr {$k % 2 ? $vin_x : $vss_x}]
    rect metal1 $left [expr {$y1 - 0.35}] [expr {$x + 0.4}] [expr {$next_y0 + 0.35}]
    stack $x [expr {($y1 + $next_y0) / 2}] [expr {$k % 2 ? "m5" : "m4"}]
    if {$k % 2} {
        rect nwell [expr {$left - 0.33}] $y1 [expr {$right + 0.33}] $next_y0
    }
}

# The level shifter's input pfet sits on vlogic, 2.8 um from the vin rail and 2 um from the vin well.
lassign [lindex $placed 4] y0 y1 lower upper
lassign [lindex $lower 0] name x left right
rect metal1 $left [expr {$y0 - 0.35}] $right [expr {$y0 + 0.35}]
set vlogic_at [list $x $y0]

# last band's upper row
rect metal1 [row_left $upper] [expr {$y1 - 0.35}] [expr {$vss_x + 0.4}] [expr {$y1 + 0.35}]
stack $vss_x $y1 m4

# SUPPLY SPINES
set top [expr {$y1 + 1.0}]
rect metal4 [lindex $vss_spine 0] [lindex $vss_lower 0] [lindex $vss_spine 1] $top
rect metal5 [lindex $vin_spine 0] [lindex $vin_lower 0] [lindex $vin_spine 1] $top
rect metal4 140.3 [lindex $vss_lower 0] [lindex $vss_spine 1] [lindex $vss_lower 1]
rect metal5 [expr {$s1_x0 + 0.1}] [lindex $vin_upper 0] [lindex $vin_spine 1] [lindex $vin_upper 1]
rect metal5 [expr {$s2_x0 + 0.1}] [lindex $vin_lower 0] [lindex $vin_spine 1] [lindex $vin_lower 1]

# LANES
dict for {net ys} $lane_span {
    set x [lane_x $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in {fire run third}} {
        set y1 $top
    }
    rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

# LABELS
net_label vin metal5 [expr {[lindex $vin_spine 0] + 1.0}] [expr {$top - 0.5}] 1
net_label vout metal4 [expr {[lindex $join 0] + 1.0}] 88.2 2
net_label vlogic metal1 {*}$vlogic_at 3
net_label vss metal4 [expr {[lindex $vss_spine 0] + 1.0}] [expr {$top - 0.5}] 4
net_label fire metal2 [lane_x fire] [expr {$top - 0.2}] 5
net_label run metal2 [lane_x run] [expr {$top - 0.2}] 6
net_label third metal2 [lane_x third] [expr {$top - 0.2}] 7
net_label t1 metal4 100.0 89.9
net_label t2 metal4 100.0 86.5
net_label b1 metal3 135.0 100.0
net_label b2 metal3 135.0 76.4
net_label w3 metal1 [expr {[ring_line xs3 r] + 0.4}] 97.5
foreach net {g1 g2 g34 g5 g6 g7 g6p g10 g58 g9 mode_w} {
    net_label $net metal2 [lane_x $net] [lindex [dict get $lane_span $net] 0]
}

# OUTPUT
check_channels
select top cell
gds write mv_network.gds
quit -noprompt
