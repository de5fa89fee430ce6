# ORFS design config of dvt_block on ihp-sg13g2 with the Dovetick cells added through the shipped
# drop-in configuration (views/orfs/dovetick.mk).  Run from a work directory under build/
# (dovetick/block.py does it):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/config.mk WORK_HOME=<repo>/build/block/work
DVT_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = dvt_block
export DESIGN_NICKNAME = dvt_block
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES ?= $(DVT_ROOT)/block/dvt_block.v
export SDC_FILE      ?= $(DVT_ROOT)/block/dvt_block.sdc

# our LEF, GDS, Liberty and CDL (DOVETICK_LIB_DIR: another Liberty folder, development runs only)
include $(DVT_ROOT)/views/orfs/dovetick.mk

# The block tests the cells its RTL instantiates: RTL logic maps to kit cells only (the drop-in's
# adder map is off by default).  (Our flops are also dont_use in our .lib, so dfflibmap cannot take
# them for posedge registers.)
export DONT_USE_CELLS += dvt_*

# filler cells only: the kit's decap cells break M1.b beside some cells (KIT_NOTES)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# an 80 x 80 um core, 20 um inside the die (room for the platform's power ring)
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY ?= 0.60
export TNS_END_PERCENT = 100
# timing repair at all three corners (read_liberty.tcl: <CORNER>_LIB_FILES of the platform, ours
# added): repaired at the typical corner alone, the long hold of our pulsed flops at ss (0.84 ns
# on dvt_epdeff_1's falling edge) left an input path at -0.36 ns after routing; the 0.05 ns hold
# margin covers what routing adds after the last repair
export CORNERS = slow typ fast
export HOLD_SLACK_MARGIN = 0.05
# no metal fill: the sign-off DRC runs --no_density, and fill only lengthens it
export USE_FILL = 0
