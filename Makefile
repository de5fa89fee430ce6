# Dovetick: double-edge flip-flops and arithmetic cells for IHP SG13G2.
#   make        venv, every cell (GDS, CDL, SPICE, PNG) and views
#   make test   the full check (compiler tests, kit DRC/LVS per cell, ...)
SHELL := /bin/bash
VENV  := build/venv
PY    := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

.PHONY: all cells views datasheets check test reports clean block-test lib libbench flowbench
all: cells views datasheets

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

cells: $(VENV)/.installed
	$(PY) -m dovetick.build

# LEF from the compiled layout into build/lef (make test compares the committed views/lef with a
# fresh regeneration; `python -m dovetick.lef` rewrites views/lef); Liberty written into
# build/liberty from the committed measurements views/lib/raw (make lib characterises afresh)
views: cells
	$(PY) -m dovetick.lef --out build/lef
	$(PY) -m dovetick.liberty --from-json --out build/liberty

# one-page PDF per cell beside the kit's nearest cell (build/datasheets/), about 5 min on 2 cores
datasheets: cells
	$(PY) -m dovetick.datasheet

check: cells
	$(PY) -m dovetick.check

# the checks record every verdict; pytest is what fails on them
test: cells
	-$(PY) -m dovetick.check
	-$(PY) -m dovetick.extract
	-$(PY) -m dovetick.function --corners tt,ss,ff --json build/function.json
	-$(PY) -m dovetick.clockcells --json build/clockcells.json
	-$(PY) -m dovetick.cbsip_suite --function-json build/function.json
	-$(PY) -m dovetick.damage
	-$(PY) -m dovetick.drive
	-$(PY) -m dovetick.datasheet
	-$(PY) -m dovetick.libcheck
	-$(PY) -m dovetick.librechar
	-$(PY) -m dovetick.block --clean
	-$(PY) -m dovetick.flowbench --synth-only
	$(PY) -m pytest -q tests

# Liberty: characterise at the six corners (ngspice; cached per task in build/lib/cache) and write
# views/lib/*.lib and views/lib/raw/*.json.gz; LIB_CELLS= a subset, LIB_JOBS= workers
lib: cells
	$(PY) -m dovetick.check $(LIB_CELLS)
	$(PY) -m dovetick.liberty $(if $(LIB_JOBS),--jobs $(LIB_JOBS)) $(LIB_CELLS)

# characterisation speed, this revision against the one before issue 11, on a subset (a benchmark,
# not a test): reports/libbench.md
libbench: cells
	$(PY) -m dovetick.libbench --out reports/libbench.md

# the block (issue 6): ORFS on block/dvt_block.v with our cells, then DRC, LVS, STA, gate-level sim
# (build/block.md, build/block.png); `test` runs it too
block-test: cells
	-$(PY) -m dovetick.block --clean
	$(PY) -m pytest -q tests/test_block.py tests/test_lef.py

# flow benchmark (not a test, not in CI): ORFS's gcd and flowbench/arith, each kit only, kit +
# Dovetick (views/orfs/dovetick.mk) and with its adder map on, in one invocation, signed off
# (25 min on 8 cores); writes reports/flowbench.md
flowbench: cells views
	$(PY) -m dovetick.flowbench
	cp build/flowbench.md reports/flowbench.md

# copy the generated reports over the committed ones (after make test)
reports:
	cp build/cells.md reports/cells.md
	cp build/cbsip.md reports/cbsip.md
	cp build/datasheets/datasheets.md docs/datasheets.md
	cp build/block.md reports/block.md
	cp build/damage.md reports/damage.md

clean:
	rm -rf build
