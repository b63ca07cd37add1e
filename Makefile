# bolt-stack: cells, views and sign-off for IHP SG13G2

PYTHON ?= python3
export PYTHON_EXE ?= $(PYTHON)
CELLS := DLYS2_1
RULES := rules/sg13g2.toml
SOURCES := $(shell find src/boltcell -name '*.py')

.PHONY: all cells views test signoff check clean
.SECONDARY:

all: cells

# CELLS
cells: $(foreach cell,$(CELLS),build/gds/$(cell).gds)

build/mag/%.tcl build/spice/%.spice: cells/%.toml $(RULES) $(SOURCES)
	$(PYTHON) -m boltcell.cli tcl $< --rules $(RULES) --out build

build/gds/%.gds build/lef/%.lef: build/mag/%.tcl
	$(PYTHON) -m boltcell.cli gds $* --rules $(RULES) --out build

# copies the built views over the committed ones
views: cells
	for cell in $(CELLS); do \
	  cp build/mag/$$cell.tcl mag/ && cp build/spice/$$cell.spice spice/ && cp build/lef/$$cell.lef lef/; \
	done

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q

signoff: cells
	signoff run signoff/bolt.toml

check: cells
	$(PYTHON) -m pytest -q
	signoff run signoff/bolt.toml

clean:
	rm -rf build
