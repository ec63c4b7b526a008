PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := kealin_pre kealin_interstage kealin_out kealin_bias
NETLISTS := $(LEAVES:%=build/%.spice)
PYTHON ?= python3

.PHONY: all netlists function test clean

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

clean:
	rm -rf build
