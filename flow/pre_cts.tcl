# The clocks come from the ring and the latches' gates, whose nets stay as drawn, so there is no tree
# to build, and the tree builder crashes on them. They are removed for it and read again after it.
delete_generated_clock [get_clocks {rearm}]
delete_clock [get_clocks {lap go}]
