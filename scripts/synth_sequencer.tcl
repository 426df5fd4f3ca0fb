# =============================================================================
# synth_sequencer.tcl  Yosys synthesis of the sequencer to sg13g2
# =============================================================================

set cells   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# kit cells stay black boxes
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/sequencer.sv
yosys hierarchy -check -top sequencer

# generic synthesis
yosys synth -top sequencer -flatten

# technology mapping
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

file mkdir build/sequencer
yosys write_verilog -noattr -noexpr -nohex -nodec build/sequencer/sequencer.v
