export DESIGN_NAME = quench_cal
export PLATFORM = sky130hd

LOGIC_HOME := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(LOGIC_HOME)/rtl/quench_cal.sv
export SDC_FILE = $(LOGIC_HOME)/flow/quench_cal.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both.
LIBERTY_HOME = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
