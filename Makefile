PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := kealin_pre kealin_interstage kealin_out kealin_bias
NETLISTS := $(LEAVES:%=build/%.spice)
PYTHON ?= python3
# the plot script's own packages, which a new machine lacks
PLOT_PACKAGES := matplotlib pillow

.PHONY: all netlists function test model-check trim-population crossings envelope pins k-sweep gate-resistance datasheet layout extract layout-png clean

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
	@if grep -q rhigh layout/$*.tcl; then $(PYTHON_EXE) layout/rhigh_nsd.py $@; fi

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
	$(PYTHON) -m pip install -q $(PLOT_PACKAGES)
	$(PYTHON) -m pytest -q tests

# The model fitted at tt alone, with its IM3 at 6 dBm held to the design
# target; the own test of the planted fault m3_well_vcas
# signoff sim's own status is ignored, because a missed row must not stop
# the check, and the check fails by itself when the run wrote no model.
model-check: netlists extract
	-signoff sim signoff/kealin.toml model --corner tt --out build/signoff/model_check
	$(PYTHON) -m benches.model_check build/signoff/model_check/spec/model/tt/model.json

# Iq after production trim over a drawn population of parts, for the datasheet
trim-population:
	$(PYTHON) -m kealin.population --parts 10000 --seed 1

# Crossings outside CI, the replica loop among them: slow process at the top of the supply range and fast
# process at the bottom, each at both temperature ends, then slow transistors
# with fast passives and fast transistors with slow passives. The printed
# figures are kept in runs/crossings.txt.
CROSSING_CONFIG := benches/crossings.toml
CROSSING_BENCHES := trim sparam loop drive im3
CROSSING_JOBS ?= 4
CROSSING_GROUP_JOBS ?= 2

crossings: netlists extract
	@rm -rf build/crossings; mkdir -p build/crossings runs
	@# every group runs and is recorded, and a missed row still fails the target
	@# the three groups run side by side; the passive group has twice the corners
	@# and takes twice the jobs
	@status=0; \
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ss_cold,ss_hot --at vdd=3.6 --samples 0 \
		-j $(CROSSING_GROUP_JOBS) --out build/crossings/ss_3v6 > build/crossings/ss_3v6.txt 2>&1 & ss=$$!; \
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ff_cold,ff_hot --at vdd=3.0 --samples 0 \
		-j $(CROSSING_GROUP_JOBS) --out build/crossings/ff_3v0 > build/crossings/ff_3v0.txt 2>&1 & ff=$$!; \
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner ss_cold_bcs,ss_hot_bcs,ff_cold_wcs,ff_hot_wcs \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings/passives > build/crossings/passives.txt 2>&1 & passives=$$!; \
	wait $$ss || status=1; wait $$ff || status=1; wait $$passives || status=1; \
	cat build/crossings/ss_3v6.txt build/crossings/ff_3v0.txt build/crossings/passives.txt \
		| grep -v '^Not a sign-off' > runs/crossings.txt; \
	cat runs/crossings.txt; \
	exit $$status

# One bench of the crossing configuration at the five corners, its printed
# figures kept in runs/BENCH.txt
define five_corners
	@mkdir -p runs
	signoff sim $(CROSSING_CONFIG) $(1) --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 \
		-j $(CROSSING_JOBS) --out build/$(1) > build/$(1).txt 2>&1
	grep -v '^Not a sign-off' build/$(1).txt > runs/$(1).txt
	cat runs/$(1).txt
endef

# Output gate bias at envelope frequencies, outside CI
envelope: netlists extract
	$(call five_corners,envelope)

# Pin input currents and the levels crossed on slow ramps, outside CI, for the
# datasheet's pin table
pins: netlists extract
	$(call five_corners,pins)

# Rollett K and mu with Ld and Cc moved by 15% each way, outside CI, kept in
# runs/k_sweep.txt. The netlists are scratch copies under build/k_sweep.
K_SWEEP_CONFIG := benches/k_sweep.toml
K_SWEEP_CORNERS := tt,ss_cold,ff_hot
K_SWEEP_JOBS ?= 2

