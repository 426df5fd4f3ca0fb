# =============================================================================
# keep_cells.tcl  Freeze the sequencer's hand-placed kit cells
# =============================================================================

# The delay chain sets the word-line and precharge timing, and the clock gates
# and the buffer set the register clocks, so repair must neither resize nor
# remove them. u_wl_en is the reference of the address check.
proc keep_sequencer_cells { flag } {
  set kept_masters {sg13g2_dlygate4sd3_1 sg13g2_dlygate4sd1_1 sg13g2_lgcp_1}
  set kept_names   {u_register_clock u_wl_en}

  set kept 0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    set name   [$inst getName]
    if { [lsearch -exact $kept_masters $master] >= 0 || [lsearch -exact $kept_names $name] >= 0 } {
      $inst setDoNotTouch $flag
      incr kept
    }
  }

  # seven delay cells, the two clock gates, the register buffer and the
  # word-line gate
  if { $kept != 11 } {
    error "keep_cells: expected 11 kept instances, found $kept"
  }
  puts "keep_cells: dont_touch $flag on $kept instances"
}
