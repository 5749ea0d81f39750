source [file join [file dirname [file normalize [info script]]] draw.tcl]

drc off
cellname create mv_network
load mv_network -silent

# FLOORPLAN
# C2 fills the lower left, C1 the upper left, mirrored about y = 88.2. The two top-plate spines run
# between them, with the switches in two rows at their right ends. The phase logic sits above the
# switches, the drivers below, and the signals between them take the lanes on the right.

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
rect metal4 0 85.0 164.6 88.0          ;# t2
rect metal4 0 88.4 170.3 91.4          ;# t1

# SWITCHES
# Every stripe of a switch carries a metal2 strap over its whole length. Straps of one terminal leave
# towards the middle (the capacitor side) and those of the other towards the outside, where each
# lands on a metal2 and metal3 bar. The gate contacts face the outside and rise in metal1.

set upper_y 97.5
set lower_y [mirror $upper_y]
set inner_bar {89.0 91.4}
set outer_bar {103.3 105.3}
set track_y {106.1 106.8 107.5 108.2}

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

# One switch: the even stripes go outwards, the odd ones inwards.
proc power_switch {name type w nf x face body_side} {
    global upper_y lower_y inner_bar outer_bar
    set y [expr {$face eq "up" ? $upper_y : $lower_y}]
    set inner [expr {$face eq "up" ? $inner_bar : [flip $inner_bar]}]
    set outer [expr {$face eq "up" ? $outer_bar : [flip $outer_bar]}]
    mos $name $type $w 0.5 $nf $x $y $face via$body_side 100
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} {
            strap $name $i [lindex $outer [expr {$face eq "up" ? 0 : 1}]]
        } else {
            strap $name $i [lindex $inner [expr {$face eq "up" ? 1 : 0}]]
        }
    }
    gate_bar $name
    set stripes [dev $name stripes]
    set x0 [expr {[lindex $stripes 0] - 0.13}]
    set x1 [expr {[lindex $stripes end] + 0.13}]
    bar $x0 $x1 $outer
    bar $x0 $x1 $inner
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
    set x [expr {[dev $name x] + ($side eq "r" ? 1 : -1) * [dev $name ring_x]}]
    rect metal1 [expr {$x - 0.115}] $y_from [expr {$x + 0.115}] $y_to
    via_at via1 $x $y_to
    return $x
}

# LANES
# Vertical metal2 lanes right of the switches carry the signals between the phase logic, the drivers
# and the switch gates. A track is a metal3 run from its pins to its lane.

set lane_names {g12 g34 g67 g5 fire run}
set lane_span [dict create]

proc lane_x {net} {
    global lane_names
    expr {171.6 + 1.0 * [lsearch -exact $lane_names $net]}
}

proc track {net y x_from} {
    global lane_span
    set x [lane_x $net]
    rect metal3 $x_from [expr {$y - 0.165}] $x [expr {$y + 0.165}]
    via_at via2 $x $y
    dict lappend lane_span $net $y
}

# UPPER SWITCH ROW
# S6 and S3 take b1 on their inner bars, S1 and S5 take t1. S3's and S6's rings face each other
# across no metal1, so S6's ring reaches vss through a metal1 link to S7's ring below it.

lassign [power_switch xs6 nfet 10 1 142.0 up gl] s6_x0 s6_x1
lassign [power_switch xs3 pfet 10.5 10 149.7 up gr] s3_x0 s3_x1
lassign [power_switch xs1 pfet 10 7 160.71 up gr] s1_x0 s1_x1
lassign [power_switch xs5 pfet 10 2 168.56 up gr] s5_x0 s5_x1

# LOWER SWITCH ROW
lassign [power_switch xs7 nfet 10 2 142.0 down gl] s7_x0 s7_x1
lassign [power_switch xs4 pfet 10.5 10 149.7 down gr] s4_x0 s4_x1
lassign [power_switch xs2 pfet 10 7 160.71 down gr] s2_x0 s2_x1

# BODIES
rect metal1 140.42 84.2 141.05 92.2                    ;# S6 ring to S7 ring
bar 140.3 $s7_x1 [flip $outer_bar]
ring_tie xs7 l [mirror 103.0] [mirror 104.3]
bar $s3_x0 154.5 $outer_bar
ring_tie xs3 r 103.0 104.3
bar $s4_x0 154.5 [flip $outer_bar]
ring_tie xs4 r [mirror 103.0] [mirror 104.3]
bar $s1_x0 164.45 $outer_bar
ring_tie xs1 r 103.0 104.3
bar $s2_x0 164.45 [flip $outer_bar]
ring_tie xs2 r [mirror 103.0] [mirror 104.3]
bar $s5_x0 170.3 $inner_bar
ring_tie xs5 r 92.0 90.2

