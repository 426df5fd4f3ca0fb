# =============================================================================
# write_spice.tcl  Gate netlist to SPICE with Yosys write_spice
# =============================================================================

set top $::env(SPICE_TOP)

# kit cells as black boxes, pins in the order of their .subckt lines
yosys read_verilog -lib $::env(SPICE_STUBS)
yosys read_verilog $::env(SPICE_NETLIST)

# A netlist whose ports are in another order than the RTL (OpenROAD writes
# them sorted) is wrapped, because the benches connect by position.
if { [info exists ::env(SPICE_WRAPPER)] } {
  yosys rename $top ${top}_core
  yosys read_verilog $::env(SPICE_WRAPPER)
  yosys hierarchy -check -top $top
  yosys flatten
} else {
  yosys hierarchy -check -top $top
}

# aliases merged, constants on tie cells
# Aliases are merged once before the buses are split and once after, or an
# alias of one bit (gap[0] = wl_phase) stays and is written as a voltage source.
yosys opt_clean -purge
yosys splitnets
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# supplies
# Netlists carry no supply pins, so every cell's VDD and VSS is connected to
# new top-level ports here. write_spice would otherwise leave them open.
yosys add -inout VDD 1 $top
yosys add -inout VSS 1 $top

yosys tee -q -o $::env(SPICE_CELL_LIST) select -list $top/t:*
set handle [open $::env(SPICE_CELL_LIST)]
set cells [split [string trim [read $handle]] \n]
close $handle

foreach entry $cells {
  set cell [string range $entry [expr {[string length $top] + 1}] end]
  yosys connect -port $cell VDD VDD
  yosys connect -port $cell VSS VSS
}

# the top must be written as a subcircuit, not as a bare deck
yosys setattr -mod -unset top $top
yosys write_spice -neg VSS -pos VDD -nc_prefix open_ $::env(SPICE_OUTPUT)
