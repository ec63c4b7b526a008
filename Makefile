PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := kealin_pre kealin_interstage kealin_out kealin_bias
NETLISTS := $(LEAVES:%=build/%.spice)
PYTHON ?= python3

.PHONY: all netlists function test crossings envelope layout extract layout-png clean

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

layout: build/layout/kealin_out.gds build/layout/kealin_bias.gds

# Magic writes CELL.mag, its device cells and CELL.gds into its own folder,
# emptied first: Magic would load a device cell left there by an earlier
# run, which need not match its new name's parameters.
build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* $@
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc ../../../$< < /dev/null
	@# Magic exits 0 even when the script stops on an error
	@test -s build/layout/$*/$*.gds || { echo "Magic wrote no build/layout/$*/$*.gds"; exit 1; }
	cp build/layout/$*/$*.gds $@

# Magic's extraction through signoff, one transistor a finger, then the
# fingers merged into one device per transistor for the main benches
extract: build/merged/kealin_out.spice build/merged/kealin_bias.spice

build/merged/%.spice: build/layout/%.gds build/%.spice layout/merge_fingers.py
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

PYTHON_EXE ?= python3

layout-png: build/layout/kealin_out.gds build/layout/kealin_bias.gds
	$(PYTHON_EXE) layout/png.py build/layout/kealin_out.gds doc/kealin_out_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/kealin_bias.gds doc/kealin_bias_layout.png

function: netlists extract
	signoff sim signoff/kealin.toml function --corner tt

test: netlists
	$(PYTHON) -m pytest -q tests

# Crossings outside CI: slow process at the top of the supply range and fast
# process at the bottom, each at both temperature ends, then slow transistors
# with fast passives and fast transistors with slow passives. The printed
# figures are kept in runs/crossings.txt.
CROSSING_CONFIG := benches/crossings.toml
CROSSING_BENCHES := trim sparam drive im3
CROSSING_JOBS ?= 4

crossings: netlists extract
	@rm -rf build/crossings; mkdir -p build/crossings runs
	@# every group runs and is recorded, and a missed row still fails the target
	@status=0; \
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ss_cold,ss_hot --at vdd=3.6 --samples 0 \
		-j $(CROSSING_JOBS) --out build/crossings/ss_3v6 > build/crossings/ss_3v6.txt 2>&1 || status=1; \
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ff_cold,ff_hot --at vdd=3.0 --samples 0 \
		-j $(CROSSING_JOBS) --out build/crossings/ff_3v0 > build/crossings/ff_3v0.txt 2>&1 || status=1; \
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/passives > build/crossings/passives.txt 2>&1 || status=1; \
	cat build/crossings/ss_3v6.txt build/crossings/ff_3v0.txt build/crossings/passives.txt \
		| grep -v '^Not a sign-off' > runs/crossings.txt; \
	cat runs/crossings.txt; \
	exit $$status

# Output gate bias at envelope frequencies, outside CI, kept in runs/envelope.txt
envelope: netlists extract
	@mkdir -p runs
	signoff sim $(CROSSING_CONFIG) envelope --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 \
		-j $(CROSSING_JOBS) --out build/envelope > build/envelope.txt 2>&1
	grep -v '^Not a sign-off' build/envelope.txt > runs/envelope.txt
	cat runs/envelope.txt

clean:
	rm -rf build