# BOTTOM PLATES
rect metal3 130.0 89.0 $s3_x1 92.0                     ;# b1 from C1's sheet to S6 and S3
rect metal3 130.0 [mirror 92.0] $s4_x1 [mirror 89.0]    ;# b2 from C2's sheet to S7 and S4

# TOP PLATES
rect metal3 $s1_x0 89.0 170.3 91.4                     ;# t1 on S1 and S5
via via3 [expr {$s1_x0 + 0.2}] 89.2 170.0 91.2
via via3 [expr {$s2_x0 + 0.2}] [mirror 91.2] [expr {$s2_x1 - 0.2}] [mirror 89.2]

# S6 takes t2 over metal5, across the t1 spine.
bar 141.0 143.0 $outer_bar
via via3 141.1 103.4 142.9 105.2
rect metal5 141.0 85.4 143.0 105.4
via_at via4 142.0 104.3
via_at via4 142.0 86.5

# VOUT AND VIN AT THE SWITCHES
set vout_upper {105.8 108.5}
set vout_lower [flip $vout_upper]
rect metal4 140.6 [lindex $vout_upper 0] 172.9 [lindex $vout_upper 1]
rect metal4 $s4_x0 [lindex $vout_lower 0] 172.9 [lindex $vout_lower 1]
rect metal4 170.9 [lindex $vout_lower 0] 172.9 [lindex $vout_upper 1]
foreach {x0 x1} [list $s3_x0 $s3_x1 $s5_x0 $s5_x1] {
    via via3 [expr {$x0 + 0.1}] 103.4 [expr {$x1 - 0.1}] 105.2
    rect metal4 $x0 103.3 $x1 [lindex $vout_upper 1]
}
via via3 [expr {$s4_x0 + 0.1}] [mirror 105.2] [expr {$s4_x1 - 0.1}] [mirror 103.4]
rect metal4 $s4_x0 [lindex $vout_lower 0] $s4_x1 [mirror 103.3]

