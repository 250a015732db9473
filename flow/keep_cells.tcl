# Keep the hand-placed kit cells

foreach pattern {u_pd_delay.* u_clkgate.* u_load_gate u_ret u_ready u_rst} {
  foreach inst [get_cells $pattern] {
    set_dont_touch $inst
  }
}
