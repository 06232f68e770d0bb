# Santrip sequencer flow configuration

SANTRIP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = santrip_sequencer
export DESIGN_NICKNAME = santrip_sequencer
export PLATFORM = ihp-sg13g2

# Instantiate the kit's clock gate
# The platform lists sg13g2_lgcp_1 as dont_use. That only keeps the mapper and
# the resizer from choosing it, so the instance in the RTL stays as written.
export VERILOG_FILES = $(SANTRIP_ROOT)/rtl/santrip_sequencer.sv
export VERILOG_DEFINES = -D SANTRIP_KIT_CELLS
export SDC_FILE = $(SANTRIP_ROOT)/flow/constraint.sdc

# Keep the SDC path for the step after the clock tree, where SDC_FILE is gone
export SANTRIP_SDC = $(SANTRIP_ROOT)/flow/constraint.sdc

# Repair and time at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SANTRIP_ROOT)/flow/make_tracks.tcl

# Build the tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree with port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SANTRIP_ROOT)/flow/post_cts.tcl

# Route
export FASTROUTE_TCL = $(SANTRIP_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
