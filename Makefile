# pyenv keeps Python 3.12 here. Its root is found from the command itself, because
# with an empty HOME pyenv would look in HOME for it.
PYENV_ROOT ?= $(abspath $(dir $(shell command -v pyenv))..)
export PYENV_ROOT
PYTHON312 ?= $(shell pyenv prefix 3.12 2>/dev/null)/bin/python3.12
VENV := .venv
PY := $(VENV)/bin/python
# The ROM word cells are named from the block's ROM table once the environment can read it. A table
# that cannot be read leaves a name that no step knows, so that the first step to use it stops.
ROM_CELLS = $(shell $(PY) -m peral.cells rom 2>/dev/null || echo unreadable-rom-table)
CELLS = peral_inv_1 peral_dlhq_1 peral_a22oi_1 peral_tap peral_inv_4 peral_buf_4 peral_tiehl peral_fill_1 peral_dlclkp_1 \
	peral_a222oi_1 peral_cmp_1 peral_nor2_0 peral_pchg_1 $(ROM_CELLS)
CHARACTERISED = peral_inv_1 peral_a22oi_1 peral_dlhq_1 peral_inv_4 peral_buf_4 peral_tiehl peral_dlclkp_1 peral_a222oi_1 \
	peral_cmp_1 peral_nor2_0 peral_pchg_1 $(ROM_CELLS)
EXTRACTED = $(CHARACTERISED)
JOBS ?= $(shell nproc)

# Caches stay in the tree, so a run with an empty HOME installs the same way.
export UV_CACHE_DIR := $(CURDIR)/.cache/uv
export PIP_CACHE_DIR := $(CURDIR)/.cache/pip
export PDK := ihp-sg13g2

# uv trusts only its own roots unless pointed at the system's bundle.
SYSTEM_CERTS := /etc/ssl/certs/ca-certificates.crt
ifneq ($(wildcard $(SYSTEM_CERTS)),)
export SSL_CERT_FILE ?= $(SYSTEM_CERTS)
endif

.PHONY: all keeper cells extract extract-kit bench datasheets block platform-example regfile-test characterise models views study leakage-study driver-sizing test unit placer-test placement-test builder-test leakage signoff pending clean

all: cells models study datasheets block keeper

# Packages are compiled at install, because with PYTHONDONTWRITEBYTECODE set every process would
# compile gdsfactory and its dependencies again on import.
$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv==0.13.15
	$(VENV)/bin/uv pip install -q --compile-bytecode --python $(PY) -r requirements.txt
	$(VENV)/bin/uv pip install -q --compile-bytecode --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	touch $@

cells: $(VENV)/ready
	$(PY) -m peral.build

# The line-end cell's keeper against the off current of the most stacks that its line may carry, and
# one stack pulling the line through the sense threshold against it, at tt and ss
keeper: extract
	$(PY) -m peral.keeper --out build/doc/keeper.md

# Only the netlist that signoff extract writes is characterised.
extract: cells
	signoff extract signoff/peral.toml $(EXTRACTED)

# The kit's cells, extracted by the same command from their own configuration
KIT_CELLS := sg13g2_inv_1 sg13g2_a22oi_1 sg13g2_dlhq_1 sg13g2_inv_4 sg13g2_buf_4 sg13g2_tiehi sg13g2_tielo sg13g2_lgcp_1 sg13g2_a221oi_1 sg13g2_nand2_1 sg13g2_and2_1 \
	sg13g2_nor2_1
extract-kit:
	signoff extract signoff/kit.toml $(KIT_CELLS) --to build/extracted

# Each cell beside its kit cell at 50 ps and 10 fF, the runs that signoff's benches repeat
bench: extract extract-kit
	$(PY) -m peral.bench --out build/bench --jobs $(JOBS)
	$(PY) -m peral.tie_bench --out build/bench --jobs $(JOBS)
	$(PY) -m peral.line_bench rom_line --corner tt --json build/bench/rom_line.json
	$(PY) -m peral.line_bench rom_line --corner ss --json build/bench/rom_line.json

datasheets: bench models
	$(PY) -m peral.datasheet

