# Repair timing after the clock tree

foreach inst [get_cells {u_clkgate.* u_load_gate}] {
  set_dont_touch $inst
}
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)
repair_timing_helper
detailed_placement
