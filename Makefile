# bolt-stack: cells, views and sign-off for IHP SG13G2

VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
export PYTHON_EXE ?= $(PYTHON)
export PYTHONPATH := $(CURDIR)/src
CELLS := DLYS2_1 DLYS4_1 PDLY2_1
RULES := rules/sg13g2.toml
SOURCES := $(shell find src/boltcell -name '*.py')

.PHONY: all cells lib datasheets block cases views test signoff check reach bench clean
.DELETE_ON_ERROR:

# Sources that pattern rules need are named here, so that a missing one stops make. Otherwise
# the pattern rule no longer applies, and make takes the view built earlier for a source file,
# finds it up to date and exits 0.
.NOTINTERMEDIATE: $(CELLS:%=cells/%.toml) $(RULES) src/boltcell/verilog.py

all: cells lib datasheets

# PYTHON ENVIRONMENT
# boltcell is installed in editable mode into the checkout's own .venv, so two clones never
# take each other's boltcell. make PYTHON=... uses that interpreter as it is and makes no .venv.
# pyvenv.cfg is never intermediate, so a removed .venv is made again.
.NOTINTERMEDIATE: $(VENV)/pyvenv.cfg

$(VENV)/pyvenv.cfg:
	python3.11 -m venv --clear $(VENV)

build/.packages: pyproject.toml $(if $(filter file,$(origin PYTHON)),$(VENV)/pyvenv.cfg)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

# CELLS
# Every view is named here. make deletes a file that only pattern rules name once the files
# made from it are built, and does not make it again while those are newer than its sources.
cells: $(foreach cell,$(CELLS),build/mag/$(cell).tcl build/spice/$(cell).spice build/gds/$(cell).gds build/lef/$(cell).lef)

build/mag/%.tcl build/spice/%.spice: cells/%.toml $(RULES) $(SOURCES) build/.packages
	$(PYTHON) -m boltcell.cli tcl $< --rules $(RULES) --out build

build/gds/%.gds build/lef/%.lef: build/mag/%.tcl build/spice/%.spice $(RULES)
	$(PYTHON) -m boltcell.cli gds $* --rules $(RULES) --out build

# EXTRACTION, LIBERTY AND VERILOG
# Characterisation runs on the very netlist that signoff's own checks simulate.
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIBS := $(foreach corner,$(CORNERS),build/lib/bolt_$(corner).lib)
CHARACTERISER := src/boltcell/characterise.py src/boltcell/liberty.py src/boltcell/templates/library.lib.j2

lib: $(LIBS) $(foreach cell,$(CELLS),build/verilog/$(cell).v)

build/extracted/%.spice: build/gds/%.gds build/spice/%.spice
	signoff extract signoff/bolt.toml $*

$(LIBS) &: $(foreach cell,$(CELLS),build/extracted/$(cell).spice cells/$(cell).toml) rules/characterise.toml signoff/bolt.limits.toml $(CHARACTERISER) build/.packages
	$(PYTHON) -m boltcell.cli lib $(CELLS)

build/verilog/%.v: cells/%.toml build/lib/bolt_typ_1p20V_25C.lib src/boltcell/verilog.py
	$(PYTHON) -m boltcell.cli verilog $*

# DATASHEETS
# The Markdown is committed in doc/datasheets and compared with this build; the PDF stays in build/.
datasheets: $(foreach cell,$(CELLS),build/datasheets/$(cell).md)

build/datasheets/%.md build/datasheets/%.pdf &: cells/%.toml lef/%.lef build/gds/%.gds $(LIBS:build/%=%) \
  rules/characterise.toml src/boltcell/datasheet.py build/.packages
	$(PYTHON) -m boltcell.cli datasheet $*

