# gumdrop-cells: build every layout and netlist, then sign off
# every project command runs from a virtual environment of this clone, so two clones never share an install
# the environment is made from Python 3.11; name another 3.11 interpreter with make PYTHON311=PATH
PYTHON311 ?= python3.11
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/residue_stage.toml
PENDING := signoff/pending
PRIMITIVES := pair_cc_n pair_cc_p ring_ptap ring_ntap mirror_cascode_n mirror_cascode_p cap_array cap_cmfb
CELLS := $(PRIMITIVES) primitives_abutted
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard gumdrop_cells/primitives/*.py) scripts/build_primitives.py design/library.toml
# schematics of the stage, not laid out yet
STAGE := ota_fc booster_n booster_p ota_bias clock_gen cmfb_sc sw_input sw_dac sw_top sw_ca_reset sw_ca_connect sw_out_reset sw_cmfb \
	residue_stage
STAGE_CDL := $(STAGE:%=build/cells/%.cdl)
STAGE_SOURCES := $(wildcard gumdrop_cells/stage/*.py) design/residue_stage.toml
BENCHES := ota_ac loop_gain offset ota_psrr

.PHONY: all setup venv-interpreter build cells layout-check kit-lvs test signoff startup matched-cap extracted check pending clean \
	ota-corners clock-corners switch-corners residue-corners booster-corners swing-corners startup-corners low-supply crossings fold-current pair-choice quartered-pair sizing-steps

all: build signoff

# Python packages of pyproject.toml; the EDA tools and the kit come with the machine
setup: build/setup.stamp

# A venv made by another interpreter is remade, because pip would keep installing for that one.
VENV_MADE_BY := $(shell sed -n 's/^executable = //p' $(VENV)/pyvenv.cfg 2>/dev/null)
INTERPRETER := $(shell $(PYTHON311) -c 'import sys; print(sys.executable)' 2>/dev/null)
ifneq ($(wildcard $(VENV)/pyvenv.cfg),)
ifneq ($(INTERPRETER),)
ifneq ($(VENV_MADE_BY),$(INTERPRETER))
build/setup.stamp: venv-interpreter
endif
endif
endif

build/setup.stamp: pyproject.toml
	@version=$$($(PYTHON311) -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null) || { \
	  echo "setup: $(PYTHON311) not found; install Python 3.11 or give one with make PYTHON311=PATH" >&2; exit 1; }; \
	if [ "$$version" != 3.11 ]; then \
	  echo "setup: $(PYTHON311) is Python $$version, and the project needs 3.11; give one with make PYTHON311=PATH" >&2; \
	  exit 1; \
	fi
	$(PYTHON311) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build: $(GDS) $(STAGE_CDL)

$(GDS) &: $(SOURCES) build/setup.stamp
	$(PYTHON) -m gumdrop_cells.primitives --library design/library.toml --out build $(CELLS)

$(STAGE_CDL) &: $(STAGE_SOURCES) build/setup.stamp
	$(PYTHON) -m gumdrop_cells.stage --design design/residue_stage.toml --out build $(STAGE)

# copy the generated schematics and intent files over the committed ones
cells: build
	cp $(CELLS:%=build/cells/%.cdl) $(STAGE_CDL) $(PRIMITIVES:%=build/cells/%.intent.toml) cells/

layout-check: build
	@for cell in $(PRIMITIVES); do \
	  $(PYTHON) -m gumdrop_cells.layoutcheck build/gds/$$cell.gds cells/$$cell.intent.toml || exit 1; \
	done

kit-lvs: build
	@for cell in $(CELLS); do \
	  $(PYTHON) -m gumdrop_cells.kitlvs --gds build/gds/$$cell.gds --netlist cells/$$cell.cdl \
	    --cell $$cell --run-dir build/kitlvs/$$cell || exit 1; \
	done

test: build
	$(PYTHON) -m pytest -q -rx -p no:cacheprovider

signoff: build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

# matched nets of the pairs, the mirrors' outputs and the array's two sides, from signoff's extracted netlists
MATCHED := pair_cc_n pair_cc_p mirror_cascode_n mirror_cascode_p cap_array
matched-cap: signoff
	$(PYTHON) -m gumdrop_cells.netcap --netlists build/signoff/residue_stage/netlists \
	  $(MATCHED:%=cells/%.intent.toml)

# tests of signoff's extracted netlists, against hand calculations
extracted: signoff
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/extracted/check_cap_array.py

pending:
	@test -f $(PENDING) || { echo "$(PENDING) is missing" >&2; exit 1; }
	@rows=$$(grep -v -e '^#' -e '^[[:space:]]*$$' $(PENDING) || true); \
	if [ -n "$$rows" ]; then echo "Open items ($(PENDING)):"; echo "$$rows"; \
	else echo "$(PENDING) holds no open item"; fi

# start-up from a cold supply ramp at every corner, 0 and 85 C, on the schematic: the bench reads nets
# inside ota_fc, and signoff sim exits with 1 when the judge prints a miss
startup: build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) startup --schematic --corner tt,ss,ff --at temp=0,85

check: build test layout-check kit-lvs signoff startup matched-cap extracted pending

# studies on the schematic, outside CI; each writes its record in runs/
TABLE = PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) scripts/corner_table.py
# a bench that no row reads, at every corner, 0 and 85 C
INFORMATION = $(TABLE) --config $(CONFIG) --information --temps 0,85

ota-corners: build
	$(TABLE) --config $(CONFIG) \
	  --out runs/ota_schematic_corners.md $(BENCHES)

clock-corners: build
	$(INFORMATION) --out runs/clock_corners.md clocks

switch-corners: build
	$(INFORMATION) --out runs/switch_corners.md switch_ron

# the bench's load switches are ideal, which the record says above its table
RESIDUE_NOTE := The residue bench joins the next stage's load through ideal 250 ohm switches, and with the next stage's sw_input in their place the settling row fails at 85 C.
residue-corners: build
	$(TABLE) --config $(CONFIG) --note "$(RESIDUE_NOTE)" \
	  --out runs/residue_corners.md residue

# boosters and fold-cascode current, on the schematic only
booster-corners: build
	$(INFORMATION) --out runs/booster_corners.md booster

startup-corners: build
	$(INFORMATION) --out runs/startup_corners.md startup

# headroom of the OTA's main devices across the output swing, on the schematic only
swing-corners: build
	$(INFORMATION) --out runs/swing_corners.md swing

# the residue rows, start-up, boosters and swing headroom at the low end of the supply range (signoff/crossings.toml)
low-supply: build
	$(TABLE) --config signoff/crossings.toml \
	  --corners ss_low,ff_low --out runs/low_supply_rows.md residue
	$(TABLE) --config signoff/crossings.toml \
	  --corners ss_low,ff_low --information --temps 0,85 --out runs/low_supply_benches.md startup booster swing

# the other crossings of the specification's ranges: capacitors against transistors, and the fastest clocks
crossings: build
	$(TABLE) --config signoff/crossings.toml \
	  --corners ss_capbcs,ff_capwcs,ff_high --out runs/crossings.md residue

fold-current: build
	$(PYTHON) scripts/fold_current.py

pair-choice: build
	$(PYTHON) scripts/pair_choice.py --record runs/pair_choice_figures.md

sizing-steps: build
	$(PYTHON) scripts/sizing_steps.py --record runs/ota_sizing_steps.md

quartered-pair: build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) scripts/quartered_pair.py --record runs/quartered_pair_figures.md

clean:
	rm -rf build
