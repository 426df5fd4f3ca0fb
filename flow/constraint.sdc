# =============================================================================
# constraint.sdc  Sequencer timing for the OpenROAD flow
# =============================================================================

current_design sequencer

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
# 50 MHz, the macro's cycle. The platform reads clk_period for synthesis by
# its name, so the variable keeps that name.

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports CLK]

# propagated once the tree exists; post_cts.tcl reads this file again
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Inputs settle 5 ns before the rising edge of CLK, as in the benches, and
# are held for 2 ns after it. These are the macro's setup and hold at its pins.

set inputs [delete_from_list [all_inputs] [get_ports CLK]]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]

set_input_delay -clock clk -max 15.0 $inputs
set_input_delay -clock clk -min 2.0  $inputs

# macro control drivers, decoder inputs and the wire to them
set_load 0.010 [all_outputs]
