# Kealin

Kealin is a 1.95 GHz class-AB driver amplifier for the WCDMA uplink band (1920 to 1980 MHz) on IHP SG13G2. It is built from sg13_hv devices and runs from 3.0 to 3.6 V over -40 to 85 C. A cascoded class-A pre-amplifier gives the 50 ohm input match and most of the gain. A cap_cmim interstage couples it to a cascoded class-AB output stage, whose gate carries an sg13_hv_pmos compensation device (M3) with the opposite C-V slope, so the gate capacitance seen by the pre-amplifier's tank stays nearly flat with drive. A replica bias, set by a 4-bit binary-weighted PMOS current DAC from a 100 uA reference, holds the output-stage quiescent current at 7 mA after trim, which places the class-AB IM3 dip below 6 dBm output.

```
            Lg          kealin_pre              kealin_interstage     kealin_out                     output match
rfin --(L)--[Cin]--> M0 (CS, class A) + M0C --Ld--> Cc (cap_cmim) --+--> gate  M1 CS --+-- M2 cascode --+--(Lload to vdd_out)
                     |  Ls                                          |    comp  M3 PMOS |                +--[Cs]--+--> rfout
                    vss                                 vbias_out --+          Ls_out                           [Csh]
kealin_bias: iref -> NMOS diode -> PMOS DAC (trim[3:0], en) -> replica M1R/M2R -> vbias_out, vbias_pre, vcas, vcas_pre, vpc
```

The top cell `kealin` (spice/kealin.spice) is hand-written SPICE. It joins the four xschem leaves and holds every lumped inductor as an ideal L with a series R for Q = 10 at 1950 MHz, since the kit has no inductor model. The output stage has a supply pin of its own, vdd_out, which feeds Lload alone, so the quiescent current Iq is read there in every bench and in production. Both supply pins must be fed from one rail.

The bias loop drives the replica gate node loop_out directly, and the M1 gate is fed from it through 1.5 kohm, so the gate bias settles in about 30 ns after a drive step and looks like 1.4 to 1.9 kohm at the 10 MHz tone spacing (make envelope, runs/envelope.txt, extracted core). The cascode gates sit 0.5 V (vcas) and 0.35 V (vcas_pre) below the rail, fed with 500 and 300 uA. The pre-amplifier tank is tuned below the band on purpose, because a lower tank resistance in band halves the AM-PM that the gate capacitance causes. kealin_out and kealin_bias are drawn (layout/), each passes DRC, LVS and extraction on its own configuration, and the main benches simulate their extraction.

The bias cell keeps every device inside the 3.6 V rule with the pins at any level from vss to vdd. en enters through a 1:3 rhigh divider, whose level (0.75 of the pin) drives the NMOS foot switches of the reference legs and of the switch gate logic. Each trim pin enters through 40 kohm into the drain of an NMOS pass device whose gate is on iref, so the pull-down behind it never sees more than iref less a threshold. The PMOS DAC switch gates have 150 kohm rhigh pull-ups and NMOS pull-downs cascoded on iref, so no single device stands between vdd and ground. With en low the reference still flows, and about 1.5 uA taken from it holds the off levels: en_n near 1.1 V for the NMOS pull-downs of loop_out, vbias_pre, vpc and the loop amplifier's load, and en_pg one PMOS Vgs below vdd for the PMOS off switches of the mirror gate and the loop amplifier's input. The PMOS sources that would otherwise hold vdd across them with en low are cascoded on ref_mid, and MPRE_SINK draws about 1 uA from the pre-amplifier's cascode mid node through RSINK, so that RF still at the M0 gate after en falls stays inside the rule.

A Python behavioural model (kealin/model.py) holds, per corner, the AM-AM and AM-PM polynomials of the whole amplifier at the trimmed code and its two neighbours, Iq against code and the output noise at 2140 MHz. The model bench fits it in every sign-off run from transistor runs at the same corner, compares its IM3 at 6 dBm with a settled transistor two-tone run, and gives ACLR for a 3.84 Mcps uplink signal, a record too long for the transistors. The production trim tool (kealin/trim.py) picks the code to burn from Iq read at vdd_out.

## Pins