# TEST CASE CELLS
# Every cell source of tests/cases/cells, built to measure the builder. A source that the builder
# refuses or cannot route gives its message as its result, which is not an error here.
CASES := $(basename $(notdir $(wildcard tests/cases/cells/*.toml)))

cases: $(foreach cell,$(CASES),build/cases/$(cell).result)
	@cat $^

build/cases/%.result: tests/cases/cells/%.toml $(RULES) $(SOURCES) build/.packages
	@mkdir -p build/cases
	@if $(PYTHON) -m boltcell.cli tcl $< --rules $(RULES) --out build/cases > build/cases/$*.log 2>&1 \
	  && $(PYTHON) -m boltcell.cli gds $* --rules $(RULES) --out build/cases >> build/cases/$*.log 2>&1; \
	then grep "^$*:" build/cases/$*.log > $@; \
	else echo "$*: stopped: $$(tail -n 1 build/cases/$*.log)" > $@; fi

# copies the built views over the committed ones
views: cells lib
	for cell in $(CELLS); do \
	  cp build/mag/$$cell.tcl mag/ && cp build/spice/$$cell.spice spice/ && cp build/lef/$$cell.lef lef/ \
	  && cp build/verilog/$$cell.v verilog/; \
	done
	cp $(LIBS) lib/
	$(MAKE) --no-print-directory datasheets
	mkdir -p doc/datasheets && cp $(foreach cell,$(CELLS),build/datasheets/$(cell).md) doc/datasheets/

# DEMONSTRATION BLOCK
# ORFS runs with every file of its own under build/block/work, on 2 cores. Its Python scripts
# need PyYAML, which .venv lacks, so PYTHON_EXE and PYTHONPATH are taken out of its environment.
# ORFS stops after synthesis first, so a netlist with cells of ours that holdfix.v does not
# instantiate fails before placement.
BLOCK_RESULTS := build/block/work/results/ihp-sg13g2/holdfix/base
BLOCK_LOGS := build/block/work/logs/ihp-sg13g2/holdfix/base
BLOCK_INPUTS := $(wildcard block/*) $(foreach cell,$(CELLS),build/gds/$(cell).gds build/lef/$(cell).lef) $(LIBS:build/%=%)
HOLD_CELLS := $(filter DLYS% HOLD%,$(CELLS))
PDLY_CELLS := $(filter PDLY%,$(CELLS))
ORFS_ARGUMENTS := --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk BOLT_ROOT=$(CURDIR) \
  NUM_CORES=2

# ORFS and its platform are looked for first, because Yosys would otherwise stop on a Liberty
# under /platforms. The recipe stops make as it is expanded, so make -n stops too.
.PHONY: flow-home
flow-home:
	$(if $(strip $(FLOW_HOME)),,$(error FLOW_HOME is empty or not set, so ORFS cannot build holdfix. Set it to the flow folder of ORFS))
	$(if $(wildcard $(FLOW_HOME)/platforms/ihp-sg13g2),,$(error FLOW_HOME $(FLOW_HOME) has no platforms/ihp-sg13g2, so ORFS cannot build holdfix there))

block: flow-home build/block/6_final.odb
	@grep -h "_ns \|_um2 " build/block/sta.log build/block/final.txt
	@$(PYTHON) -m boltcell.cli hold build/block/4_1_cts.log --buffers $(HOLD_CELLS) --not-buffers $(PDLY_CELLS)

build/block/6_final.odb build/block/6_final.gds build/block/6_final.v build/block/6_final.spef &: $(BLOCK_INPUTS) build/.packages | flow-home
	rm -rf build/block/work && mkdir -p build/block
	envsubst '$$FLOW_HOME' < block/synth.ys | yosys -q -l build/block/synth.log -s /dev/stdin
	env -u PYTHON_EXE -u PYTHONPATH $(MAKE) $(ORFS_ARGUMENTS) synth > build/block/flow.log 2>&1 \
	  || { tail -n 30 build/block/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/1_2_yosys.v $(BLOCK_LOGS)/1_2_yosys.log build/block/
	$(PYTHON) -m boltcell.cli netlist build/block/holdfix_rtl.v build/block/1_2_yosys.v \
	  --synth-log build/block/1_2_yosys.log --cells $(CELLS)
	env -u PYTHON_EXE -u PYTHONPATH $(MAKE) $(ORFS_ARGUMENTS) >> build/block/flow.log 2>&1 \
	  || { tail -n 30 build/block/flow.log; exit 1; }
	cp $(foreach view,odb gds v spef,$(BLOCK_RESULTS)/6_final.$(view)) $(BLOCK_LOGS)/4_1_cts.log build/block/
	openroad -exit -no_init -db build/block/6_final.odb block/report.tcl > build/block/final.txt
	sta -no_splash -exit block/sta.tcl > build/block/sta.log
	$(PYTHON) -m boltcell.cli block build/block/final.txt --sta build/block/sta.log --cells $(CELLS)

# TESTS AND SIGN-OFF
test: build/.packages
	$(PYTHON) -m pytest -q

signoff: cells lib block
	signoff run signoff/bolt.toml

# builds what is stale, then pytest, then the whole sign-off on what was just built
check:
	@start=$$(date +%s); $(MAKE) --no-print-directory cells && echo "time: make cells $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory lib && echo "time: make lib $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory datasheets && echo "time: make datasheets $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(PYTHON) -m pytest -q && echo "time: pytest $$(( $$(date +%s) - start )) s"
	@echo "listed misses (tests/cases/misses.txt):" && { grep . tests/cases/misses.txt || echo "none"; }
	@start=$$(date +%s); $(MAKE) --no-print-directory block && echo "time: make block $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run signoff/bolt.toml && echo "time: signoff run $$(( $$(date +%s) - start )) s"

# score of the small corpus gates, never part of check
reach: build/.packages
	$(PYTHON) tests/reach.py

# never part of check
bench: build/.packages
	$(PYTHON) tests/bench.py

clean:
	rm -rf build
