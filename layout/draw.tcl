# GRID AND PAINT

proc grid {value} {
    format %.3f [expr {round(double($value) / 0.005) * 0.005}]
}

proc area {x0 y0 x1 y1} {
    set left [grid [expr {min($x0, $x1)}]]
    set right [grid [expr {max($x0, $x1)}]]
    set bottom [grid [expr {min($y0, $y1)}]]
    set top [grid [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# Vias take the kit's own drawing procedures, which add the directional metal overlaps.
proc via {kind x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    sky130::${kind}_draw
}

proc via_at {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    via $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack from metal1 up to the named metal, centred on one point.
proc stack {x y top} {
    set kinds {via1 via2 via3 via4}
    set count [dict get {m2 1 m3 2 m4 3 m5 4} $top]
    foreach kind [lrange $kinds 0 [expr {$count - 1}]] {
        via_at $kind $x $y
    }
    if {$count > 2} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# A label, and a port where an index is given.
proc net_label {name layer x y {index 0}} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$index} {
        port make $index
    }
}

# DEVICES
# Each transistor is the kit's generator cell with its own guard ring, placed with the ring centred
# on (x, y). "up" puts the gate contacts above the channel, "down" below it. The geometry below is
# what the generator draws for g5v0d10v5 devices of at least 0.42 um width and 0.5 um length.

proc mos {name type w l nf x y face args} {
    global device
    set options [dict create viagl 0 viagr 0 viagt 0 viagb 0]
    foreach {key value} $args {
        dict set options $key $value
    }
    set topc [expr {$face eq "up"}]
    set botc [expr {!$topc}]

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name \
        w $w l $l nf $nf m 1 topc $topc botc $botc guard 1 full_metal 1 {*}$options
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear

    set pitch [expr {$l + 0.29}]
    set nmos [expr {$type eq "nfet"}]
    set offset [expr {$nmos ? 0.155 : 0.18}]
    set gate_to_contact [expr {$nmos ? 0.275 : 0.32}]
    set centre [expr {$face eq "up" ? $y - $offset : $y + $offset}]
    set low [expr {$centre - $w / 2.0}]
    set high [expr {$centre + $w / 2.0}]
    set pad [expr {$face eq "up" ? $high + $gate_to_contact : $low - $gate_to_contact}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [grid [expr {$x + ($i - $nf / 2.0) * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [grid [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]]
    }
    set ring_x [expr {($nf * $pitch + 1.34) / 2.0}]
    set ring_y [expr {ceil(($w + ($nmos ? 1.62 : 1.665)) / 2.0 / 0.005 - 1e-6) * 0.005}]
    set device($name) [dict create type $type w $w l $l nf $nf x $x y $y face $face \
        low $low high $high pad $pad stripes $stripes gates $gates ring_x $ring_x ring_y $ring_y]
}

proc dev {name key} {
    global device
    dict get $device($name) $key
}

# Half width of a device's footprint: ring, plus the n-well of a pfet.
proc half_width {type l nf} {
    set ring [expr {($nf * ($l + 0.29) + 1.34) / 2.0 + 0.145}]
    expr {$type eq "pfet" ? $ring + 0.33 : $ring}
}

proc ring_height {type w} {
    expr {ceil(($w + ($type eq "nfet" ? 1.62 : 1.665)) / 2.0 / 0.005 - 1e-6) * 0.005}
}

# Metal1 bar over every gate contact of a device.
proc gate_bar {name} {
    set half [expr {[dev $name l] / 2.0 - 0.02}]
    set gates [dev $name gates]
    set pad [dev $name pad]
    rect metal1 [expr {[lindex $gates 0] - $half}] [expr {$pad - 0.115}] \
        [expr {[lindex $gates end] + $half}] [expr {$pad + 0.115}]
}

# Via1 on a gate contact, moved 0.05 um away from the channel to clear the source and drain metal.
proc gate_via {name {index 0}} {
    set x [lindex [dev $name gates] $index]
    set y [expr {[dev $name pad] + ([dev $name face] eq "up" ? 0.05 : -0.05)}]
    via_at via1 $x $y
    return [list $x $y]
}

# Via1 over the whole length of a source or drain stripe.
proc stripe_via {name index} {
    set x [lindex [dev $name stripes] $index]
    via via1 [expr {$x - 0.13}] [dev $name low] [expr {$x + 0.13}] [dev $name high]
}

# LOGIC ROWS
# A row stands on a metal1 rail with every ring edge centred on the rail. Its gate contacts face the
# channel on the other side. Stripes on the rail's net run straight into the rail in metal1, and every
# other stripe and gate leaves for the channel as a metal2 stub. Each entry of a row is
# {name type w l nf {net of each stripe} gate}, optionally followed by a gap before the device.

set pins {}
set metal2_shapes {}
set metal3_shapes {}
set taps [dict create]
set tap_points [dict create]

proc pin_reach {type w} {
    set offset [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set gate_to_contact [expr {$type eq "nfet" ? 0.275 : 0.32}]
    expr {[ring_height $type $w] - $offset + $w / 2.0 + $gate_to_contact + 0.23}
}

proc row_reach {entries} {
    set reach 0
    foreach entry $entries {
        lassign $entry name type w
        set reach [expr {max($reach, [pin_reach $type $w])}]
    }
    return $reach
}

proc logic_row {face rail x_start entries} {
    global pins
    set x_edge $x_start
    set placed {}
    foreach entry $entries {
        lassign $entry name type w l nf nets gate gap
        if {$gap eq ""} {
            set gap 0.4
        }
        set ring_half [expr {($nf * ($l + 0.29) + 1.34) / 2.0 + 0.145}]
        set x [grid [expr {$x_edge + $gap + $ring_half}]]
        set x_edge [expr {$x + $ring_half}]
        set height [ring_height $type $w]
        set y [expr {$face eq "up" ? $rail + $height : $rail - $height}]
        set side [expr {$face eq "up" ? "viagb" : "viagt"}]
        mos $name $type $w $l $nf $x $y $face $side 100
        if {$nf > 1} {
            gate_bar $name
        }
        set toward [expr {$face eq "up" ? 1 : -1}]

        # stripes on the rail or to the channel
        foreach net $nets stripe [dev $name stripes] {
            if {$net eq "rail"} {
                set edge [expr {$face eq "up" ? [dev $name low] : [dev $name high]}]
                rect metal1 [expr {$stripe - 0.115}] $edge [expr {$stripe + 0.115}] $rail
            } else {
                if {$face eq "up"} {
                    set y0 [expr {[dev $name high] - 0.36}]
                } else {
                    set y0 [expr {[dev $name low] + 0.1}]
                }
                via via1 [expr {$stripe - 0.13}] $y0 [expr {$stripe + 0.13}] [expr {$y0 + 0.26}]
                lappend pins [list $net $stripe [expr {$y0 + 0.13 + $toward * 0.08}] $face 0.1]
            }
        }

        # gate
        lassign [gate_via $name] gate_x gate_y
        lappend pins [list $gate $gate_x $gate_y $face 0.1]
        lappend placed [list $name $x [expr {$x - $ring_half}] [expr {$x + $ring_half}]]
    }
    return $placed
}

# Pins of a row before it is drawn: the x of every stripe off the rail and of every gate contact.
proc row_pins {x_start entries} {
    set x_edge $x_start
    set result {}
    foreach entry $entries {
        lassign $entry name type w l nf nets gate gap
        if {$gap eq ""} {
            set gap 0.4
        }
        set pitch [expr {$l + 0.29}]
        set ring_half [expr {($nf * $pitch + 1.34) / 2.0 + 0.145}]
        set x [grid [expr {$x_edge + $gap + $ring_half}]]
        set x_edge [expr {$x + $ring_half}]
        set i 0
        foreach net $nets {
            if {$net ne "rail"} {
                lappend result [list $net [grid [expr {$x + ($i - $nf / 2.0) * $pitch}]]]
            }
            incr i
        }
        lappend result [list $gate [grid [expr {$x + (0.5 - $nf / 2.0) * $pitch}]]]
    }
    return $result
}

# TRACK ASSIGNMENT
# Nets share a track where their runs do not overlap. Where a stub from the lower row and a stub
# from the upper row meet at one x, the lower row's net takes the lower track.

proc assign_tracks {lower_pins upper_pins lanes} {
    global taps
    set span [dict create]
    foreach pin [concat $lower_pins $upper_pins] {
        lassign $pin net x
        dict lappend span $net $x
    }
    dict for {net xs} $span {
        if {[dict exists $taps $net]} {
            lappend xs [dict get $taps $net]
        }
        if {$net in $lanes} {
            lappend xs [lane_x $net]
        }
        dict set span $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.45}] [expr {[tcl::mathfunc::max {*}$xs] + 0.45}]]
    }
    foreach row [list $lower_pins $upper_pins] {
        foreach a $row {
            foreach b $row {
                lassign $a net_a xa
                lassign $b net_b xb
                if {$net_a ne $net_b && abs($xa - $xb) < 0.38} {
                    error "pins of $net_a and $net_b too close at $xa"
                }
            }
        }
    }
    set below [dict create]
    dict for {net range} $span {
        dict set below $net {}
    }
    foreach a $lower_pins {
        lassign $a net_a xa
        foreach b $upper_pins {
            lassign $b net_b xb
            if {$net_a ne $net_b && abs($xa - $xb) < 0.38} {
                dict lappend below $net_b $net_a
            }
        }
    }
    set tracks [dict create]
    set left [dict keys $span]
    set index 0
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set ok 1
            foreach other [dict get $below $net] {
                if {![dict exists $tracks $other] || [dict get $tracks $other] >= $index} {
                    set ok 0
                }
            }
            if {$ok} {
                lappend ready [list $net {*}[dict get $span $net]]
            }
        }
        if {![llength $ready]} {
            error "no track order for [join $left {, }]"
        }
        set edge -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net x0 x1
            if {$x0 > $edge} {
                dict set tracks $net $index
                set edge $x1
                set left [lsearch -all -inline -not -exact $left $net]
            }
        }
        incr index
    }
    return $tracks
}

# Rail under a run of devices, from x0 to x1.
proc rail {y x0 x1} {
    rect metal1 $x0 [expr {$y - 0.35}] $x1 [expr {$y + 0.35}]
}

# CHANNELS
# Stubs run from each pin to its net's track, and tracks join the stubs of a net and reach its lane
# or its tap, where a metal4 riser takes the net to the other bands. The shapes are kept so that the
# layout can refuse a channel whose nets touch.

proc channel {tracks bottom top lanes} {
    global pins metal2_shapes metal3_shapes
    set reach [dict create]
    if {[info exists ::env(LAYOUT_PINS)]} {
        puts "PINS $pins"
    }
    set vias [dict create]
    foreach pin [lsort -real -index 1 $pins] {
        lassign $pin net x y face half
        if {![dict exists $tracks $net]} {
            error "net $net has no track"
        }
        set y_track [dict get $tracks $net]
        if {$y_track < $bottom || $y_track > $top} {
            error "track of $net at $y_track is outside the channel"
        }
        rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $y_track
        lappend metal2_shapes [list $net [expr {$x - $half}] [expr {min($y, $y_track) - 0.05}] \
            [expr {$x + $half}] [expr {max($y, $y_track) + 0.05}]]

        # Stubs of one net closer than a via pitch share one via2 through a metal2 bridge.
        set x_via $x
        if {[dict exists $vias $net] && $x - [lindex [dict get $vias $net] end] < 0.55} {
            set x_via [lindex [dict get $vias $net] end]
            rect metal2 $x_via [expr {$y_track - 0.19}] [expr {$x + $half}] [expr {$y_track + 0.19}]
        } else {
            via_at via2 $x $y_track
            dict lappend vias $net $x
        }
        lappend metal2_shapes [list $net [expr {min($x, $x_via) - 0.14}] [expr {$y_track - 0.19}] \
            [expr {max($x, $x_via) + 0.14}] [expr {$y_track + 0.19}]]
        dict lappend reach $net $x
    }
    # taps to the metal4 risers between bands
    global taps tap_points
    dict for {net xs} $reach {
        set y_track [dict get $tracks $net]
        if {[dict exists $taps $net]} {
            set x_tap [dict get $taps $net]
            lappend xs $x_tap
            via_at via3 $x_tap $y_track
            dict lappend tap_points $net $y_track
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        set edges [list [expr {$x0 - 0.19}] [expr {$x1 + 0.19}]]
        if {$net in $lanes} {
            track $net $y_track $x0
            set x1 [lane_x $net]
            set edges [list [expr {$x0 - 0.19}] [expr {$x1 + 0.19}]]
        } else {
            # A track of one pin is widened to the metal3 minimum area.
            if {$x1 - $x0 < 0.74} {
                set middle [expr {($x0 + $x1) / 2.0}]
                set x0 [expr {$middle - 0.37}]
                set x1 [expr {$middle + 0.37}]
                set edges [list [expr {min($x0, [lindex $edges 0])}] [expr {max($x1, [lindex $edges 1])}]]
            }
            rect metal3 $x0 [expr {$y_track - 0.165}] $x1 [expr {$y_track + 0.165}]
        }
        lappend metal3_shapes [list $net [lindex $edges 0] [expr {$y_track - 0.165}] \
            [lindex $edges 1] [expr {$y_track + 0.165}]]
    }
    set pins {}
}

proc touching {shapes space} {
    set clashes {}
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net_a ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] net_b bx0 by0 bx1 by1
            if {$net_a eq $net_b} {
                continue
            }
            if {$ax0 < $bx1 + $space && $bx0 < $ax1 + $space && $ay0 < $by1 + $space && $by0 < $ay1 + $space} {
                lappend clashes "$net_a/$net_b near [grid $ax0] [grid $ay0]"
            }
        }
    }
    return $clashes
}

proc check_channels {} {
    global metal2_shapes metal3_shapes
    set clashes [concat [touching $metal2_shapes 0.14] [touching $metal3_shapes 0.3]]
    if {[llength $clashes]} {
        error "channel nets too close: [join $clashes {, }]"
    }
}

# Metal4 risers through the bands, one for each tapped net.
proc risers {} {
    global taps tap_points
    set shapes {}
    dict for {net x} $taps {
        set ys [dict get $tap_points $net]
        if {[llength $ys] < 2} {
            error "riser of $net reaches one channel only"
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
        rect metal4 [expr {$x - 0.165}] $y0 [expr {$x + 0.165}] $y1
        lappend shapes [list $net [expr {$x - 0.165}] $y0 [expr {$x + 0.165}] $y1]
    }
    set clashes [touching $shapes 0.3]
    if {[llength $clashes]} {
        error "risers too close: [join $clashes {, }]"
    }
}
