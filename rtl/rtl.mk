# Santrip sequencer build

RTL_BUILD ?= build/rtl
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SG13_CELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_RTL := rtl/santrip_sequencer.sv

# Keep the including Makefile's default goal
rtl_saved_goal := $(.DEFAULT_GOAL)

.PHONY: rtl netlist

rtl: $(RTL_BUILD)/santrip_sequencer_cosim.vvp

netlist: $(RTL_BUILD)/santrip_sequencer.v $(RTL_BUILD)/santrip_sequencer.spice

# Compile the d_cosim model
# The wrapper goes first so that its timescale covers the sequencer.
$(RTL_BUILD)/santrip_sequencer_cosim.vvp: rtl/santrip_sequencer_cosim.sv $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s santrip_sequencer_cosim -o $@ $^

# Synthesise to the kit cells
$(RTL_BUILD)/santrip_sequencer.v $(RTL_BUILD)/santrip_sequencer.json &: $(SEQUENCER_RTL) rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp RTL_BUILD=$(RTL_BUILD) PDK_ROOT=$(PDK_ROOT) \
		yosys -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl

# Write the SPICE netlist
$(RTL_BUILD)/santrip_sequencer.spice: $(RTL_BUILD)/santrip_sequencer.json rtl/netlist_spice.py
	$(PYTHON) rtl/netlist_spice.py $< $(SG13_CELL_SPICE) $@

# Run the sequencer bench, reset test and flow
.PHONY: sequencer-bench sequencer-reset sequencer-flow

sequencer-bench sequencer-reset sequencer-flow:
	$(PYTHON) -m santrip.sequencer_checks $(patsubst sequencer-%,%,$@)

.DEFAULT_GOAL := $(rtl_saved_goal)
