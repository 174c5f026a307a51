# Winplane: every layout and netlist from source, then sign-off

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

CELLS := wp_pair_n wp_pair_p wp_mirror_n wp_cascode_p wp_switch_n wp_wilson_n wp_array_2x2
# drawn in xschem, not laid out yet
SCHEMATICS := mcbs_comparator
BENCHES := wilson well switch ac supply noise decision

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/bench/%.spice)
PICTURES := $(CELLS:%=build/pictures/%.png)
SOURCES := $(wildcard winplane/*.py winplane/cells/*.py)

.PHONY: all build layouts netlists pictures check-layout signoff sizing test clean

all: build signoff

build: layouts netlists pictures

layouts: $(GDS)

netlists: $(NETLISTS) $(DECKS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m winplane.cells $*

pictures: $(PICTURES)

build/pictures/%.png: build/gds/%.gds winplane/picture.py
	$(PYTHON) -m winplane.picture $< --out build/pictures

check-layout: $(GDS)
	$(PYTHON) -m winplane.check $(GDS)

build/netlist/%.spice: xschem/%.sch xschem/*.sym winplane/netlist.py
	$(PYTHON) -m winplane.netlist $< $@ --subckt

build/bench/%.spice: xschem/%_tb.sch xschem/*.sym winplane/netlist.py
	$(PYTHON) -m winplane.netlist $< $@

# comparator sizing printout, a few minutes of ngspice runs; outside CI
sizing:
	$(PYTHON) -m winplane.sizing --sweep --out doc/mcbs_comparator_sizing.txt

CONFIGS := primitives mcbs readout

signoff: build
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
