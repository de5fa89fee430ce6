# Settings of both runs of a flow-benchmark design (dovetick/flowbench.py), included by its config.mk.
# The kit + Dovetick run passes DVT_CELLS=1 on the make command line; everything else is equal:
# same RTL, constraints, seed, corners and fill cells.
DVT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# timing repair and the final report at all three corners (ORFS read_liberty.tcl)
export CORNERS = slow typ fast
# filler cells only: the kit's decap cells break M1.b beside some cells (KIT_NOTES)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# the flow's one seed
export OR_SEED = 20261216

ifeq ($(DVT_CELLS),1)
include $(DVT_ROOT)/views/orfs/dovetick.mk
endif
