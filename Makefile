# Winplane: every layout and netlist from source, then sign-off

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

CELLS := wp_pair_n wp_wilson_n
BENCHES := wilson

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/bench/%.spice)
SOURCES := $(wildcard winplane/*.py winplane/cells/*.py)

.PHONY: all build layouts netlists signoff test clean

all: build signoff

build: layouts netlists

layouts: $(GDS)

netlists: $(NETLISTS) $(DECKS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m winplane.cells $*

build/netlist/%.spice: xschem/%.sch xschem/*.sym winplane/netlist.py
	$(PYTHON) -m winplane.netlist $< $@ --subckt

build/bench/%.spice: xschem/%_tb.sch xschem/*.sym winplane/netlist.py
	$(PYTHON) -m winplane.netlist $< $@

CONFIGS := primitives mcbs readout

signoff: build
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