| Pin | Direction | Function | Range | VIL | VIH | Input current at vdd |
|---|---|---|---|---|---|---|
| rfin | in | RF input, 50 ohm, DC blocked inside | | | | |
| rfout | out | RF output into 50 ohm, DC blocked | | | | |
| vdd | supply | pre-amplifier, bias and pin logic | 3.0 to 3.6 V | | | |
| vdd_out | supply | output stage through Lload, same rail as vdd | 3.0 to 3.6 V | | | |
| vss | ground | | | | | |
| iref | in | 100 uA sourced into an NMOS diode | | | | |
| en | in | enable, active high, through a 40 over 120 kohm rhigh divider | vss to vdd | 0.8 V | 1.5 V | 12 to 31 uA, none with en low |
| trim3 to trim0 | in | bias trim code, trim3 the MSB, each through 40 kohm into an NMOS pass device's drain | vss to vdd | 0.6 V | 1.0 V | below 1 nA |

The levels come from `make pins` (runs/pins.txt, extracted bias cell, five corners): en switches the part between 0.94 and 1.23 V and a trim pin switches its bit between 0.72 and 0.82 V, each with a band under 0.05 V wide. No sg13_hv device has its gate on a pin, so the pins may sit anywhere from vss to vdd in every state.

## Results

doc/datasheet.md holds the specification table at the five corners, with every limit, value and margin, written by `make datasheet` from the full sign-off run of 2026-12-23 on the design of commit 06e8c3c, together with the plots, the trim procedure, the model's figures and what is not met. kealin_out and kealin_bias are simulated from their extracted layouts (Magic's capacitance extraction through signoff, fingers merged by `make extract`), and kealin_pre and kealin_interstage from their schematics, which are not drawn. signoff therefore labels each transistor row "on the schematic". The run ends SIGNOFF OPEN, because the three stress rows miss by 0.2 to 0.9 mV and stand in signoff/pending with their three recorded attempts. Every other binding row is met, model_agreement included.

Two runs of .ci/run on clean clones of commit 728cb20, each with an empty HOME and no ../shared, passed on 2026-12-23 with the same verdicts: kealin SIGNOFF OPEN, with only the three stress rows of signoff/pending unmet and both planted faults of its configuration caught (m3_well_vcas through `make model-check`, which printed "model IM3 too high: -36.04 dBc at 6 dBm against -37.5 dBc at tt"), and kealin_out and kealin_bias SIGNOFF PASS. Neither run compared the locked limits, since there was no ../shared/lock; signoff/kealin.limits.toml was compared with the locked copy by hand (cmp) and is the same. On all 8 cores of the machine the run took 34 min 32 s, and its bench wall times added up to 9563 s (159.4 minutes): drive 2345 s, gatecap 2371 s, im3 2506 s and model 1768 s over the five corners, and the rest 573 s, including the 20 mismatch samples; the longest single run took 573 s (im3 at ff_cold), against time-outs of 30 minutes. Pinned to two cores of the same machine with taskset, which signoff follows by running two benches at a time, the run took 84 min 31 s against the 120 minutes allowed, with bench wall times adding up to 8380 s (drive 2157 s, gatecap 2125 s, im3 2168 s, model 1440 s, the rest 490 s). The two-core figure is a pinned run on the 8-core machine, not a run on a 2-core machine. `python3 -m doc.rows` on the spec folder of either run writes the same table as doc/datasheet.md holds. ngspice reached one operating point of the trim bench only through its transient fallback, after source stepping failed; the bench measures only after its own settling window.

The drawn cells were signed off with `signoff run signoff/kealin_out.toml` and `signoff run signoff/kealin_bias.toml` (SIGNOFF PASS, extracted layout):

| Cell | Size | DRC | LVS | Own row | Extracted wiring |
|---|---|---|---|---|---|
| kealin_out | 315 um by 136 um | 0 errors | match | out_current 6.48 mA (tt), 3.74 (ss_hot), 11.88 (ff_cold), limits 2.5 to 18 mA | 1361 fF |
| kealin_bias | 500 um by 164 um | 0 errors | match | supply_current 1505 uA (tt), 1490 (ss_hot), 1521 (ff_cold), limits 1450 to 1570 uA | 3328 fF |

