# gumdrop-cells: build every layout and netlist, then sign off
PYTHON ?= python3
CONFIG := signoff/residue_stage.toml
CELLS := pair_cc_n pair_cc_p ring_ptap ring_ntap
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard gumdrop_cells/primitives/*.py) scripts/build_primitives.py design/library.toml

.PHONY: all setup build cells layout-check kit-lvs test signoff check pending clean

all: build signoff

# Python packages of pyproject.toml; the EDA tools and the kit come with the machine
setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

build: $(GDS)

$(GDS) &: $(SOURCES) build/setup.stamp
	$(PYTHON) -m gumdrop_cells.primitives --library design/library.toml --out build $(CELLS)

# copy the generated schematics and intent files over the committed ones
cells: build
	cp $(CELLS:%=build/cells/%.cdl) $(CELLS:%=build/cells/%.intent.toml) cells/

layout-check: build
	@for cell in $(CELLS); do \
	  $(PYTHON) -m gumdrop_cells.layoutcheck build/gds/$$cell.gds cells/$$cell.intent.toml || exit 1; \
	done

kit-lvs: build
	@for cell in $(CELLS); do \
	  $(PYTHON) -m gumdrop_cells.kitlvs --gds build/gds/$$cell.gds --netlist cells/$$cell.cdl \
	    --cell $$cell --run-dir build/kitlvs/$$cell || exit 1; \
	done

test: build
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

check: build test layout-check kit-lvs signoff pending

clean:
	rm -rf build
