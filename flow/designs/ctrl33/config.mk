# ctrl33: combinational 3.3 V block on the hvx platform (flow/platform/hvx).
HVX_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM      = hvx
export PLATFORM_DIR  = $(abspath $(HVX_DESIGN_DIR)/../../platform/hvx)
export DESIGN_NAME   = ctrl33
export DESIGN_NICKNAME = ctrl33
export VERILOG_FILES = $(HVX_DESIGN_DIR)/ctrl33.v
export SDC_FILE      = $(HVX_DESIGN_DIR)/constraint.sdc

# Core origin on the track grids: x 10.08 = 21 x 0.48 (Metal2/4), y 12.6 = 3 rows = 30 x 0.42
# (Metal1/3/5); initialize_floorplan puts rows at multiples of the row height anyway.
# Core: 168 sites (over two latch-up tap pitches) by 17 rows.
export DIE_AREA  = 0 0 100.8 96.6
export CORE_AREA = 10.08 12.6 90.72 84.0

# Hooks: spares/diode after tapcell, decaps before routing, supply pins of the fills,
# the antenna tool's entry point after global routing.
export POST_TAPCELL_TCL      = $(HVX_DESIGN_DIR)/spares.tcl
export POST_DETAIL_PLACE_TCL = $(PLATFORM_DIR)/decap.tcl
export POST_FILLCELL_TCL     = $(PLATFORM_DIR)/fill_connect.tcl
export POST_GLOBAL_ROUTE_TCL = $(PLATFORM_DIR)/antenna.tcl
export PLACE_DENSITY = 0.75