foreach {x0 x1 band} [list $s1_x0 164.45 $outer_bar $s2_x0 164.45 [flip $outer_bar]] {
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
track g67 106.1 [riser xs6 106.1]
track g34 106.8 [riser xs3 106.8]
track g12 107.5 [riser xs1 107.5]
track g5 108.2 [riser xs5 108.2]
track g67 [mirror 106.1] [riser xs7 [mirror 106.1]]
track g34 [mirror 106.8] [riser xs4 [mirror 106.8]]
track g12 [mirror 107.5] [riser xs2 [mirror 107.5]]

# LOGIC
# Three bands stand above the switches. The drivers come first, so that the gate nets to the switch
# rows stay short, then the phase order logic (band B) and the level shifter with the request and
# sense inverters (band A). Bands D and B share a vin rail, bands B and A a vss rail.

set x_start 140.0

set band_d_p {
    {xd34p1 pfet 1 0.5 1 {n1b rail} d34}
    {xd34p2 pfet 4 0.5 1 {rail n2b} n1b}
    {xd34p3 pfet 6 0.5 2 {rail g34 rail} n2b}
    {xd67p1 pfet 4 0.5 1 {rail g67} d67}
    {xd5p1 pfet 1 0.5 1 {rail n1c} d5}
    {xd5p2 pfet 4 0.5 1 {g5 rail} n1c}
    {xd12p1 pfet 1 0.5 1 {rail n1a} d12}
    {xd12p2 pfet 3 0.5 1 {n2a rail} n1a}
    {xd12p3 pfet 4 0.5 1 {rail g12} n2a}
}
set band_d_n {
    {xd34n1 nfet 0.5 0.5 1 {n1b rail} d34}
    {xd34n2 nfet 2 0.5 1 {rail n2b} n1b}
    {xd34n3 nfet 8 0.5 1 {g34 rail} n2b}
    {xd67n1 nfet 0.42 1 1 {g67 rail} d67}
    {xd5n1 nfet 0.5 0.5 1 {rail n1c} d5}
    {xd5n2 nfet 2 0.5 1 {g5 rail} n1c}
    {xd12n1 nfet 0.5 0.5 1 {rail n1a} d12}
    {xd12n2 nfet 1.5 0.5 1 {n2a rail} n1a}
    {xd12n3 nfet 8 0.5 1 {rail g12} n2a}
}
set band_b_p {
    {xmpc1 pfet 2 0.5 1 {rail stack_c1} request2}
    {xmpc2 pfet 2 0.5 1 {stack_c1 stack_c2} g5_n}
    {xmpc3 pfet 2 0.5 1 {stack_c2 d34} g67}
    {xmpe1 pfet 1 0.5 1 {rail d67} request2}
    {xmpe2 pfet 2 0.5 1 {d67 rail} g12}
    {xmpe3 pfet 1 0.5 1 {rail d67} g34}
    {xmpf1 pfet 1 0.5 1 {rail d5} request2}
    {xmpf2 pfet 1 0.5 1 {d5 rail} g67}
}
set band_b_n {
    {xmnc1 nfet 0.5 0.5 1 {rail d34} request2}
    {xmnc2 nfet 0.5 0.5 1 {d34 rail} g5_n}
    {xmnc3 nfet 0.5 0.5 1 {rail d34} g67}
    {xmne1 nfet 1.5 0.5 1 {stack_e1 d67} request2}
    {xmne2 nfet 0.42 1 1 {stack_e2 stack_e1} g12}
    {xmne3 nfet 1.5 0.5 1 {rail stack_e2} g34}
    {xmnf1 nfet 1 0.5 1 {stack_f d5} request2}
    {xmnf2 nfet 1 0.5 1 {rail stack_f} g67}
}
set band_a_n {
    {xmni nfet 1 0.5 1 {rail in_n} fire}
    {xmn1 nfet 4 0.5 1 {rail latch_n} fire}
    {xmn2 nfet 4 0.5 1 {latch rail} in_n}
    {xmno nfet 1 0.5 1 {rail fire_hv} latch_n}
    {xmna1 nfet 1 0.5 1 {stack_a request2} fire_hv}
    {xmna2 nfet 1 0.5 1 {rail stack_a} run}
    {xmnb nfet 0.5 0.5 1 {rail g5_n} g5}
    {xmnd nfet 2 0.5 1 {rail d12} g34}
}
# The input pfet's well is on vout, 2 um from the vin well.
set band_a_p {
    {xmpi pfet 2 0.5 1 {rail in_n} fire}
    {xmp1 pfet 0.42 1 1 {rail latch_n} latch 2.66}
    {xmp2 pfet 0.42 1 1 {latch rail} latch_n}
    {xmpo pfet 2 0.5 1 {rail fire_hv} latch_n}
    {xmpa1 pfet 1 0.5 1 {rail request2} fire_hv}
    {xmpa2 pfet 1 0.5 1 {request2 rail} run}
    {xmpb pfet 1 0.5 1 {rail g5_n} g5}
    {xmpd pfet 0.42 1 1 {rail d12} g34}
}

set tracks_b {stack_c1 0 d34 1 g5_n 2 stack_c2 3 g67 4 stack_e1 5 d67 6 stack_e2 7 g12 8 g34 9 d5 10 request2 11 stack_f 12}
set tracks_a {fire 0 in_n 1 latch 2 stack_a 3 fire_hv 4 g5_n 5 run 6 g34 7 d12 8 g5 9 request2 10 latch_n 11}
set tracks_d {n1b 0 d34 1 n2b 2 g34 3 g67 4 d67 5 n1c 6 d5 7 g5 8 n1a 9 d12 10 g12 11 n2a 12}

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

proc band {lower_face lower_rail lower_entries upper_entries tracks lanes} {
    global x_start
    set first [expr {$lower_rail + [row_reach $lower_entries] + 0.49}]
    set last [expr {$first + 0.7 * ([track_count $tracks] - 1)}]
    set upper_rail [grid [expr {$last + 0.49 + [row_reach $upper_entries]}]]
    set upper_face [expr {$lower_face eq "up" ? "down" : "up"}]
    set lower [logic_row $lower_face $lower_rail $x_start $lower_entries]
    set upper [logic_row $upper_face $upper_rail $x_start $upper_entries]
    channel [track_positions $tracks $first] [expr {$first - 0.01}] [expr {$last + 0.01}] $lanes
    return [list $upper_rail $lower $upper]
}

# METAL4 RISERS BETWEEN BANDS
# Only the driver band joins the gate lanes. The risers carry the gate nets on to the other bands,
# so each lane stops at the drivers and its length adds little to the gate load.
set taps [dict create d34 143.2 g67 148.9 d67 151.6 d5 153.0 request2 155.0 g34 156.9 g5_n 158.0 \
    g5 159.2 d12 160.4 g12 165.9]

set vss_d 109.8
lassign [band up $vss_d $band_d_n $band_d_p $tracks_d {g12 g34 g67 g5}] vin_d row_d_n row_d_p
set vin_b [expr {$vin_d + 1.2}]
lassign [band up $vin_b $band_b_p $band_b_n $tracks_b {}] vss_b row_b_p row_b_n
set vss_a [expr {$vss_b + 1.2}]
lassign [band up $vss_a $band_a_n $band_a_p $tracks_a {fire run}] vin_a row_a_n row_a_p

risers

# The pfet rows on the shared vin rail sit in one well.
set right [expr {max([lindex [lindex $row_d_p end] 3], [lindex [lindex $row_b_p end] 3]) + 0.33}]
rect nwell [expr {$x_start - 0.33}] $vin_d $right $vin_b

# RAILS
# Logic rails run in metal1 to the supply spines on the right: vss in metal4, vin in metal5.

set vss_spine {177.4 179.4}
set vin_spine {180.2 182.2}

proc first_edge {row} {
    lindex [lindex $row 0] 2
}

rect metal1 [first_edge $row_d_p] [expr {$vin_d - 0.35}] 181.6 [expr {$vin_b + 0.35}]
stack 181.2 [expr {($vin_d + $vin_b) / 2}] m5
rail $vin_a [lindex [lindex $row_a_p 1] 2] 181.6
stack 181.2 $vin_a m5
rect metal1 [first_edge $row_b_n] [expr {$vss_b - 0.35}] 178.8 [expr {$vss_a + 0.35}]
stack 178.4 [expr {($vss_a + $vss_b) / 2}] m4
rail $vss_d [first_edge $row_d_n] 178.8
stack 178.4 $vss_d m4

# The level shifter's input pfet sits on vout, fed from the switches' vout rail.
lassign [lindex $row_a_p 0] name x left right
rect metal1 $left [expr {$vin_a - 0.35}] $right [expr {$vin_a + 0.8}]
stack $x [expr {$vin_a + 0.45}] m4
rect metal4 [expr {$x - 0.7}] [lindex $vout_upper 0] [expr {$x + 0.7}] [expr {$vin_a + 0.8}]

# SUPPLY SPINES
rect metal4 [lindex $vss_spine 0] [lindex $vss_lower 0] [lindex $vss_spine 1] [expr {$vss_a + 0.8}]
rect metal5 [lindex $vin_spine 0] [lindex $vin_lower 0] [lindex $vin_spine 1] [expr {$vin_a + 1.0}]
rect metal4 140.3 [lindex $vss_lower 0] [lindex $vss_spine 1] [lindex $vss_lower 1]
rect metal5 [expr {$s1_x0 + 0.1}] [lindex $vin_upper 0] [lindex $vin_spine 1] [lindex $vin_upper 1]
rect metal5 [expr {$s2_x0 + 0.1}] [lindex $vin_lower 0] [lindex $vin_spine 1] [lindex $vin_lower 1]

# LANES
set top 176.4
dict for {net ys} $lane_span {
    set x [lane_x $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$net in {fire run}} {
        set y1 $top
    }
    rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

# LABELS
net_label vin metal5 [expr {[lindex $vin_spine 0] + 1.0}] [expr {$vin_a + 0.5}] 1
net_label vout metal4 171.9 88.2 2
net_label vss metal4 [expr {[lindex $vss_spine 0] + 1.0}] [expr {$vss_a + 0.5}] 3
net_label fire metal2 [lane_x fire] [expr {$top - 0.2}] 4
net_label run metal2 [lane_x run] [expr {$top - 0.2}] 5
net_label t1 metal4 100.0 89.9
net_label t2 metal4 100.0 86.5
net_label b1 metal3 135.0 100.0
net_label b2 metal3 135.0 76.4
foreach net {g12 g34 g5 g67} {
    net_label $net metal2 [lane_x $net] [lindex [dict get $lane_span $net] 0]
}

# OUTPUT
check_channels
select top cell
gds write mv_network.gds
quit -noprompt
