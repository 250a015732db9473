# Slack of the routed sequencer

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(SEQ_RESULTS)/5_route.odb
read_sdc $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SEQ_RESULTS)/5_route.spef
read_spef $::env(SEQ_RESULTS)/5_route.spef

# Report each corner, then the worst of both
foreach corner {slow fast} {
  set setup [format %.3f [worst_slack -max -corner $corner]]
  set hold [format %.3f [worst_slack -min -corner $corner]]
  puts "seq_flow: $corner corner, setup slack $setup ns, hold slack $hold ns"
}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
