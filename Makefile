PYTHON ?= python3.11
VENV := .venv
VENV_HDL21 := .venv-hdl21
PY := $(VENV)/bin/python
PY_HDL21 := $(VENV_HDL21)/bin/python
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SIZING := design/sar10.sizing.json
SIZED ?= $(SIZING)
PARASITICS ?= design/cdac.parasitics.json
COMPARATOR_FIGURES ?= design/comparator.figures.json
WORKERS ?= 2
PARTS ?= all
CELLS := comparator cdac switches levelshift
NETLISTS := $(CELLS:%=build/netlists/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SARLOGIC := build/sarlogic
SARLOGIC_RESULTS := $(SARLOGIC)/results/ihp-sg13g2/sarlogic/base

.PHONY: all setup fit size firstcut netlists layouts figures signoff crossings trnoise check-equations check-layout parasitics characterise views datasheet mc proof studies mems cvstage sarlogic sarlogic-bench check-states test clean

all: setup netlists layouts views signoff

setup: $(VENV)/.done $(VENV_HDL21)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e .
	touch $@

$(VENV_HDL21)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install -q hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

fit: setup
	$(PY) -m gigcap.fit --out build/fit
	$(PY) -m gigcap.gmid --out build/fit
	$(PY) -m gigcap.leakage --out build/fit

size: setup
	$(PY) -m gigcap.sizing --out $(SIZED)

firstcut: setup
	@mkdir -p build/firstcut
	$(PY) -m gigcap.firstcut --out build/firstcut/sar10.sizing.json

netlists: $(NETLISTS) build/netlists/sarlogic.spice build/netlists/sar10.spice build/netlists/sar10_gates.spice

# the routed SAR logic on the kit's stdcells, with the count of each cell type for make size; the flow's
# netlist comes from make sarlogic, which must run first
build/netlists/sarlogic.spice: gigcap/generators/sarlogic.py $(SARLOGIC_RESULTS)/6_final.v $(VENV)/.done
	@mkdir -p $(@D)
	$(PY) -m gigcap.generators.sarlogic --netlist $(SARLOGIC_RESULTS)/6_final.v --out $@ \
		--cells build/netlists/sarlogic.cells.json


# the converter top, once with the logic at transistor level and once with its XSPICE form for the benches
build/netlists/sar10.spice: gigcap/generators/sar10.py gigcap/generators/cards.py $(NETLISTS) build/netlists/sarlogic.spice $(VENV_HDL21)/.done
	$(PY_HDL21) -m gigcap.generators.sar10 --cells build/netlists --out $@

build/netlists/sar10_gates.spice: gigcap/generators/sar10.py gigcap/generators/cards.py $(NETLISTS) build/netlists/sarlogic_gates.spice $(VENV_HDL21)/.done
	$(PY_HDL21) -m gigcap.generators.sar10 --cells build/netlists --logic sarlogic_gates --name sar10_gates --out $@

build/netlists/sarlogic_gates.spice: gigcap/generators/sarlogic_gates.py gigcap/generators/sarlogic.py $(SARLOGIC_RESULTS)/6_final.v $(VENV)/.done
	@mkdir -p $(@D)
	$(PY) -m gigcap.generators.sarlogic_gates --netlist $(SARLOGIC_RESULTS)/6_final.v --out $@

build/netlists/%.spice: gigcap/generators/%.py gigcap/sizing_file.py $(SIZING) $(VENV_HDL21)/.done
	@mkdir -p $(@D)
	$(PY_HDL21) -m gigcap.generators.$* --sizing $(SIZING) --out $@

layouts: $(LAYOUTS) build/gds/sar10.gds

build/gds/%.gds: gigcap/layout/%.py gigcap/layout/devices.py build/netlists/%.spice
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r gigcap/layout/$*.py -rd netlist=build/netlists/$*.spice -rd out=$@

build/gds/comparator.gds build/gds/switches.gds build/gds/levelshift.gds: gigcap/layout/rows.py

# the converter top places the cells and the routed SAR logic of make sarlogic, which must run first
build/gds/sar10.gds: gigcap/layout/sar10.py gigcap/layout/route.py gigcap/layout/devices.py build/netlists/sar10.spice \
		$(LAYOUTS) $(NETLISTS) build/netlists/sarlogic.spice $(SARLOGIC)/final.gds
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r gigcap/layout/sar10.py -rd netlist=build/netlists/sar10.spice -rd out=$@

# a fresh tree takes the routed SAR logic from the flow; make sarlogic rebuilds it on purpose
$(SARLOGIC)/final.gds $(SARLOGIC)/synth.v $(SARLOGIC_RESULTS)/6_final.v &:
	$(MAKE) sarlogic

# floor plan of the array and the transfer at tt for doc/design.rst, the latter on the extraction of make parasitics
figures: build/gds/cdac.gds
	$(KLAYOUT) -zz -r gigcap/layout/figure.py -rd gds=build/gds/cdac.gds -rd out=doc/figures/cdac_floorplan.png
	$(PY) -m gigcap.benches.transfer_figure

signoff: netlists layouts views
	signoff run signoff/sar10.toml

# The flow's make does not see a change of config.mk or of the Tcl files beside it, so the block is
# built afresh every time.
sarlogic:
	rm -rf $(SARLOGIC)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/sarlogic/config.mk WORK_HOME=$(CURDIR)/$(SARLOGIC) NUM_CORES=$(WORKERS)
	cp $(SARLOGIC_RESULTS)/1_2_yosys.v $(SARLOGIC)/synth.v
	cp $(SARLOGIC_RESULTS)/6_final.odb $(SARLOGIC)/final.odb
	cp $(SARLOGIC_RESULTS)/6_final.gds $(SARLOGIC)/final.gds

# every state of the sequencer and control flip-flops in the synthesised netlist, stepped to idle
check-states: setup
	$(PY) -m gigcap.checks.states --netlist $(SARLOGIC)/synth.v --registers '^\\state\[' '^comp_en$$' '^eoc$$' \
		'^lsb_free$$' '^msb_free$$' '^az$$'

crossings: setup
	$(PY) -m gigcap.studies.crossings --workers $(WORKERS)

# wrong decisions of the comparator against overdrive with noise on the plates, at tt on the extracted cells
trnoise: setup $(NETLISTS) $(LAYOUTS)
	$(PY) -m gigcap.studies.trnoise --workers $(WORKERS)

check-layout: build/gds/cdac.gds
	$(KLAYOUT) -zz -r gigcap/checks/layout.py -rd gds=build/gds/cdac.gds

parasitics: setup build/netlists/cdac.spice build/gds/cdac.gds
	$(PY) -m gigcap.parasitics --out $(PARASITICS)

characterise: setup $(NETLISTS) $(LAYOUTS)
	$(PY) -m gigcap.characterise --out $(COMPARATOR_FIGURES) --workers $(WORKERS)

check-equations: setup
	$(PY) -m gigcap.checks.equations --out build/equations

# predictions against ngspice at tt, the extracted cells taken from build/gds
proof: setup $(NETLISTS) $(LAYOUTS)
	$(PY) -m gigcap.proof $(PARTS) --workers $(WORKERS)

studies: setup
	$(PY) -m gigcap.studies.budget --out build/studies
	@mkdir -p doc/figures
	cp build/studies/sndr_mismatch.png build/studies/sndr_noise.png doc/figures/

mems: setup
	$(PY) -m gigcap.studies.mems --out build/studies/mems
	@mkdir -p doc/figures
	cp build/studies/mems/mems_transfer.png build/studies/mems/mems_inputs.png doc/figures/

# sizing of the C/V stage, and its bench at tt with an ideal amplifier
cvstage: setup
	$(PY) -m gigcap.cvstage --out build/cvstage/stage.json
	$(PY) -m gigcap.benches.cvstage --out build/cvstage/bench

# symbol and behavioural Verilog of the converter, each checked as it is written: the symbol netlisted by
# xschem and the Verilog run through tb/sar10_tb.sv in iverilog; views/ holds the committed copies
views: setup
	$(PY) -m gigcap.views.symbol --out build/views/sar10.sym --check build/views/check
	$(PY) -m gigcap.views.verilog --sizing $(SIZING) --out build/views/sar10.v --bench build/views/bench

# abstract of the converter from its layout
views: build/views/sar10.lef

build/views/sar10.lef: gigcap/views/lef.py gigcap/views/abstract.py gigcap/layout/route.py gigcap/generators/sarlogic.py \
		build/gds/sar10.gds build/netlists/sar10.spice $(NETLISTS) build/netlists/sarlogic.spice $(SARLOGIC)/synth.v
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r gigcap/views/lef.py -rd gds=build/gds/sar10.gds -rd netlist=build/netlists/sar10.spice -rd out=$@

# datasheet of the converter from the report and spec table of the last sign-off run
datasheet: setup
	$(PY) -m gigcap.datasheet --report build/signoff/sar10/report.json --out doc/datasheet.rst

# the transfer bench at tt over 500 mismatch samples, with signoff's own seeds; signoff sim writes to build/mc
# so that build/signoff/sar10 of the last sign-off run is left alone
MC_SAMPLES := 500
mc: setup $(NETLISTS) $(LAYOUTS)
	@mkdir -p build/mc
	signoff sim signoff/sar10.toml transfer --corner tt --samples $(MC_SAMPLES) -j $(WORKERS) --out build/mc/sim \
		> build/mc/sim.log 2>&1 || (tail -20 build/mc/sim.log; exit 1)
	$(PY) -m gigcap.studies.mc build/mc/sim --samples $(MC_SAMPLES) --out build/mc/summary.json

# the kit's model of the clock gate is read as a library, so only that cell is taken from it
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SARLOGIC_BENCH := build/sarlogic/bench
BENCH_RUNS := import json; design = json.load(open("design.json")); period = design["clocks"][0]["period_ns"]; \
	print("\n".join(f"{args} +period_ns={period}" for args in design["bench"]["plusargs"]))

$(SARLOGIC_BENCH)/Vsarlogic_tb: rtl/sarlogic.sv tb/sarlogic_tb.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wno-fatal --timescale 1ns/1ps -j 2 --Mdir $(@D) --top-module sarlogic_tb \
		rtl/sarlogic.sv tb/sarlogic_tb.sv -v $(STDCELL_VERILOG)/sg13g2_stdcell.v -v $(STDCELL_VERILOG)/sg13g2_udp.v \
		> $(@D)/build.txt 2>&1 || (tail -20 $(@D)/build.txt; exit 1)

sarlogic-bench: $(SARLOGIC_BENCH)/Vsarlogic_tb
	@$(PYTHON) -c '$(BENCH_RUNS)' | while read -r args; do \
		log=$(SARLOGIC_BENCH)/$$(echo "$$args" | tr -d '+' | tr ' =' '__').log; \
		$< $$args +verilator+quiet > $$log 2>&1; \
		last=$$(grep -v '^- ' $$log | tail -1); \
		echo "$$args: $$last"; \
		[ "$$last" = "BENCH PASS" ] || exit 1; \
	done

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build
