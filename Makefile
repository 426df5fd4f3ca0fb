# =============================================================================
# Makefile  Forbit build, tests and sign-off
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
export PDK_ROOT PDK

# Python packages live in a virtual environment of the build, ahead of the
# system's on PATH, so the benches' post steps run with the same packages
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQ_NET  := build/sequencer/sequencer_routed.spice
SEQ_SYN  := build/sequencer/sequencer_synth.spice
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_NET  := $(FLOW_WORK)/results/ihp-sg13g2/sequencer/base/6_final.v
FLOW_RPT  := $(FLOW_WORK)/reports/ihp-sg13g2/sequencer/base/address_check.rpt
LIBERTY   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists sequencer flow venv test signoff check demo march generated clean

all: venv netlists sequencer layout

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------
venv: $(VENV)/installed

# cocotb must find libpython and its own VPI library for vvp
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/cocotb-config --libpython > /dev/null
	test -f "$$($(VENV)/bin/cocotb-config --lib-name-path vpi icarus)"
	@touch $@

# -----------------------------------------------------------------------------
# Leaf cells
# -----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem needs its own folder in HOME, or runs started together can exit
# without writing a netlist
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# -----------------------------------------------------------------------------
# Sequencer
# -----------------------------------------------------------------------------
sequencer: $(SEQ_NET) $(SEQ_SYN) $(FLOW_RPT)

build/sequencer/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl -l $(@D)/yosys.log

$(SEQ_SYN): build/sequencer/sequencer.v scripts/netlist_spice.py scripts/write_spice.tcl
	$(PYTHON) scripts/netlist_spice.py $< $@

# the macro benches simulate the routed netlist, clock tree included; its
# ports are put back in the order of the RTL
# Each net gets the wire capacitance of the flow's SPEF. The SPEF is written
# by the same flow run as the netlist and has no rule of its own, so it is
# left out of the prerequisites, and the script fails when it is missing.
$(SEQ_NET): $(FLOW_NET) build/sequencer/sequencer.v scripts/netlist_spice.py scripts/write_spice.tcl
	$(PYTHON) scripts/netlist_spice.py --ports-like build/sequencer/sequencer.v \
	  --spef $(dir $(FLOW_NET))6_final.spef $< $@

# -----------------------------------------------------------------------------
# Sequencer flow: the stock OpenROAD flow at the slow and fast corners
# -----------------------------------------------------------------------------
flow: $(FLOW_NET) $(FLOW_RPT)

