PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = vco_mash_ctrl
export DESIGN_NICKNAME = vco_mash_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/vco_mash_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
# the RTL's OPENROAD_CLKGATE instances become the kit's clock gate, dlclkp_1
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export VCO_MASH_SDC = $(SDC_FILE)

# OUTPUTS
export WORK_HOME = $(PROJECT_DIR)/build/flow
export NUM_CORES = 2
export OR_SEED = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

# PORT BUFFERS
# the port buffers' default pick, clkdlybuf4s15_1, adds 0.6 ns to each strobe
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# CLOCK TREE
# No delay buffers to balance the strobe gates against the registers, so the forwarded
# strobes leave from next to the root. Small tree buffers: the default pick, clkbuf_16, burns
# 14 uW each at 80 MHz (typical Liberty) in a tree of some 30 sinks.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -root_buf sky130_fd_sc_hd__clkbuf_4 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# GLOBAL ROUTE
# no repair after global routing: with both corners in one session the strobes' latency is taken
# from the fast corner against slow data, so that repair chases paths that each corner alone meets
export SKIP_INCREMENTAL_REPAIR = 1


# DETAILED ROUTE
# the stock arguments with -no_pin_access: the router keeps the pin access of the global route
# step, which nothing changes after it, rather than redo it (2 core-minutes)
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
