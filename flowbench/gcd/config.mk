# ORFS's own gcd on ihp-sg13g2, used where it lies ($FLOW_HOME/designs), with the benchmark's settings
FLOWBENCH_GCD := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(FLOW_HOME)/designs/ihp-sg13g2/gcd/config.mk
include $(FLOWBENCH_GCD)/../common.mk