# one thread, and every run starts from an empty folder
$(FLOW_NET): rtl/sequencer.sv $(filter-out flow/address_check.tcl,$(wildcard flow/*))
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
	  WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=1 finish > $(FLOW_WORK)/flow.log 2>&1 \
	  || { tail -n 20 $(FLOW_WORK)/flow.log; echo "flow failed, see $(FLOW_WORK)/flow.log"; exit 1; }
	@test -s $@ || { echo "no netlist $@"; exit 1; }

# a_q against wl_en with the decoder's delay at each corner, one session a
# corner's margin
$(FLOW_RPT): $(FLOW_NET) flow/address_check.tcl flow/constraint.sdc
	RESULTS_DIR=$(abspath $(dir $(FLOW_NET))) ADDRESS_REPORT=$(abspath $@) \
	  SLOW_LIB_FILES=$(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib \
	  FAST_LIB_FILES=$(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib \
	  SEQUENCER_SDC=$(abspath flow/constraint.sdc) \
	  openroad -exit -no_init -threads 1 flow/address_check.tcl > $(FLOW_WORK)/address_check.log 2>&1 \
	  || { tail -n 20 $(FLOW_WORK)/address_check.log; echo "address check failed"; exit 1; }
	@test -s $@ || { echo "no report $@"; exit 1; }

# -----------------------------------------------------------------------------
# Layout: the drawn blocks, each by its own Magic script, and the schematics
# that LVS holds them to
# -----------------------------------------------------------------------------
.PHONY: layout
MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COLUMN_LEAVES := bitcell precharge write_driver sense_amp
DECODER_LEAVES := predecoder row_driver
REPLICA_LEAVES := replica_cell precharge sae_driver
ARRAY_LEAVES   := $(sort $(COLUMN_LEAVES) $(REPLICA_LEAVES))

layout: build/layout/column.gds build/layout/column_schematic.spice \
        build/layout/row_decoder.gds build/layout/row_decoder_schematic.spice \
        build/layout/replica_column.gds build/layout/replica_column_schematic.spice \
        build/layout/array.gds build/layout/array_schematic.spice

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/bitcell.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { echo "no GDS in $@, see $(@D)/$*.log"; exit 1; }

# the array places the columns' and the replica's GDS
build/layout/array.gds: build/layout/column.gds build/layout/replica_column.gds

build/layout/column_schematic.spice: $(COLUMN_LEAVES:%=build/xschem/%.spice) spice/column.spice
	@mkdir -p $(@D)
	cat $^ > $@

# The drawn decoder and replica carry their own wires, so the estimated wire
# capacitors of their hand-written netlists stay out of the LVS schematic
build/layout/row_decoder_schematic.spice: $(DECODER_LEAVES:%=build/xschem/%.spice) spice/row_decoder.spice
	@mkdir -p $(@D)
	cat $(filter build/xschem/%,$^) > $@
	grep -iv '^cwire_' spice/row_decoder.spice >> $@

build/layout/replica_column_schematic.spice: $(REPLICA_LEAVES:%=build/xschem/%.spice) spice/replica_column.spice
	@mkdir -p $(@D)
	cat $(filter build/xschem/%,$^) > $@
	grep -iv '^cwire_' spice/replica_column.spice >> $@

build/layout/array_schematic.spice: $(ARRAY_LEAVES:%=build/xschem/%.spice) spice/column.spice \
                                    spice/replica_column.spice spice/array.spice
	@mkdir -p $(@D)
	cat $(filter build/xschem/%,$^) spice/column.spice > $@
	grep -iv '^cwire_' spice/replica_column.spice >> $@
	cat spice/array.spice >> $@

# pictures of the drawn column, and of the decoder beside the array, committed;
# KLayout's Python ($PYTHON_EXE) draws them
.PHONY: layout-plot
PYTHON_EXE ?= python3
layout-plot: build/layout/column.gds build/layout/array.gds build/layout/row_decoder.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/column.gds column doc/column_layout.png
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/array.gds array doc/array_layout.png \
	  build/layout/row_decoder.gds row_decoder

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# Everything CI runs: build, tests, open items, sign-off. The unit tests and
# every configuration run side by side, each into its own log, because a
# two-core host would otherwise idle a core while the tests, the column's DRC
# or the last march run alone. The logs are printed in order once all end.
LOGS := build/logs

check: all
	@rm -rf $(LOGS) && mkdir -p $(LOGS)
	@$(PYTHON) -m pytest -q tests > $(LOGS)/pytest.log 2>&1 & tests=$$!; \
	configs=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > $(LOGS)/$$name.log 2>&1 & configs="$$configs $$!:$$name"; \
	done; \
	status=0; wait $$tests || status=1; cat $(LOGS)/pytest.log; \
	echo "---- signoff/pending"; cat signoff/pending; echo "----"; \
	for entry in $$configs; do \
	  wait $${entry%%:*} || status=1; cat $(LOGS)/$${entry#*:}.log; \
	done; exit $$status

# generated sources, committed beside their generators
generated:
	$(PYTHON) scripts/gen_forbit.py
	for sequence in macro access power standby events duty solid; do \
	  $(PYTHON) -m measure.stimulus $$sequence benches/stim_$$sequence.inc; \
	done

# four writes, each read back in the next cycle, at the typical corner
DEMO_RUN := build/signoff/forbit.sim.power/spec/power/tt
demo: all
	signoff sim signoff/forbit.toml power --corner tt -j 1
	$(PYTHON) -m measure.readback power --outputs $(DEMO_RUN)/readback.txt --cells $(DEMO_RUN)/cells.txt

# march at the typical corner, about half an hour on one core
march: all
	signoff sim signoff/forbit.toml macro --corner tt -j 1
	@cat build/signoff/forbit.sim.macro/spec/macro/tt/post.log

# -----------------------------------------------------------------------------
# Sweeps outside CI
# -----------------------------------------------------------------------------
# three runs at a time, each in its own folder under build/sweeps
.PHONY: crossings margin-sweep grid model-grid plots

crossings: all
	$(PYTHON) scripts/sweeps.py crossings

margin-sweep: all
	$(PYTHON) scripts/sweeps.py margin

grid: all
	$(PYTHON) scripts/sweeps.py grid

# 125 model points, about 273 CPU-minutes
model-grid: all
	$(PYTHON) scripts/sweeps.py model-grid --workers 6

# -----------------------------------------------------------------------------
# Datasheet curves, drawn from runs at the typical corner and the model grid
# -----------------------------------------------------------------------------
PLOT_RUNS := build/plots

plots: all
	rm -rf $(PLOT_RUNS) && mkdir -p $(PLOT_RUNS)
	for bench in hold_snm read_snm write_snm model; do \
	  signoff sim signoff/forbit.toml $$bench --corner tt --samples 0 -j 1 \
	    --out $(PLOT_RUNS)/$$bench > $(PLOT_RUNS)/$$bench.log 2>&1 || exit 1; \
	done
	$(PYTHON) scripts/plot_curves.py butterflies $(PLOT_RUNS)/hold_snm/spec/hold_snm/tt \
	  $(PLOT_RUNS)/read_snm/spec/read_snm/tt $(PLOT_RUNS)/write_snm/spec/write_snm/tt \
	  doc/butterflies.png
	$(PYTHON) scripts/plot_curves.py differential $(PLOT_RUNS)/model/spec/model/tt \
	  doc/bitline_differential.png
	$(PYTHON) scripts/plot_curves.py access doc/model_grid.csv doc/access_grid.png

clean:
	rm -rf build
