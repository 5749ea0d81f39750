# One corner of the routed controller: MV_LIB, MV_RESULTS and MV_SDC come from flow/run.sh.
read_liberty $::env(MV_LIB)
read_db $::env(MV_RESULTS)/6_final.odb
read_spef $::env(MV_RESULTS)/6_final.spef
source $::env(MV_SDC)

# RING AS DRAWN
set ring [get_cells {u_start g_ring[*].u_stage}]
if {[llength $ring] != 13} {
  error "ring has [llength $ring] stages"
}
foreach cell $ring {
  if {[get_property [get_property $cell liberty_cell] name] ne "sky130_fd_sc_hd__a2111oi_0"} {
    error "ring stage [get_full_name $cell] was changed"
  }
}

# LOOP CUTS
# Every arc that the timer cut to break a loop must be one that the SDC names.
set cuts [file join $::env(MV_OUT) disabled_$::env(MV_CORNER).txt]
report_disabled_edges > $cuts
set stray 0
set file [open $cuts]
foreach line [split [read $file] \n] {
  if {[string match "* loop*" $line] && ![string match "*constraint*" $line]} {
    puts "loop cut not named in the SDC: $line"
    incr stray
  }
}
close $file
if {$stray} {
  error "$stray loop cuts not named in the SDC"
}

# CHECKS
# Setup-type checks (setup, recovery, the ring hazard's setup side, output settling) and hold-type
# checks (hold, removal, its hold side), each with the derates of the SDC.
set report [file join $::env(MV_OUT) checks_$::env(MV_CORNER).txt]
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 3 > $report
set setup [worst_slack -max]
set hold [worst_slack -min]
if {![string is double -strict $setup] || ![string is double -strict $hold]} {
  error "a slack is missing: setup '$setup' hold '$hold'"
}
puts [format "setup_ns = %.4f" $setup]
puts [format "hold_ns = %.4f" $hold]
puts [format "slack_ns = %.4f" [expr {min($setup, $hold)}]]
