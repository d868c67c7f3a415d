# Offset search on sky130hd

export DESIGN_NAME = offset_search
export DESIGN_NICKNAME = offset_search
export PLATFORM    = sky130hd

export PANIF_ROOT = $(realpath $(DESIGN_DIR)/..)

export VERILOG_FILES = $(PANIF_ROOT)/rtl/offset_search.sv
export SDC_FILE      = $(PANIF_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both ends of the supply and temperature range
# The kit has no 1.62 V or 105 C view, so the nearest slower and faster ones stand in.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.5

export TNS_END_PERCENT = 100
export EQUIVALENCE_CHECK ?= 0
export REMOVE_CELLS_FOR_EQY = sky130_fd_sc_hd__tapvpwrvgnd*
