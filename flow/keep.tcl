# The layout holds exactly the netlist that the transistor-level benches simulate: the ring is the
# delay chain, and the latches and decodes close self-timed loops that resizing or buffering would
# move. The flow places and routes these cells and adds only taps, fill and antenna diodes.
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
}
foreach net [[ord::get_db_block] getNets] {
  if {![$net isSpecial]} {
    $net setDoNotTouch 1
  }
}
