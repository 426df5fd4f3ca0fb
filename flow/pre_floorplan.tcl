# =============================================================================
# pre_floorplan.tcl  Kit cells frozen ahead of floorplan repair
# =============================================================================

source [file join [file dirname [info script]] keep_cells.tcl]
keep_sequencer_cells 1
