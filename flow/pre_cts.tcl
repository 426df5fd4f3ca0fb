# =============================================================================
# pre_cts.tcl  Kit cells released for the clock tree
# =============================================================================

# The tree builder reconnects the clock pins of these cells and stops on a
# dont_touch instance (ODB-0370), so they are released here and frozen again
# in post_cts.tcl.
source [file join [file dirname [info script]] keep_cells.tcl]
keep_sequencer_cells 0
