# apptj build and test

CELLS := core bias_amp startup dac int1 int2 comparator clockgen level_shift vbe_tap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
CORNER ?= typical
export PDK := ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSED := ff_1v8_125,ss_bcs_m40,ss_bcs_125,ff_wcs_m40,ff_wcs_125,tt_2v2_m40
CROSSED_BENCHES := frontend headroom stability startup int2 clocking

.PHONY: all netlist layout sensor decimator flow bitstreams datasheet unit signoff test crossed clean

all: netlist

netlist: $(NETLISTS)

# netlist one leaf cell with xschem
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p $(@D)
	xschem --rcfile xschemrc -n -s -q -x -o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* failed, see $@.log"; exit 1; }

layout: build/gds/core.gds

# kit PCells (R1 segments, C_FB) for the core layout
build/gds/core_pcells.gds: layout/pcells.py
	@mkdir -p $(@D)
	klayout -zz -r layout/pcells.py -rd out=$@

# draw the core in Magic; a script error leaves no GDS, so make stops
build/gds/core.gds: layout/core.tcl build/gds/core_pcells.gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl > build/gds/core.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout of core failed, see build/gds/core.log"; exit 1; }

# picture of the core layout for the docs
doc/core_layout.png: build/gds/core.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=build/gds/core.gds -rd out=$@

# simulate the whole circuit at one corner
sensor: netlist layout
	signoff sim signoff/apptj.toml sensor --corner $(CORNER) --out build/work/sensor -j 1

# decimator bench in Icarus, and the decimator through the OpenROAD flow
decimator:
	signoff sim signoff/apptj.toml decimator --out build/work/decimator

flow:
	signoff sim signoff/apptj.toml flow --out build/work/flow

# write the decimator bench's bitstreams again from the modulator model
bitstreams:
	$(PYTHON) tests/cases/make_bitstreams.py

# picture of the routed decimator for the docs, after make flow
doc/decimator_layout.png: build/flow/results/ihp-sg13g2/decimator/base/6_final.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd out=$@ -rd width=480

# curves of the datasheet from the model bench, 40 samples at every corner
datasheet: netlist layout
	signoff sim signoff/apptj.toml model --corner typical,slow,fast --samples 40 -j 3 --out build/datasheet
	$(PYTHON) doc/plots.py build/datasheet

# run the block benches once at the crossed corners, outside CI
crossed: netlist layout
	signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j 2 --out build/crossed

unit:
	$(PYTHON) -m pytest -q tests

# run every configuration whole, then list what is still open
signoff: netlist layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlist layout unit signoff

clean:
	rm -rf build
