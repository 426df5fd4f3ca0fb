# =============================================================================
# post_cts.tcl  Timing repair once the clock tree is built
# =============================================================================

source [file join [file dirname [info script]] keep_cells.tcl]
keep_sequencer_cells 1

# The SDC is read again so that it propagates the clocks through the new tree.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