# The register file: Yosys flattens it, OpenROAD-flow-scripts places and routes it on our platform
# from a fresh work folder, and the routed database and GDS are taken from its results. Its bench
# times it and sums its standby leakage at both corners for the report.
ORFS_RESULTS := build/block/orfs/results/peral/regfile/base
block: models extract-kit
	mkdir -p build/block
	yosys -q -l build/block/synth.log -s block/regfile/synth.ys
	rm -rf build/block/orfs
	mkdir -p -m 700 build/block/orfs/runtime
	XDG_RUNTIME_DIR=$(CURDIR)/build/block/orfs/runtime \
		$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/regfile/config.mk \
		> build/block/orfs.log 2>&1 || { tail -40 build/block/orfs.log; exit 1; }
	cp $(ORFS_RESULTS)/6_final.odb build/block/regfile.odb
	cp $(ORFS_RESULTS)/6_final.gds build/block/regfile.gds
	cp $(ORFS_RESULTS)/6_final.def build/block/regfile.def
	openroad -threads 1 -exit -no_splash -log build/block/netlist.log block/regfile/netlist.tcl > /dev/null
	$(PY) -m peral.regfile_bench --corner tt --out build/block/bench_tt
	$(PY) -m peral.regfile_bench --corner ss --out build/block/bench_ss
	openroad -python -exit block/regfile/report.py build/block/regfile.odb build/block/regfile_synth.v \
		build/block/regfile.md build/block/bench_tt build/block/bench_ss > /dev/null

# A small design that is not the register file, through the same platform without dont_touch, so that
# the flow's port buffers, tie mapping and clock tree are placed from our cells. Not part of make test.
platform-example: cells models
	rm -rf build/platform_example
	mkdir -p -m 700 build/platform_example/runtime
	XDG_RUNTIME_DIR=$(CURDIR)/build/platform_example/runtime \
		$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/tests/cases/orfs_small/config.mk \
		WORK_HOME=$(CURDIR)/build/platform_example > build/platform_example/orfs.log 2>&1 \
		|| { tail -40 build/platform_example/orfs.log; exit 1; }
	grep -h "INFO.*Inserted\|Created .* clock buffers" build/platform_example/logs/peral/small/base/*.log

# The routed netlist with our cells' Verilog, written and read back as flops would drive it
regfile-test: block
	iverilog -gspecify -o build/block/regfile_tb.vvp block/regfile/regfile_tb.v build/block/regfile_routed.v \
		$(CHARACTERISED:%=build/verilog/%.v)
	vvp -n build/block/regfile_tb.vvp

characterise: extract
	$(PY) -m peral.characterise --jobs $(JOBS) $(CHARACTERISED)

models: characterise
	$(PY) -m peral.liberty
	$(PY) -m peral.verilog
	$(PY) -m peral.study.latch --ours build/lib

views: all
	mkdir -p spice lef lib verilog
	rm -f spice/*.spice lef/*.lef lib/*.lib verilog/*.v
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/layout.md build/doc/euler_study.md build/doc/euler_study_times.md build/doc/latch_timing.md \
		build/doc/keeper.md doc/
	mkdir -p doc/datasheets
	rm -f doc/datasheets/*
	cp build/datasheets/* doc/datasheets/
	cp build/block/regfile.md doc/regfile.md

study: $(VENV)/ready
	$(PY) -m peral.study.euler

# DC sweeps, latch candidates and both extracted latches; about a minute on three cores,
# so not part of make
leakage-study: extract extract-kit
	$(PY) -m peral.study.leakage --extracted
	cp build/doc/leakage_study.md doc/

# Driver and wide-gate candidates drawn, extracted and benched against their kit cells
driver-sizing: cells extract-kit
	$(PY) -m peral.study.drivers
	cp build/doc/driver_sizing.md doc/

test: all unit leakage regfile-test signoff pending

# A test module stays on one worker, so that its fixtures run ngspice, OpenSTA or OpenROAD once.
unit: all
	$(PY) -m peral.template_check $(CELLS:%=build/gds/%.gds)
	$(PY) -m pytest -q -n $(JOBS) --dist loadscope tests

# The placer's own tests, which signoff's faults check runs on a planted copy. The verifier's
# tests are left to make unit, because they never import the placer.
placer-test: $(VENV)/ready
	$(PY) -m pytest -q tests/test_euler.py

# The builder's complex gates placed through the cell path but not drawn, for signoff's faults check.
# Like placer-test it must not import the layout stack, which is slow to load, and
# tests/test_placement.py checks both.
placement-test: $(VENV)/ready
	$(PY) -m pytest -q tests/test_placement.py -k place_with_their_breaks

# Complex gates placed and drawn through the cell path
builder-test: $(VENV)/ready
	$(PY) -m pytest -q tests/test_layout.py -k builder_functions

# Liberty leakage against a second, independent simulation
leakage: models
	$(PY) -m peral.leakage_bench build/lib/peral_tt.lib --corner tt
	$(PY) -m peral.leakage_bench build/lib/peral_ss.lib --corner ss

signoff: all
	signoff run signoff/peral.toml

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
