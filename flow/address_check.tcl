# =============================================================================
# address_check.tcl  Address settled ahead of wl_en, each flow corner
# =============================================================================

# a_q must settle before wl_en rises by the row decoder's delay plus 0.2 ns,
# so that no unaddressed word line glitches. The decoder is transistors and
# has no Liberty view, so its delay at each flow corner is typed below from
# the sequencer_timing bench (t_decoder_ns) at the matching corner, on the
# routed netlist with its wire capacitance (0.271 and 0.112 ns, 2026-12-26),
# rounded up. The rows decoder_delay_slow and decoder_delay_fast hold the
# transistors to these figures. A data check takes one margin for every
# corner, so each corner is checked with its own.

set guard_ns 0.2
set decoder_ns(slow) 0.28    ;# ss, 1.08 V, 125 C
set decoder_ns(fast) 0.12    ;# ff, 1.32 V, -40 C

set results $::env(RESULTS_DIR)
set report  $::env(ADDRESS_REPORT)

# -----------------------------------------------------------------------------
# Routed design at both corners
# -----------------------------------------------------------------------------

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# wl_en rises with the delayed clock, while en_q and RST_N are already high,
# so their arcs through u_wl_en are disabled to keep that edge the reference.
set_disable_timing -from B -to X [get_cells u_wl_en]
set_disable_timing -from C -to X [get_cells u_wl_en]

# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

set lines {}
foreach corner {slow fast} {
  set margin [expr {$decoder_ns($corner) + $guard_ns}]
  foreach bit {0 1 2 3} {
    set_data_check -rise_from [get_ports wl_en] -to [get_ports "a_q\[$bit\]"] -setup $margin
  }

  set paths [find_timing_paths -to [get_ports {a_q[*]}] -corner $corner \
               -path_delay max -group_path_count 8]
  if { [llength $paths] != 4 } {
    error "address_check: [llength $paths] checked paths at $corner, expected 4"
  }
  set worst [get_property [lindex $paths 0] slack]
  foreach path $paths {
    set worst [expr {min($worst, [get_property $path slack])}]
  }
  report_checks -to [get_ports {a_q[*]}] -corner $corner -path_delay max -format full
  lappend lines [format "address_slack_%s_ns = %.4f" $corner $worst]
  lappend lines [format "address_margin_%s_ns = %.4f" $corner $margin]
}

set handle [open $report w]
puts $handle [join $lines "\n"]
close $handle
puts [join $lines "\n"]
