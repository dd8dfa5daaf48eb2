# ======================================================================================================
# post_cts.tcl    timing repair once the clock tree is built
# ======================================================================================================

# The SDC is read again with the tree marked as built, so that the repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
