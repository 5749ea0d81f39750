read_liberty $::env(CTRL_LIBERTY)
read_verilog $::env(CTRL_NETLIST)
link_design mv_ctrl

# The reset arcs of the latches and the counter are left out of timing unless enabled.
set sta_preset_clear_arcs_enabled 1

# LOADS
# The same wire estimates as the SPICE netlist, and the top level's wire on each fire line.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]
foreach net [get_nets *] {
  if {[llength [get_ports -quiet [get_full_name $net]]] == 0} {
    set pins [llength [get_pins -of_objects $net]]
    set_load [expr {$::env(CTRL_WIRE_BASE_PF) + $::env(CTRL_WIRE_PIN_PF) * $pins}] $net
  }
}
set_load $::env(CTRL_FIRE_LOAD_PF) [all_outputs]

# SDF
if {[info exists ::env(CTRL_SDF)]} {
  write_sdf -divider / -digits 4 -no_timestamp $::env(CTRL_SDF)
}

# ARCS THAT BREAK LOOPS
# write_sdf gives the arc at which STA breaks each loop a delay of zero, so those are reported one by one.
if {[info exists ::env(CTRL_ARCS)]} {
  foreach {instance from to} $::env(CTRL_ARCS) {
    puts "ARC $instance $from $to"
    report_dcalc -max -digits 4 -from $instance/$from -to $instance/$to
  }
}
