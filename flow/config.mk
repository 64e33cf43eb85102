export DESIGN_NAME = channel_ctrl
export DESIGN_NICKNAME = channel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/channel_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# corners
# The kit has no Liberty at vddd's own 1.71 and 1.89 V, so the nearest ones outside that
# range are used: ss at 1.60 V and 100 C, ff at 1.95 V and -40 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export OR_SEED = 7