k-sweep: netlists extract
	@rm -rf build/k_sweep; mkdir -p build/k_sweep runs
	@variants=$$($(PYTHON) -m benches.k_sweep netlists build/k_sweep/netlists) || exit 1; \
	for variant in $$variants; do \
		echo "k-sweep: $$variant"; \
		signoff sim $(K_SWEEP_CONFIG) k_sweep -D variant=$$variant --corner $(K_SWEEP_CORNERS) --samples 0 \
			-j $(K_SWEEP_JOBS) --out build/k_sweep/runs/$$variant > build/k_sweep/$$variant.txt 2>&1 \
			|| { cat build/k_sweep/$$variant.txt; exit 1; }; \
	done
	$(PYTHON) -m benches.k_sweep table build/k_sweep/runs > build/k_sweep/k_sweep.txt
	cp build/k_sweep/k_sweep.txt runs/k_sweep.txt
	cat runs/k_sweep.txt

# Gain and P1dB with kealin_out's gate branch resistances, outside CI, kept in
# runs/gate_resistance.txt. Extraction is capacitance only, so each branch is
# added as one lumped resistor to a scratch copy of the merged netlist under
# build/gate_resistance. The ohms are computed from the drawn widths and
# lengths with every finger drawing an equal share of the current, at the
# typical sheet resistances of the ngspice style of the kit's Magic
# extraction rules (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018
# and TopMetal2 0.011 ohm/sq; 9 ohm a Via1 to Via4 cut, 2.2 a TopVia1, 1.1 a
# TopVia2, 15 a contact) and the gate poly of the kit's sg13_hv model cards
# (rshg 20 ohm/sq NMOS and 40 PMOS, contacted at both ends), which our runs
# leave off:
#   m1   1.47  gate port to M1: Metal4 to TopMetal1 feed, two 0.8 um Metal3 straps fed at both ends
#              over the two halves of each row, each finger's poly fed from the strapped end
#   m2   1.07  RG2 to M2: two 0.8 um Metal3 and Metal4 straps on risers stacked up to TopMetal1,
#              the far end through TopMetal2 below the drain bar, poly fed from the strapped end
#   m3   0.61  comp port to M3: four 1 um Metal4 bands over the Metal2 and Metal3 rows
#   vpc  0.35  M3 strips to CPC's top plate through the Metal3 plates and TopMetal1
#   cpc  0.32  CPC's bottom plate to the vss port through the Metal4 and TopMetal2 plates
GATE_OHMS := m1=1.47 m2=1.07 m3=0.61 vpc=0.35 cpc=0.32

gate-resistance: netlists extract
	@rm -rf build/gate_resistance; mkdir -p build/gate_resistance runs
	$(PYTHON) -m benches.gate_resistance netlist build/gate_resistance/kealin_out.spice $(GATE_OHMS)
	signoff sim signoff/kealin.toml sparam drive -D out_extracted=build/gate_resistance/kealin_out.spice \
		--corner tt,ss_hot --samples 0 -j 3 \
		--out build/gate_resistance/runs > build/gate_resistance/sim.txt 2>&1 \
		|| { cat build/gate_resistance/sim.txt; exit 1; }
	$(PYTHON) -m benches.gate_resistance table build/gate_resistance/runs $(GATE_OHMS) > build/gate_resistance/table.txt
	cp build/gate_resistance/table.txt runs/gate_resistance.txt
	cat runs/gate_resistance.txt

# Datasheet plots in doc/plots from the bench folders of a sign-off run. The
# model plots need the model bench's folders, and fail without them.
DATASHEET_RUN ?= build/signoff/kealin/spec
DATASHEET_PLOTS ?=

datasheet:
	$(PYTHON) -m pip install -q $(PLOT_PACKAGES)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m doc.plots --run $(DATASHEET_RUN) --out doc/plots $(DATASHEET_PLOTS)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m doc.rows --run $(DATASHEET_RUN)

clean:
	rm -rf build
