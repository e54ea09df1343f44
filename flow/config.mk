# ------------------------------------------------------------------------------
# config.mk  stock sky130hd flow settings for bounce_logic
# ------------------------------------------------------------------------------
export DESIGN_NAME     = bounce_logic
export DESIGN_NICKNAME = bounce_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/logic/clock_gate.sv \
                       $(PROJECT_ROOT)/logic/conversion_timer.sv \
                       $(PROJECT_ROOT)/logic/bounce_counter.sv \
                       $(PROJECT_ROOT)/logic/bounce_logic.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# The kit has no 0 C view. At 1.60 V the -40 C view is slower than the 100 C
# one, so it bounds the slow end, and 1.95 V at -40 C bounds the fast end.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# CLK reaches six registers, the gate's latch and its AND, so the smallest
# clock buffer drives every branch. The stock tree of clkbuf_16 cells, with
# delay buffers to balance the gated branch and dummy loads, drew more
# current at 20 MHz than the registers that it fed.
export CTS_ARGS = -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
                  -sink_clustering_enable -sink_clustering_size 30 \
                  -buf_list {sky130_fd_sc_hd__clkbuf_1}
