# Margin search on sky130hd

export DESIGN_NAME = margin_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(GLASENSE_ROOT)/rtl/margin_search.sv
export SDC_FILE = $(GLASENSE_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Buffer the inputs only. The outputs leave straight from their flip-flops, because the
# 1.5 ns left after the output delay holds the clock tree and clock to Q at the slow corner
# but not a port buffer as well.
export BUFFER_PORTS_ARGS = -inputs

# slow and fast corners, repaired together
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