kealin_out places M1 and M2 in two mirrored halves about the source bar, with each half's mid node a single bar between them, M3 in its own n-well beside the M1 gate feed, and each capacitor as two plates next to the node it decouples. M2's drain and source vias cover opposite ends of its fingers, so its drain and mid strips do not run side by side, and RG2 sits in the cascode gate's feed next to CCAS. Each row of M1 and M2 is strapped over its whole length on the contact row that faces the source or mid bar, on Metal3 for M1 and on Metal3 and Metal4 for M2, and M3's rows on Metal2, Metal3 and a Metal4 band. The rows on the drain and mid side are left unstrapped, because a strap there couples the drain to the cascode gate and the mid node to the M1 gate. Each strap ends on a riser at both ends of its array, and the risers are joined on a top metal, so every strap is fed from both ends. CPC's bottom plate sits on a Metal4 plate that a TopMetal2 plate joins to the vss port. Extraction is capacitance only, so `make gate-resistance` adds the branch resistances computed from the drawn geometry (listed beside the target, 0.3 to 1.5 ohm) to a scratch copy and keeps gain and P1dB at tt and ss_hot in runs/gate_resistance.txt. With them the extracted core gives 16.42 dB of gain and 12.51 dBm of output P1dB at ss_hot, 1.42 and 0.51 dB above the limits (make gate-resistance, runs/gate_resistance.txt). kealin_bias places its DAC units and PMOS diode in one row of 4 um by 1 um units, mirrored about the bit-0 unit with dummies at both ends. The replica pair and the reference mirror are interdigitated, and every device has a guard ring. In each bus band the nets that carry RF (the output gate's feed, loop_out and vpc) run at the top, over the vss bus, away from the logic. doc/kealin_out_layout.png and doc/kealin_bias_layout.png show both (made by `make layout-png`).

## Set-up

Kealin needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout's Python module, GNU make, Python 3.11 with numpy, pytest and matplotlib (with Pillow, for the datasheet plots and their tests), and `signoff`, the project's sign-off tool. Only SIGNOFF PASS is signed off. `.ci/run` installs the Python packages and checks that the tools are there, and `make test` and `make datasheet` install the plot packages.

| Command | What it does |
|---|---|
| `make` | netlists the leaves, builds and extracts the layouts, and runs the main job, the function bench at the typical corner, printing its figures |
| `make test` | netlists the leaves, installs the plot packages and runs every test (`python3 -m pytest -q tests`) |
| `make model-check` | fits the behavioural model at tt alone (`signoff sim ... model --corner tt`) and holds its IM3 at 6 dBm to -37.5 dBc, the own test of the planted fault m3_well_vcas |
| `python3 -m kealin.trim --measure 8=6.91` | the production trim: the code to burn from Iq read at vdd_out at one or more codes (`--help` gives the file format) |
| `make trim-population` | trims 10,000 parts drawn from the model's current law with the mismatch run's spread and prints the fractions within 10% and 5% |
| `make layout` | builds build/layout/kealin_out.gds and kealin_bias.gds from the Magic scripts in layout/, each in its own emptied folder under build/layout/ |
| `make extract` | extracts both drawn cells through `signoff extract` (one device per finger, in build/extracted/) and merges each transistor's fingers into one device and floating metal into series capacitance (layout/merge_fingers.py), into build/merged/, which signoff/kealin.toml simulates |
| `make layout-png` | redraws doc/kealin_out_layout.png and doc/kealin_bias_layout.png from those GDS files |
| `make crossings` | runs trim, sparam, loop, drive and im3 outside CI at the supply and passive crossings, and keeps the figures in runs/crossings.txt |
| `make pins` | runs benches/pins.sp outside CI at the five corners: the en and trim3 levels at which the part switches and the current each pin draws at vdd, kept in runs/pins.txt |
| `make envelope` | prints the impedance at the M1 gate at 10 and 20 MHz and the gate bias after a drive step, per corner, into runs/envelope.txt |
| `make gate-resistance` | adds kealin_out's gate branch resistances as lumped resistors to a scratch copy of its merged extraction, runs sparam and drive at tt and ss_hot, and keeps gain and P1dB with their margins in runs/gate_resistance.txt |
| `make k-sweep` | runs the sparam deck outside CI on scratch copies of the netlists under build/k_sweep, with Ld or the Cc area moved by -15% and +15% at tt, ss_cold and ff_hot, and keeps K, mu, gain and S11 in runs/k_sweep.txt |
| `make datasheet` | draws the datasheet plots into doc/plots from the bench folders of a sign-off run (DATASHEET_RUN, default build/signoff/kealin/spec), all of them or those named in DATASHEET_PLOTS (sparam, drive, im3, gatecap, iq; gatecap reads the drive folders), and fails when a folder, record or key is missing |

## Sign-off

