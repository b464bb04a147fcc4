PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KIT_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlists/%.spice,$(SCHEMATICS))

# xschem needs its folder under HOME, and parallel starts need the undo buffer in memory
XSCHEM := XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists sim test check clean refnet-gate

all: netlists
	$(SIGNOFF) sim signoff/quantizer.toml ramp --corner $(CORNER)

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch $(wildcard cells/*.sym) | build/netlists
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlists --netlist_filename $*.spice $< >build/netlists/$*.log 2>&1
	@! grep -q 'IS MISSING' $@ || (echo "$@: missing symbol" && false)

build/netlists/quantizer.spice: $(filter-out cells/quantizer.sch,$(SCHEMATICS))

build/netlists:
	mkdir -p $@

sim: netlists
	$(SIGNOFF) sim signoff/quantizer.toml $(BENCH) --corner $(CORNER)

# gate on-resistance against tap voltage and the tap filter's roots, three corners
refnet-gate: build/layout/refnet.mag build/netlists/refnet.spice build/netlists/comparator.spice build/netlists/clkbuf.spice
	$(SIGNOFF) sim blocks/refnet.toml refnet_ron refnet_filter --corner tt,ss_cold,ff_hot -j 2

test:
	$(PYTHON) -m pytest -q tests

# signoff first, so that the tests' summary is the last line
check: netlists
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec

# refnet layout, drawn by the kit's generators in Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/refnet.mag

build/layout/refnet.mag: layout/refnet.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/refnet.tcl </dev/null >magic.log 2>&1
	@grep -q '^refnet bbox' build/layout/magic.log || (echo "$@: magic stopped, see build/layout/magic.log" && false)

# drawn blocks are built before their sign-off
check: layout
