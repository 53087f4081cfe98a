# icduo library build

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

VENV ?= .venv
PYTHON := $(VENV)/bin/python
# Cells of the library; a schematic joins the list once its layout is drawn clean
CELLS := dnor_x1 nsddl_ph owddl_and2 wddl_or2
# PDK cells that the energy bench simulates beside them
KIT_CELLS := sg13g2_and2_1 sg13g2_nand2_1 sg13g2_or2_1 sg13g2_nor2_1 sg13g2_dfrbpq_1
# Every schematic is netlisted, drawn or not, for the benches and tests that simulate it
SCHEMATICS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.sch))))
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)

.PHONY: all venv netlist cells extract lib lib-midpoints verilog kit-comparison views block pairs check test signoff benchmark energy owddl-search phases phase-delays reset-timing clean

all: cells
	@echo "built: $(CELLS)"

# Python environment with the packages that icduo imports
$(VENV)/stamp: pyproject.toml
	@test -n "$${PDK_ROOT:-}" || { echo "PDK_ROOT is not set"; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check "klayout>=0.30" "pytest>=7"
	touch $@

venv: $(VENV)/stamp

# Schematic netlists from xschem, which exits 0 even when it writes nothing
$(foreach cell,$(SCHEMATICS),$(eval build/netlist/$(cell).spice: cells/$(cell)/$(cell).sch cells/xschemrc))
$(NETLISTS): build/netlist/%.spice:
	@mkdir -p build/netlist "$${HOME}/.xschem"
	rm -f $@
	xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist cells/$*/$*.sch > build/netlist/$*.xschem.txt 2>&1
	@test -s $@ || { cat build/netlist/$*.xschem.txt; echo "xschem wrote no netlist for $*"; exit 1; }

netlist: $(NETLISTS)

# Layout and LEF of every cell, redrawn when its netlist or the synthesiser changes
SYNTHESISER := $(wildcard icduo/*.py icduo/route/*.py)
$(CELLS:%=build/gds/%.gds): build/gds/%.gds: build/netlist/%.spice $(SYNTHESISER) $(VENV)/stamp
	$(PYTHON) -m icduo.cli build $*

cells: $(CELLS:%=build/gds/%.gds)


# Extracted netlists of the library cells and the PDK cells, which the project's own benches and tests simulate
extract: cells
	signoff extract signoff/icduo.toml $(CELLS) $(KIT_CELLS)

# Liberty of the library cells at the CI corners, one ngspice process per core
LIB_JOBS ?= $(shell nproc)
LIBS := build/lib/icduo_typ_1p20V_27C.lib build/lib/icduo_slow_1p08V_125C.lib
CHARACTERISER := icduo/measure/char.py icduo/measure/liberty.py icduo/measure/ngspice.py icduo/measure/reset_timing.py \
	icduo/measure/precharge_timing.py benches/precharge_timing.sp

$(LIBS) &: $(CELLS:%=build/gds/%.gds) $(CHARACTERISER) signoff/icduo.limits.toml $(VENV)/stamp
	signoff extract signoff/icduo.toml $(CELLS)
	$(PYTHON) -m icduo.measure.char --jobs $(LIB_JOBS) $(CELLS)

lib: $(LIBS)

# Midpoints of every table against the straight line between its index points, never run by CI
lib-midpoints: extract
	$(PYTHON) -m icduo.measure.char --midpoints --jobs $(LIB_JOBS) $(CELLS)

# Verilog models: the behaviour of cells/CELL/CELL.v with a specify block from the typical Liberty
TYPICAL_LIB := build/lib/icduo_typ_1p20V_27C.lib
VIEW_SOURCES := $(wildcard icduo/views/*.py)
MODELS := $(CELLS:%=build/verilog/%.v)

$(foreach cell,$(CELLS),$(eval build/verilog/$(cell).v: cells/$(cell)/$(cell).v))
$(MODELS): build/verilog/%.v: $(TYPICAL_LIB) $(VIEW_SOURCES) $(VENV)/stamp
	$(PYTHON) -m icduo.views.verilog --lib $(TYPICAL_LIB) --corner tt --out build/verilog $*

verilog: $(MODELS)

# Committed views, refreshed on purpose and never by CI
views: cells lib verilog
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp $(MODELS) verilog/

# andor4 block placed and routed by OpenROAD on the cells as now drawn, with its GDS merged by KLayout
PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
BLOCK_THREADS ?= 2
BLOCK_LEFS = $(CELLS:%=build/lef/%.lef)

build/block/andor4.odb: block/andor4/andor4.v block/andor4/flow.tcl $(CELLS:%=build/gds/%.gds)
	@test -n "$${FLOW_HOME:-}" || { echo "FLOW_HOME is not set"; exit 1; }
	@mkdir -p build/block
	rm -f $@
	BLOCK_OUT=build/block BLOCK_DIR=block/andor4 BLOCK_THREADS=$(BLOCK_THREADS) CELL_LEFS="$(BLOCK_LEFS)" \
		openroad -exit -no_init -log build/block/flow.log block/andor4/flow.tcl > /dev/null
	@test -s $@ || { tail -20 build/block/flow.log; echo "andor4: the flow wrote no database"; exit 1; }
	@grep '^andor4:' build/block/flow.log

build/block/andor4.gds: build/block/andor4.odb block/andor4/merge_gds.py
	$(PYTHON) block/andor4/merge_gds.py --def build/block/andor4.def --map $(PLATFORM)/sg13g2.map --out $@ \
		--lef $(PLATFORM)/lef/sg13g2_tech.lef --lef $(PLATFORM)/lef/sg13g2_stdcell.lef $(BLOCK_LEFS:%=--lef %) \
		$(CELLS:%=--gds build/gds/%.gds) --gds $(PLATFORM)/gds/sg13g2_stdcell.gds

block: build/block/andor4.gds

# True/false pair capacitance of the block by OpenRCX, cross-checked by Magic, written to doc/andor4_pairs.md
pairs: block extract
	$(PYTHON) block/andor4/pairs.py

test: cells netlist extract block
	$(PYTHON) -m pytest -v

signoff: cells netlist block lib verilog
	signoff run signoff/icduo.toml

check: test signoff

# Synthesiser run time, median of several builds
benchmark: venv netlist
	$(PYTHON) -m icduo.benchmark --runs 7 $(CELLS)

# Energy bench at the CI corners through signoff, with bar charts under build/energy, never run by CI
ENERGY_RUNS := build/signoff/icduo.sim.energy/spec/energy
$(VENV)/chart-stamp: $(VENV)/stamp
	$(VENV)/bin/pip install --quiet --disable-pip-version-check "matplotlib>=3.7"
	touch $@

# signoff sim exits with 1 while any energy row is missed or not measured, such as the
# stretch rows, the nsddl_and2 rows and nsddl_dff_ratio, which a schematic run of nsddl_dff never
# prints, so the charts are drawn whenever both corners wrote their report.
# ICDUO_ENERGY_CASES=all adds the u05 and u15 cases of nsddl_dff and runs it on its schematic until it is drawn.
energy: cells netlist $(VENV)/chart-stamp
	ICDUO_ENERGY_CASES=all signoff sim signoff/icduo.toml energy || echo "energy: signoff sim exited with $$?, see the rows above"
	$(PYTHON) -m icduo.measure.energy_chart --out build/energy $(ENERGY_RUNS)/tt/energy.json $(ENERGY_RUNS)/ss/energy.json
	cat $(ENERGY_RUNS)/tt/energy.md $(ENERGY_RUNS)/ss/energy.md > build/energy/energy.md
	@echo "energy: tables in build/energy/energy.md, charts in build/energy/tt and build/energy/ss"

# Size search of owddl_and2 on drawn and extracted candidates, written to doc/owddl_sizing.md, never run by CI
owddl-search: extract netlist
	$(PYTHON) -m icduo.measure.owddl_search

# nsddl_ph netlist of the three targets below, such as build/extracted/nsddl_ph.spice
NETLIST ?=

# Phase figures of nsddl_ph at the CI corners, on its schematic netlist unless NETLIST is given, never run by CI
phases: venv build/netlist/nsddl_ph.spice
	$(PYTHON) -m icduo.measure.phases --netlist $(or $(NETLIST),build/netlist/nsddl_ph.spice) --dir build/phases

# Phase figures at tt against the clock to output delays, never run by CI
phase-delays: venv build/netlist/nsddl_ph.spice
	$(PYTHON) -m icduo.measure.phase_delays --netlist $(or $(NETLIST),build/netlist/nsddl_ph.spice) --dir build/phase_delays

# RESET_B recovery and removal of nsddl_ph, written to doc/nsddl_ph_reset.md and never run by CI
# Without NETLIST it takes the extracted netlist if one is built, else the schematic one.
reset-timing: venv build/netlist/nsddl_ph.spice
	$(PYTHON) -m icduo.measure.reset_timing $(if $(NETLIST),--netlist $(NETLIST))

# Area, delay and energy of the cells beside the PDK's nearest cells, written to doc/kit_comparison.md, never run by CI
kit-comparison: lib
	$(PYTHON) -m icduo.views.compare

# PRE pulse width and IN setup of the extracted dnor_x1, written to doc/dnor_x1_timing.md and never run by CI
.PHONY: precharge-timing
precharge-timing: extract
	$(PYTHON) -m icduo.measure.precharge_timing

# Setup, hold and DIS-to-PRE gap of nsddl_dff with its function walk on nsddl_ph, written to
# doc/nsddl_dff_timing.md and never run by CI. DFF_NETLIST takes another netlist of the cell.
DFF_NETLIST ?=
DFF_JOBS ?= 2
.PHONY: dff-timing
dff-timing: venv build/netlist/nsddl_dff.spice build/netlist/dnor_x1.spice build/netlist/nsddl_ph.spice
	$(PYTHON) -m icduo.measure.dff_timing --jobs $(DFF_JOBS) $(if $(DFF_NETLIST),--netlist $(DFF_NETLIST))

clean:
	rm -rf build
