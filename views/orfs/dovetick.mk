# Dovetick cells in an ORFS design on the ihp-sg13g2 platform.  In your design's config.mk:
#
#   export DOVETICK = /path/to/dovetick          # a checkout after `make` (it builds build/library)
#   include $(DOVETICK)/views/orfs/dovetick.mk
#
# It adds our LEF, GDS and Liberty (tt/ss/ff) to the kit's and keeps synthesis off the cells that are
# not for logic mapping; with DOVETICK_ADDERS = 1 it also maps Yosys's extracted full adders onto ours.
DOVETICK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
DOVETICK_LIB_DIR ?= $(DOVETICK_ROOT)/views/lib

export ADDITIONAL_LEFS      += $(DOVETICK_ROOT)/views/lef/dovetick.lef
export ADDITIONAL_GDS       += $(DOVETICK_ROOT)/build/library/dovetick.gds
export ADDITIONAL_TYP_LIBS  += $(DOVETICK_LIB_DIR)/dovetick_tt_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS += $(DOVETICK_LIB_DIR)/dovetick_ss_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(DOVETICK_LIB_DIR)/dovetick_ff_1p32V_m40C.lib
# LVS takes one CDL: the kit's with ours appended
export CDL_FILE = $(DOVETICK_ROOT)/build/library/dovetick_with_kit.cdl

# Cells synthesis and sizing must not pick; the Liberty marks the same cells dont_use (reasons in
# dovetick/usage.py and in docs/datasheets.md): the double-edge flops, which Yosys cannot infer
# (instantiate them), the clock-phase and pulse cells (instantiate them), and the cells that measured
# worse than the kit cells a synthesis tool would use instead, or that made a benchmark block worse
# when synthesis could pick them (dvt_xor2_1, dvt_xor3_1: reports/flowbench_xor_free.md).
export DONT_USE_CELLS += dvt_cbsip_1 dvt_cbsip_2 dvt_deff_1 dvt_epdeff_1 dvt_spgff_1 dvt_clkph_1 dvt_dpg_1 \
                         dvt_inv_1 dvt_xnor2_1 dvt_xor2_1 dvt_xor2pt_1 dvt_xor3_1

# ORFS's abc9 path (taken when SWAP_ARITH_OPERATORS or SYNTH_WRAPPED_OPERATORS is set, as gcd does)
# stops on a cell with an output that has no Boolean function, even a dont_use one ("has no timing
# (and thus no connectivity) information"): dvt_dpg_1's P is a pulse after each CLK edge, not a
# function of CLK.  Without the abc9_box attribute Yosys keeps it a plain black box.  (The leading
# '=' lets the selection match library cells.)
export UNSET_ABC9_BOX_CELLS += =dvt_dpg_1

# Yosys's extracted full adders (extract_fa) onto dvt_fa_1 (views/orfs/dovetick_adders.v): less area
# than the kit cells ABC would use and no slower in the cell bench, but the map fixes every full adder
# as a ripple stage where ABC could restructure the logic (reports/flowbench.md has what it does to
# a block).  So it is off unless asked for: DOVETICK_ADDERS = 1 before the include (or on the make
# command line) turns it on.
DOVETICK_ADDERS ?= 0
ifeq ($(DOVETICK_ADDERS),1)
export ADDER_MAP_FILE = $(DOVETICK_ROOT)/views/orfs/dovetick_adders.v
endif
