# apptj build and test

CELLS := core bias_amp startup dac int1 int2 comparator clockgen level_shift
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
CORNER ?= typical
export PDK := ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSED := ff_1v8_125,ss_bcs_m40,ss_bcs_125,ff_wcs_m40,ff_wcs_125,tt_2v2_m40
CROSSED_BENCHES := frontend headroom stability startup int2

.PHONY: all netlist sensor unit signoff test crossed clean

all: netlist

netlist: $(NETLISTS)

# netlist one leaf cell with xschem
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p $(@D)
	xschem --rcfile xschemrc -n -s -q -x -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* failed, see $@.log"; exit 1; }

# simulate the whole circuit at one corner
sensor: netlist
	signoff sim signoff/apptj.toml sensor --corner $(CORNER) --out build/work/sensor -j 1

# run the block benches once at the crossed corners, outside CI
crossed: netlist
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j 3 --out build/crossed

unit:
	$(PYTHON) -m pytest -q tests

# run every configuration whole, then list what is still open
signoff: netlist
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlist unit signoff

clean:
	rm -rf build
