# Free the clock gates for the tree builder
# The tree builder must reconnect their CLK pins; post_cts.tcl keeps them again
# before timing repair, so no step resizes them.

foreach inst [get_cells {u_clkgate.* u_load_gate}] {
  unset_dont_touch $inst
}
