export DESIGN_NAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(ARNSTAGE_ROOT)/rtl/encoder.sv
export SDC_FILE = $(ARNSTAGE_ROOT)/flow/encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow at 1.60 V and 100 C, fast at 1.95 V and -40 C, the library corners nearest the stage's
# 1.62 to 1.98 V and -40 to 85 C. The flow repairs against these two.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ss at 1.60 V and -40 C, timed by flow/timing.tcl alongside the two above
export COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib

# FLOORPLAN
# Large enough for one met4 and one met5 strap of the stock grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# PORTS AND REPAIR
# No port buffers: at the slow corner each costs about 0.3 ns, out of 0.5 ns between the decisions
# and clk and 1.7 ns between clk and the gating of the select.
export DONT_BUFFER_PORTS = 1
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.05
