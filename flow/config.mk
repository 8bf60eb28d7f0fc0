FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = monoloop_ctrl
export PLATFORM = sky130hd
export WORK_HOME ?= $(PROJECT_DIR)/build/flow

export VERILOG_FILES ?= $(PROJECT_DIR)/rtl/monoloop_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# Both Liberty views lie just outside the specification's corners (ss 1.62 V 0 C,
# ff 1.98 V 85 C), so the flow repairs against the worse case.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# Fixed area rather than a utilisation, so that the power grid's 27 um stripes
# always land in the core of this small block.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# PLACEMENT
# One thread per tool. On a loaded machine the placer's idle threads spun for
# minutes of CPU on these 80 cells, and the CI budget counts CPU time. Timing is
# repaired after the tree, so the placer's own timing passes are left off.
export NUM_CORES = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# The stock port buffer was the weak clkdlybuf4s15_1, which slowed the clk_out
# edges into the analog phase generator.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__clkbuf_4

# CLOCK TREE
# The tree has 16 sinks in a 50 um core, so clkbuf_2 drives each level. The stock
# clkbuf_8 roots hung 40 transistors on clk_pad in every loop bench for no timing gain.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# TIMING REPAIR
# Port budgets follow the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export MONOLOOP_CTRL_SDC = $(FLOW_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
