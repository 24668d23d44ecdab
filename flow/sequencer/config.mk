export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(BEDEIT_ROOT)/rtl/sequencer_pkg.sv $(BEDEIT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(BEDEIT_ROOT)/flow/sequencer/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slow at the lowest vccd and hottest, fast at the highest and coldest that the kit ships.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5
