# ==============================================================================
# post_cts.tcl      Timing repair after the clock tree
# ==============================================================================

# The port delays follow the built tree, so the SDC is read again here. The
# loads it sets are timed only after the parasitics are estimated again.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
