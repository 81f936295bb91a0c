# KARDIS

PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/kardis.toml
BENCHES := function sparam noise iip3 cds loop startup power paths model
PACKAGES := build/packages.stamp
TABLES := build/tables/done.stamp
MODEL := build/model/kardis.osdi
GDSTK := $(shell grep '^gdstk==' requirements.txt)

PYTHON_EXE ?= $(PYTHON)

.PHONY: all packages layout-packages tables size model bench paths mismatch-groups test check layout picture sweep-iip3 blocker crossings modes datasheet

all: size

# Python packages, once per change of requirements.txt
packages: $(PACKAGES)
$(PACKAGES): requirements.txt
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p $(@D) && touch $@

# gdstk and klayout in the Python that draws the core
# Check them by import rather than by a stamp, because signoff builds each fault's copy with
# PYTHON_EXE set to its own Python, which a stamp made for another interpreter would hide.
LAYOUT_CHECK := import gdstk, klayout.db; from importlib.metadata import version; \
	assert "gdstk==" + version("gdstk") == "$(GDSTK)", "gdstk " + version("gdstk") + ", not $(GDSTK)"

layout-packages:
	@$(PYTHON_EXE) -c '$(LAYOUT_CHECK)' 2>/dev/null || { \
		echo "make: installing $(GDSTK) into $(PYTHON_EXE)"; \
		PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON_EXE) -m pip install --quiet "$(GDSTK)"; }
	@$(PYTHON_EXE) -c '$(LAYOUT_CHECK)' || { echo "make: $(PYTHON_EXE) cannot import gdstk and klayout.db" >&2; exit 1; }
	@echo "make: $(PYTHON_EXE) imports $(GDSTK) and klayout.db"

tables: $(TABLES)
$(TABLES): $(PACKAGES) kardis/tables.py signoff/kardis.limits.toml
	$(PYTHON) -m kardis.tables
	@touch $@

size: $(TABLES)
	$(PYTHON) -m kardis.sizing

# Verilog-A model, compiled for ngspice
model: $(MODEL)

$(MODEL): model/kardis.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# every bench at one corner on the extracted core, then fail if any missed its rows
bench: size $(MODEL) layout
	@corner=$$($(PYTHON) -m kardis.corner $(CORNER) $(TEMP)) || exit 1; \
	echo "make bench: corner $$corner at $(TEMP) C"; \
	status=0; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $$corner --at temp=$(TEMP) || status=1; \
	done; exit $$status

# AC block bench of both paths at every corner
paths: size layout
	@status=0; for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim $(CONFIG) paths --corner $$corner || status=1; \
	done; exit $$status

# 30-seed mismatch run of each device group, recorded in doc/mismatch_groups.rst
mismatch-groups: $(MODEL)
	$(PYTHON) -m kardis.mismatch_groups

test: size $(MODEL)
	$(PYTHON) -m pytest tests -q

# the whole sign-off of every configuration
check: test layout $(MODEL)
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# the core's GDS and design/straps.inc, from the netlists (needs the klayout module)
layout: size layout-packages
	$(PYTHON_EXE) kardis/layout.py

# the committed picture of the core
picture: layout
	klayout -zz -r kardis/picture.py -rd gds=build/layout/kardis_core.gds -rd png=doc/kardis_core.png -rd width=900

# each block's shortest bench at the crossings that CI does not run
crossings: size layout
	$(PYTHON) -m kardis.crossings

# the CDS-off mode at the four corners and the trim codes at tt, into doc/modes.csv, doc/trim.csv and doc/trim.png
modes: size layout $(MODEL)
	$(PYTHON) -m kardis.modes

# the model's IIP3 from 6 to 9 GHz at the locked corners, doc/sweep_iip3.csv and .png
sweep-iip3: size layout $(MODEL)
	$(PYTHON) -m kardis.sweep

# the model at tt under a blocker at 6 and 9 GHz, doc/blocker.csv and .png
blocker: size layout $(MODEL)
	$(PYTHON) -m kardis.blocker

# the datasheet from the last signoff runs and the recorded runs, e.g. make datasheet RUN=/path/to/build/signoff
RUN ?= build/signoff
SWEEP_IIP3_CSV ?= doc/sweep_iip3.csv
BAND_IIP3_CSV ?= doc/band_iip3.csv
BLOCKER_CSV ?= doc/blocker.csv
MODES_CSV ?= doc/modes.csv
TRIM_CSV ?= doc/trim.csv
CROSSINGS_RST ?= doc/crossings.rst

datasheet: $(PACKAGES)
	$(PYTHON) -m kardis.datasheet --run $(RUN) --sweep-iip3 $(SWEEP_IIP3_CSV) --band-iip3 $(BAND_IIP3_CSV) \
		--blocker $(BLOCKER_CSV) --modes $(MODES_CSV) --trim $(TRIM_CSV) --crossings $(CROSSINGS_RST)