`signoff run signoff/kealin.toml` runs every bench at the five corners and the trim bench with 20 fixed-seed mismatch samples, then holds each figure to the specification's limits in signoff/kealin.limits.toml. That file is an exact copy of the locked limits and is never edited. Every row or part that is not met or not built yet stands in signoff/pending with its figure and reason, and the run then ends SIGNOFF OPEN. signoff/kealin_out.toml and signoff/kealin_bias.toml sign off the two drawn cells (DRC, LVS, extraction and one row on the cell alone). The main configuration simulates kealin_out and kealin_bias from their extracted layouts and kealin_pre and kealin_interstage from their schematics; signoff matches each merged netlist against its schematic. `.ci/run` builds and extracts the layouts, runs the three configurations whole and prints the pending list and the wall time of each bench. All simulations use trapezoidal integration at reltol 1e-4 with a 1 Tohm shunt from every node to ground (rshunt), which the en-low operating point needs, and the im3 bench tightens reltol to 1e-5 for its products (doc/failures.md, Benches, has the comparison with gear and the finer settings).

Three faults are planted. tests/faults/replica_one_finger.patch sizes and draws the replica with one finger instead of three, in schematic and layout alike, which the iq_trim row must catch. tests/faults/out_source_via.patch stops the output stage's source via stack one metal short of its port, which LVS must catch. tests/faults/m3_well_vcas.patch ties M3's n-well to vcas instead of vpc, in schematic and layout alike, which `make model-check` must catch through the model's IM3.

| Bench | Deck | What it does |
|---|---|---|
| trim | benches/trim.sp | Iq at the corner with the code chosen at 27 C and 3.3 V held, Iq over 3.0 to 3.6 V, the untrimmed Iq at code 8, and the DAC's smallest and largest step in LSB over all 16 codes |
| function | benches/function.sp | whole circuit in one transient: en low with the code on the pins and the off current (supplies and pins), then en raised, then 1950 MHz at -25 dBm available |
| sparam | benches/sparam.sp | 13-point linear sweep over the band, log sweep from 100 MHz to 10 GHz for K and mu, both written to the run folder for the datasheet plots |
| loop | benches/loop.sp | replica loop broken between loop_out and loop_in by double injection, loop gain, phase and gain margin, and the Iq overshoot on code steps 7 to 8 to 9 |
| drive | benches/drive.sp | the core with 0 V probes on the M1 and M3 gates: ten drive steps, P1dB, stress of every sg13_hv device at P1dB with the device that binds, Ceff from the fundamental of the gate current at each drive, DC power, drain efficiency and AM-PM at 9 dBm, then en falling under -2 dBm available with the stress through the edge and in the settled off state |
| im3 | benches/im3.sp | two tones at 1945 and 1955 MHz, each target output run twice with the drive corrected, 200 ns coherent records |
| noise | benches/noise.sp | .noise at 2140 MHz on the schematic |
| model | benches/model.py (command) | the behavioural model of kealin/model.py fitted at the corner: Iq scan at all codes, small-signal gain and .noise, two-tone fits at the trimmed code and its neighbours, a settled transistor two-tone run at 6 dBm, IM3 from 0 to 6 dBm, ACLR at 5 and 10 MHz, and model.json in its run folder |
| out_dc | benches/out_dc.sp | drain current of the drawn output stage at its quiescent bias (kealin_out.toml) |
| bias_dc | benches/bias_dc.sp | supply current of the drawn bias cell at code 8 (kealin_bias.toml) |

Every bench sources the reference through 1 Mohm and 2 pF, drives en and trim through 1 kohm with 1 ns edges, and runs the trim search of benches/trim.inc first. The search runs at 27 C and 3.3 V, as production does, then holds the code and returns to the corner's own temperature and supply. Each drive step and two-tone run writes a second record 100 ns after the first, and the post script fails the run when a tone moves by more than 0.05 dB or an IM3 side by more than 0.3 dB between them. The measurements (IM3, P1dB, AM-PM, the effective gate capacitance, the settling check and the loop gain) are Python in kealin/, with their tests in tests/.

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/kealin.spice | top cell |
| layout/ | Magic scripts of the drawn cells, the finger merge and the picture script |
| benches/ | ngspice decks, their post scripts and the crossing configuration |
| kealin/ | measurement code, the behavioural model, the production trim tool and the part population |
| tests/ | measurement tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | recorded figures of the runs made outside CI |
| doc/ | datasheet, design review table, design failures, the layout pictures and the datasheet's generators and plots (doc/plots.py, doc/rows.py, doc/plots/) |
