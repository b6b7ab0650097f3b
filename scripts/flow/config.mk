# control logic, stock flow settings
FLOW_SETTINGS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SETTINGS)/../..)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/control.sv
export SDC_FILE = $(FLOW_SETTINGS)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.45

# The module's own vdd and vss ports carry the cells' rails, so the grid is built on them.
export PDN_TCL = $(FLOW_SETTINGS)/pdn.tcl
