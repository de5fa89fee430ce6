# dvt_arith (adders, XORs, parity) on ihp-sg13g2 for the flow benchmark
FLOWBENCH_ARITH := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DESIGN_NAME   = dvt_arith
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(FLOWBENCH_ARITH)/dvt_arith.v
export SDC_FILE      = $(FLOWBENCH_ARITH)/dvt_arith.sdc
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export TNS_END_PERCENT = 100
include $(FLOWBENCH_ARITH)/../common.mk
