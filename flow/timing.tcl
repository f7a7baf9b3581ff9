# ==============================================================================
# timing.tcl      Routed sequencer timed at one corner
# ==============================================================================

read_db      $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_spef    $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Judged at 5 % whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
