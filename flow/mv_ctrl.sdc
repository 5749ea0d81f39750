current_design mv_ctrl

# NETLIST POINTS
proc driver_pin {net} {
  get_pins -of_objects [get_nets $net] -filter "direction == output"
}

proc driver_cell {net} {
  get_cells -of_objects [driver_pin $net]
}

proc pin_of {cell lib_pin} {
  get_pins -of_objects [get_cells $cell] -filter "lib_pin_name == $lib_pin"
}

proc input_on {cell net} {
  set name [get_full_name [get_nets $net]]
  foreach pin [get_pins -of_objects [get_cells $cell] -filter "direction == input"] {
    if {[get_full_name [get_nets -of_objects $pin]] eq $name} {
      return $pin
    }
  }
  error "no input of [get_full_name $cell] on $name"
}

proc load_pins {net lib_pin} {
  get_pins -of_objects [get_nets $net] -filter "direction == input && lib_pin_name == $lib_pin"
}

proc cut {pin} {
  set cell [get_cells -of_objects $pin]
  set out [get_pins -of_objects $cell -filter "direction == output"]
  set_disable_timing -from [get_property $pin lib_pin_name] -to [get_property $out lib_pin_name] $cell
}

set phase_latch [driver_cell phase]
set done_latch [driver_cell done]
set go_pin [driver_pin [get_nets -of_objects [pin_of $phase_latch GATE]]]
set rearm_pin [driver_pin [get_nets -of_objects [pin_of $done_latch GATE]]]
set run_gate [driver_cell run]
set not_run [get_nets -of_objects [get_pins -of_objects $run_gate -filter "direction == input"]]
set xor_gate [driver_cell $not_run]
set ring_stop [get_cells {g_ring[10].u_stage}]
set ring_source [pin_of $ring_stop Y]
set tap [get_pins {g_ring[2].u_stage/Y}]

# LOOP CUTS
# The timer breaks every loop at an arc of its own choosing, whatever the SDC disables, so these
# are the arcs it picks on this netlist, named here. Each is a loop that the controller closes on
# purpose. The STA script fails if the timer cuts any other arc.
# Ring: the lap clock starts at the output of the cut stage and runs round the other twelve.
cut [pin_of $ring_stop A1]
# run starts the ring; from the tap on the ring is the lap clock, not data.
cut [get_pins u_start/A2]
# phase and run: go closes once the phase latch has followed, so phase is not traced into run.
cut [input_on $xor_gate phase]
# run and the re-arm gate: the gate closes once the done latch has followed.
cut [input_on [get_cells -of_objects $rearm_pin] $not_run]

# RING CLEAR
# A reset holds the ring at rest through the clear, and its release moves no node of the ring, so
# the clear's arcs into the ring are not timed.
foreach pin [load_pins clear B1] {
  cut $pin
}

# DERATES
set early 0.95
set late 1.05
set_timing_derate -early $early
set_timing_derate -late $late

# LAP FROM THE RING
# The period is the ring's own lap at the loaded corner, taken with the early derate so that every
# check against the next lap is made with the shortest one. The cut stage itself cannot be timed, so
# it counts as the fastest of the other twelve stages for each edge.
proc arrival_ns {pin rise_fall} {
  set vertex [lindex [sta::Pin_vertices $pin] 0]
  set path [sta::vertex_worst_arrival_path_rf $vertex $rise_fall min]
  if {$path eq "NULL"} {
    error "no lap arrival at [get_full_name $pin]"
  }
  expr {[$path arrival] * 1e9}
}

proc fastest_stage_ns {stop rise_fall} {
  set fastest ""
  foreach cell [get_cells {g_ring[*].u_stage}] {
    if {[get_full_name $cell] eq [get_full_name $stop]} {
      continue
    }
    set edge [get_timing_edges -from [pin_of $cell A1] -to [pin_of $cell Y]]
    set delay [get_property $edge delay_min_$rise_fall]
    if {$fastest eq "" || $delay < $fastest} {
      set fastest $delay
    }
  }
  return $fastest
}

set probe 1000.0
create_clock -name lap -period [expr {2 * $probe}] -waveform [list 0 $probe] $ring_source
set_propagated_clock [get_clocks lap]
report_checks > /dev/null
set stop_in [pin_of $ring_stop A1]
set high_ns [expr {[arrival_ns $stop_in rise] + $early * [fastest_stage_ns $ring_stop fall]}]
set low_ns [expr {[arrival_ns $stop_in fall] - $probe + $early * [fastest_stage_ns $ring_stop rise]}]
if {$high_ns <= 0 || $low_ns <= 0} {
  error "lap not found: high $high_ns ns, low $low_ns ns"
}
set lap_ns [expr {$high_ns + $low_ns}]
puts [format "lap_ns = %.4f (high %.4f, low %.4f)" $lap_ns $high_ns $low_ns]

# CLOCKS
# lap is the ring node after the cut. The tap, ring[3], is five stages on, so the counter counts
# on the falling edge of lap plus those five stages, which the propagated clock carries.
create_clock -name lap -period $lap_ns -waveform [list 0 $high_ns] $ring_source
# The done latch opens when the decode of the count reaches the re-arm gate, traced from the tap
# through the counter, so the re-arm edge is the counting edge plus its own delay.
create_generated_clock -name rearm -source $ring_source -master_clock lap -edges {2 3 4} $rearm_pin
# go opens on below, which has no relation to the ring, so go is a clock of its own and every
# crossing between it and the ring keeps a bound of one lap instead of a clock relation.
create_clock -name go -period $lap_ns -waveform [list 0 $high_ns] $go_pin
foreach {from to} {go {lap rearm} {lap rearm} go} {
  set_max_delay $lap_ns -from [get_clocks $from] -to [get_clocks $to] -ignore_clock_latency
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
set_propagated_clock [all_clocks]

# LATCHES
# Each latch must see its input settled when it opens, because it closes through its own output
# within a few gates. No time is borrowed.
set_max_time_borrow 0 [list $phase_latch $done_latch]

# RING HAZARD
# At a re-arm run must fall while ring[13] is low, between its fall three stages before the counting
# edge and its rise ten stages after it, or u_start is pulled back in mid-edge.
set start_ring [get_pins u_start/A1]
set start_run [get_pins u_start/A2]
set_data_check -rise_from $start_ring -fall_to $start_run -setup 0
set_data_check -fall_from $start_ring -fall_to $start_run -hold 0
# The timer makes a data check a zero-cycle check. These move its setup side on to the rise of
# ring[13] after the counting edge and keep its hold side on the fall just before that edge.
set_multicycle_path 1 -setup -to $start_run
set_multicycle_path -1 -hold -to $start_run

# FIRE PULSES
# The decodes must settle within a lap of the counting edge that ends the pulse.
set_output_delay 0 -max -clock lap -clock_fall -reference_pin $tap [get_ports {fire_a fire_b}]
set_load 0.005 [get_ports {fire_a fire_b}]

# RESET
# rst_n comes from the start-up block with no relation to the ring. It is bounded by a lap, long
# before the done latch can open at the fifth counting edge. A release next to go fires at once or
# at the next below, so no hold check applies.
set_input_delay 0 -clock go [get_ports rst_n]
set reset_pins [list [pin_of $phase_latch RESET_B] [pin_of $done_latch RESET_B]]
set_max_delay $lap_ns -from [get_ports rst_n] -to $reset_pins -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n] -to $reset_pins
set_input_transition 0.2 [get_ports {below rst_n}]
