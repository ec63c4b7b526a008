PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := kealin_pre kealin_interstage kealin_out kealin_bias
NETLISTS := $(LEAVES:%=build/%.spice)
PYTHON ?= python3

.PHONY: all netlists function test crossings clean

all: function

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)

build:
	mkdir -p build

function: netlists
	signoff sim signoff/kealin.toml function --corner tt

test: netlists
	$(PYTHON) -m pytest -q tests

# Crossings outside CI: slow and cold at the top of the supply range, fast and
# hot at the bottom. The printed figures are kept in runs/crossings.txt.
CROSSINGS := ss_cold:3.6 ff_hot:3.0
CROSSING_BENCHES := trim sparam drive

crossings: netlists
	@mkdir -p build/crossings runs
	@for point in $(CROSSINGS); do \
		corner=$${point%:*}; supply=$${point#*:}; \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim signoff/kealin.toml $$bench --corner $$corner --at vdd=$$supply --samples 0 \
				> build/crossings/$$bench.$$corner.$$supply.txt 2>&1 & \
		done; wait; \
	done
	cat build/crossings/*.txt | grep -v '^Not a sign-off' > runs/crossings.txt
	cat runs/crossings.txt

clean:
	rm -rf build
