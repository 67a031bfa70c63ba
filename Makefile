# Baymem build and test

SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:

VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/.baymem-installed

# Configurations to sign off, locked limits files left out
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test netlists layouts lef models pictures signoff datasheet clean

all: netlists layouts lef models signoff

# Create the virtual environment
$(PYTHON):
	python3 -m venv $(VENV)

# Install the package and its test extra
$(INSTALLED): pyproject.toml | $(PYTHON)
	$(PYTHON) -m pip install --disable-pip-version-check --progress-bar off --editable '.[test]'
	touch $@

# Create the klayout-pex environment
#
# klayout-pex needs Python 3.12, which this machine has under pyenv but not
# on the PATH. Give KPEX_PYTHON to use another interpreter.
KPEX_VENV := .venv-kpex
KPEX := $(KPEX_VENV)/bin/kpex
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python

.PHONY: kpex
kpex: $(KPEX)

$(KPEX):
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --disable-pip-version-check --progress-bar off 'klayout-pex==0.6.12'

# Write every netlist
netlists: $(INSTALLED)
	@echo "build: netlists into build/netlist"
	$(PYTHON) -m baymem.build netlists
	ls -l build/netlist/*.spice

# Draw every layout
layouts: $(INSTALLED)
	@echo "build: layouts into build/gds"
	$(PYTHON) -m baymem.build layouts
	ls -l build/gds/*.gds

# Compile each behavioural model into an OSDI file
#
# A source folder other than models/ may be given, as the compile test does.
MODEL_SOURCES := $(wildcard models/*.va)
MODEL_FOLDER := build/models
MODELS = $(patsubst %.va,$(MODEL_FOLDER)/%.osdi,$(notdir $(MODEL_SOURCES)))
vpath %.va $(sort $(dir $(MODEL_SOURCES)))

models: $(MODELS)
	$(if $(MODELS),,@echo "build: no Verilog-A source found" >&2; exit 1)

$(MODEL_FOLDER)/%.osdi: %.va
	@echo "build: $< into $@"
	@mkdir -p $(@D)
	openvaf $< -o $@

# Fit the behavioural model's card to the transistor benches at every corner
.PHONY: model-fit
model-fit: netlists layouts models
	@echo "fit: models/dual_memory_model.sp from the cds and droop benches"
	$(PYTHON) tools/fit_model.py

# Write the LEF views from the layouts and netlists
lef: netlists layouts
	@echo "build: LEF views into build/lef"
	$(PYTHON) -m baymem.build lef
	ls -l build/lef/*.lef

# Check the guard ring, the clock shields and the TopMetal2 plate of the dual memory
.PHONY: check-structure
check-structure: layouts
	@echo "check: guard ring, shields and TopMetal2 plate of build/gds/dual_memory.gds"
	$(PYTHON) -m baymem.checks.structure build/gds/dual_memory.gds

# Check the kit's spaces beside wide metal lines on every layout
#
# The kit's deck, which signoff runs, measures M1.e, M1.f, Mn.e and Mn.f as a shielded separation
# from the metal to its own wide part. Under KLayout 0.30.8 it reports a narrow line beside a wide
# one but not two wide lines, so this check stands in for those rules.
.PHONY: check-wide-space
check-wide-space: layouts
	@echo "check: wide-line metal spaces of build/gds"
	$(PYTHON) -m baymem.checks.wide_space build/gds/*.gds

# Draw a picture of every layout
pictures: layouts
	@echo "pictures: one PNG a layout into build/pictures"
	@mkdir -p build/pictures
	for gds in build/gds/*.gds; do \
	    klayout -zz -r tools/picture.py -rd gds=$$gds -rd png=build/pictures/$$(basename $$gds .gds).png; \
	done

# Run the npn delta Vbe study on the extracted array
.PHONY: study-npn
study-npn: layouts
	@echo "study: npn delta Vbe into build/studies/npn_dvbe"
	signoff extract signoff/primitives.toml npn_centroid
	$(PYTHON) tools/npn_study.py all

# Run the 15 um pitch study: capacitor budget, rebudget and schematic candidates
#
# The candidates run the cds, droop and mismatch benches through signoff on copies of
# the configuration whose schematics the study writes, four runs at a time on one core each.
.PHONY: study-pitch
study-pitch: netlists models
	@echo "study: 15 um pitch into build/studies/pitch"
	$(PYTHON) tools/pitch_study.py all

# Run the cascode bias study: diode grid, cell against an ideal vcas, and the diode's length
#
# The cell runs take the cds bench on the extracted cell through signoff on a configuration and
# decks that the study writes, two runs at a time on one core each.
.PHONY: study-cascode-bias
study-cascode-bias: netlists layouts models
	@echo "study: cascode bias into build/studies/cascode_bias"
	$(PYTHON) tools/cascode_bias_study.py all

# Sign off every configuration
signoff: netlists layouts lef models kpex
	$(if $(CONFIGS),,@echo "signoff: no configuration found in signoff/" >&2; exit 1)
	$(foreach config,$(CONFIGS),$(call run_signoff,$(config))$(newline))

# Test, then sign off every configuration
test: netlists layouts lef models pictures kpex
	@echo "test: pytest"
	@mkdir -p build
	@status=0; $(PYTHON) -m pytest -q -rxX tests || status=$$?; echo $$status > build/pytest.status; exit $$status
	$(if $(CONFIGS),,@echo "signoff: no configuration found in signoff/" >&2; exit 1)
	$(foreach config,$(CONFIGS),$(call run_signoff,$(config))$(newline))

# Write the datasheet of the dual memory from its last signoff run
#
# make signoff leaves the run in build/signoff/dual_memory and its commit record in
# build/logs; the layout picture comes from make pictures.
datasheet: pictures
	@echo "datasheet: doc/dual_memory_datasheet.rst and doc/pictures from build/signoff/dual_memory"
	$(PYTHON) tools/datasheet.py

# Remove built files
clean:
	rm -rf build

define newline


endef

# Run one configuration whole and judge its last line
#
# The run's output goes to the terminal as it comes and to a log under
# build/logs. A run that exits non-zero or whose last line is neither
# SIGNOFF PASS nor SIGNOFF OPEN stops make.
#
# Beside the log, a record names the commit that the run started from and
# whether the tree held changes or untracked files then. Once the run has
# passed or stayed open, the record gets the hash of its report.json, which
# ties it to this run and no later one.
define run_signoff
	@mkdir -p build/logs
	@echo "signoff: running $(1)"
	@record=build/logs/signoff_$(notdir $(basename $(1))).commit; \
	if commit=$$(git rev-parse HEAD 2>/dev/null) && changes=$$(git status --porcelain); then \
	    { echo "commit $$commit"; \
	      if [ -z "$$changes" ]; then echo "tree clean"; else echo "tree dirty"; echo "$$changes" | sed 's/^/changed /'; fi; \
	    } > $$record; \
	else \
	    echo "commit unknown, not a git checkout" > $$record; \
	fi
	@start=$$(date +%s); status=0; \
	signoff run $(1) 2>&1 | tee build/logs/signoff_$(notdir $(basename $(1))).log || status=$$?; \
	echo "signoff: $(1) took $$(( $$(date +%s) - start )) s, exit status $$status"; \
	exit $$status
	@tail -n 1 build/logs/signoff_$(notdir $(basename $(1))).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' \
	    || { echo "signoff: $(1) did not end with SIGNOFF PASS or SIGNOFF OPEN" >&2; exit 1; }
	@report=build/signoff/$(notdir $(basename $(1)))/report.json; \
	echo "report $$(sha256sum $$report | cut -d ' ' -f 1)" >> build/logs/signoff_$(notdir $(basename $(1))).commit
endef
