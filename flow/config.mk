# Clock generator logic in the stock flow

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))..)
FLOW_DIR := $(PROJECT)/flow

export DESIGN_NAME = clockgen_logic
export DESIGN_NICKNAME = clockgen_logic
export PLATFORM = ihp-sg13g2

# Sources
# SYNTH_HDL_FRONTEND = slang makes the flow's synth_preamble.tcl hand every
# file at once to the read_slang command built into Yosys, so no plugin is
# loaded.
export VERILOG_FILES = $(PROJECT)/rtl/clockgen_regs_pkg.sv \
  $(filter-out $(PROJECT)/rtl/clockgen_regs_pkg.sv,$(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Synthesis
# Map for area against the lclk period, which keeps the netlist and its
# routing small.
export ABC_CLOCK_PERIOD_IN_PS = 10158
export ABC_AREA = 1

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN = 0.1

# Hold buffers
# The hold repair reaches for dlygate4sd3 first, 0.55 ns at the slow corner.
# On the div16 and div32 inputs that breaks setup in the 1.17 ns div8 period,
# and the repair gave up there with no hold margin. dlygate4sd2 is left out
# too, to keep setup margin on those inputs, so the repair uses dlygate4sd1
# and buffers.
export DONT_USE_CELLS = sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# Floorplan and placement
# Padding around each cell eases pin access. With it the detailed router
# took about 40% less CPU time on this design.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
