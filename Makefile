# Winplane: every layout and netlist from source, then sign-off

TOOLS := magic netgen xschem ngspice klayout signoff
BASE_PYTHON ?= python3

# missing tools, each in one line
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
$(foreach tool,$(BASE_PYTHON) $(TOOLS),$(if $(shell command -v $(tool)),,$(error $(tool) is not on PATH; Winplane needs it (see README.md))))
$(if $(wildcard $(PDK_ROOT)/sky130A/libs.tech),,$(error PDK_ROOT must name a folder holding the sky130A kit (now "$(PDK_ROOT)")))
endif

# CI and fresh machines may have an empty HOME, and xschem and pip both write there
ifneq ($(shell test -d "$$HOME" && test -w "$$HOME" && echo ok),ok)
export HOME := $(CURDIR)/build/home
endif

# Python environment, made anew whenever pyproject.toml changes
VENV := $(CURDIR)/build/venv
VENV_STAMP := $(VENV)/pyproject-$(shell sha256sum pyproject.toml | cut -c1-16)
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

CELLS := wp_pair_n wp_pair_p wp_mirror_n wp_cascode_p wp_switch_n wp_wilson_n wp_array_2x2
# drawn in xschem, not laid out yet
SCHEMATICS := mcbs_comparator mcbs_core mcbs_tile
BENCHES := wilson well switch ac supply noise decision static offset hold mirror wilson_sweep cascode pair_n pair_p array conversion retention

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/bench/%.spice)
PICTURES := $(CELLS:%=build/pictures/%.png)
SOURCES := $(wildcard winplane/*.py winplane/cells/*.py winplane/sizing/*.py)

.PHONY: all environment build layouts netlists pictures check-layout signoff sizing hold-sizing datasheet test clean

all: build signoff

environment: $(VENV_STAMP)

# The winplane package itself is not installed, PYTHONPATH finds it.
$(VENV_STAMP):
	@$(BASE_PYTHON) -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' 2>/dev/null || \
	    { echo "error: $(BASE_PYTHON) must be Python 3.11 or newer with venv and ensurepip (Debian: python3-venv)" >&2; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	    print(*project["dependencies"], *project["optional-dependencies"]["test"], sep="\n")' > $(VENV)/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

build: layouts netlists pictures

layouts: $(GDS)

netlists: $(NETLISTS) $(DECKS)

build/gds/%.gds: $(SOURCES) | $(VENV_STAMP)
	$(PYTHON) -m winplane.cells $*

pictures: $(PICTURES)

build/pictures/%.png: build/gds/%.gds winplane/picture.py | $(VENV_STAMP)
	$(PYTHON) -m winplane.picture $< --out build/pictures

check-layout: $(GDS) | $(VENV_STAMP)
	$(PYTHON) -m winplane.check $(GDS)

# xschem writes the whole hierarchy into each netlist, so every netlist depends on every schematic
build/netlist/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym winplane/netlist.py | $(VENV_STAMP)
	$(PYTHON) -m winplane.netlist $< $@ --subckt

build/bench/%.spice: xschem/%_tb.sch xschem/*.sch xschem/*.sym winplane/netlist.py | $(VENV_STAMP)
	$(PYTHON) -m winplane.netlist $< $@

# comparator sizing printout, a few minutes of ngspice runs; outside CI. The area search (--search)
# is left out, because the re-sized comparator misses two of the search's own rules at its start.
sizing: build/bench/decision.spice | $(VENV_STAMP)
	$(PYTHON) -m winplane.sizing --sweep --out doc/mcbs_comparator_sizing.txt

# hold node, clamp, photodiode and latch sizing printout, about a minute of ngspice runs; outside CI
hold-sizing: | $(VENV_STAMP)
	$(PYTHON) -m winplane.sizing --hold --out doc/mcbs_hold_sizing.txt

# primitives datasheet: signed-off areas, then a few minutes of characterisation runs; outside CI
datasheet: build
	signoff run signoff/primitives.toml
	$(PYTHON) -m winplane.datasheet run

CONFIGS := primitives mcbs readout

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    start=$$(date +%s); echo "== signoff run signoff/$$config.toml"; \
	    signoff run signoff/$$config.toml || status=1; \
	    echo "== signoff run signoff/$$config.toml: $$(( $$(date +%s) - start )) s wall"; \
	done; exit $$status

test: $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
