# danpi decimator, ORFS design configuration

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = danpi_decimator
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/danpi_decimator.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# Kit Liberty, slow and fast
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Clock tree within the kit's fanout limit of 8
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# Routing tracks on the cells' grid
# The platform's tracks miss the cells' pin grid, and detailed routing then
# takes about twice as long. MAKE_TRACKS takes a file, so the tracks are
# written into the work area.
define TRACKS_TCL
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $$layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
endef
export MAKE_TRACKS := $(abspath $(or $(WORK_HOME),.))/tracks.tcl
$(file >$(MAKE_TRACKS),$(TRACKS_TCL))

# Global routing with a layer adjustment of 0.3 in place of the platform's 0.05
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
