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

The bias loop drives the replica gate node loop_out directly, and the M1 gate is fed from it through 1.5 kohm, so the gate bias settles in about 30 ns after a drive step and looks like 1.4 to 1.6 kohm at the 10 MHz tone spacing (runs/envelope.txt). The cascode gates sit 0.5 V (vcas) and 0.35 V (vcas_pre) below the rail, fed with 500 and 300 uA. The pre-amplifier tank is tuned below the band on purpose, because a lower tank resistance in band halves the AM-PM that the gate capacitance causes. kealin_out and kealin_bias are drawn (layout/), and each passes DRC, LVS and extraction on its own configuration.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | in | RF input, 50 ohm, DC blocked inside |
| rfout | out | RF output into 50 ohm, DC blocked |
| vdd | supply | pre-amplifier, bias and pin logic, 3.0 to 3.6 V |
| vdd_out | supply | output stage through Lload, same rail as vdd |
| vss | ground | |
| iref | in | 100 uA sourced into an NMOS diode |
| en | in | enable, CMOS level referred to vdd |
| trim3 to trim0 | in | bias trim code, trim3 the MSB, CMOS levels |

## Results

The figures below come from the full `signoff run signoff/kealin.toml` made on 2026-12-23 on this revision (build/signoff/kealin/spec/values.csv). Every figure comes from the schematic netlists. kealin_out and kealin_bias are drawn and signed off on their own configurations, but the main benches do not simulate their extraction yet (signoff/pending, extracted_core). The run ends SIGNOFF OPEN with two binding rows open: p1db at ss_hot and model_agreement, whose model is not built. Every bench trims at 27 C and 3.3 V and measures at the corner with the code held. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 85 C), with wcs passives at ss and bcs passives at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst margin |
|---|---|---|---|---|---|---|---|
| function | at least 15 dB | 17.60 | 18.66 | 15.55 | 19.53 | 16.33 | +0.55 |
| gain | at least 15 dB | 17.40 | 18.40 | 15.35 | 19.26 | 16.14 | +0.35 |
| input_return_loss | at most -10 dB | -21.97 | -29.07 | -23.37 | -17.81 | -17.87 | +7.81 |
| stability | at least 1  | 156.26 | 136.78 | 180.02 | 143.13 | 190.14 | +135.78 |
| bias_loop_stability | at least 45 deg | 57.04 | 61.04 | 56.87 | 58.73 | 52.74 | +7.74 |
| p1db | at least 12 dBm | 14.83 | 14.28 | 11.60 | 16.37 | 14.90 | -0.40 |
| im3_0dbm | at most -33 dBc | -37.98 | -37.38 | -37.04 | -38.61 | -38.38 | +4.04 |
| im3_3dbm | at most -33 dBc | -35.53 | -34.91 | -34.64 | -35.78 | -35.70 | +1.64 |
| im3_6dbm | at most -33 dBc | -33.54 | -33.23 | -34.48 | -33.24 | -33.76 | +0.23 |
| gate_capacitance | at most 25 % | 1.23 | 1.99 | 3.23 | 3.19 | 2.02 | +21.77 |
| gate_capacitance_uncompensated (stretch) | reported, % | 12.78 | 12.56 | 10.76 | 13.41 | 12.84 |  |
| stress_vgs | at most 3.6 V | 3.30 | 3.00 | 3.00 | 3.60 | 3.60 | +0.00 |
| stress_vgd | at most 3.6 V | 3.30 | 3.00 | 3.00 | 3.60 | 3.60 | +0.00 |
| stress_vds | at most 3.6 V | 3.30 | 3.00 | 3.00 | 3.60 | 3.60 | +0.00 |
| drain_substrate (stretch) | reported, V | 4.81 | 4.30 | 4.19 | 5.24 | 5.21 |  |
| dc_power | at most 180 mW | 114.70 | tt only | tt only | tt only | tt only | +65.30 |
| drain_efficiency (stretch) | at least 10 % | 18.43 | 20.79 | 19.86 | 17.46 | 16.66 | +6.66 |
| iq_trim | at most 10 % | 2.06 | 2.48 | 2.24 | 1.70 | 1.54 | +7.52 |
| iq_untrimmed_corners (stretch) | reported, % | -2.06 | -2.48 | -2.24 | -1.70 | -1.54 |  |
| output_noise (stretch) | at most -150 dBm/Hz | -154.03 | -154.23 | -154.95 | -153.44 | -154.28 | +3.44 |

The mismatch run (20 fixed-seed samples at tt) gives an Iq error after trim of 0.19 to 2.83% (iq_trim_mismatch, at most 10%) and an untrimmed spread of -10.90 to +5.11%. The DAC steps lie between 0.96 and 1.02 LSB at every corner, with an LSB of 5.7% of the target.

The margins are thin on im3_6dbm (0.23 dB at ss_cold), gain (0.35 dB at ss_hot) and the stress rows. Gain and IM3 at 6 dBm trade against each other through the pre-amplifier's tank resistance, and P1dB at ss_hot against IM3 through Iq and the M3 bias (doc/failures.md). The stress rows are set by the enable and trim inverters, which carry the full supply (3.6 V at the ff corners). Among the RF devices, the largest stress at P1dB is M0C's drain-to-substrate voltage. The replica loop has 52.7 to 61.0 degrees of phase margin, and its Iq overshoots by up to 13% on a code step.

Two runs of .ci/run on a clean clone of this design (8 cores, eight benches at a time) took 14 min 37 s and 13 min 19 s, the second after the im3 time-out was raised from 15 to 20 minutes. The bench wall times of one sign-off run added up to 99.7 and 90.2 minutes. In the second run, drive took 1807 s, gatecap 1764 s and im3 1345 s over the five corners, and the rest 498 s, including the 20 mismatch samples. Its longest single runs were gatecap at 402 s, drive at 392 s and im3 at 283 s, against time-outs of 25, 25 and 20 minutes.

The drawn cells were signed off with `signoff run signoff/kealin_out.toml` and `signoff run signoff/kealin_bias.toml` (SIGNOFF PASS, extracted layout):

| Cell | Size | DRC | LVS | Own row | Extracted wiring |
|---|---|---|---|---|---|
| kealin_out | 314 um by 140 um | 0 errors | match | out_current 6.49 mA (tt), 3.74 (ss_hot), 11.88 (ff_cold), limits 2.5 to 18 mA | 1336 fF |
| kealin_bias | 500 um by 164 um | 0 errors | match | supply_current 1505 uA (tt), 1490 (ss_hot), 1521 (ff_cold), limits 1450 to 1570 uA | 3274 fF |

kealin_out places M1 and M2 in two mirrored halves about the source bar, with each half's mid node a single bar between them, M3 in its own n-well beside the M1 gate feed, and each capacitor as two plates next to the node it decouples. kealin_bias places its DAC units and PMOS diode in one row of 4 um by 1 um units, mirrored about the bit-0 unit with dummies at both ends. The replica pair and the reference mirror are interdigitated, and every device has a guard ring. doc/kealin_out_layout.png and doc/kealin_bias_layout.png show both (made by `make layout-png`).

## Set-up

Kealin needs the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout's Python module, GNU make, Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off tool. Only SIGNOFF PASS is signed off. `.ci/run` installs the Python packages and checks that the tools are there.

| Command | What it does |
|---|---|
| `make` | netlists the leaves into build/ and runs the main job, the function bench at the typical corner, printing its figures |
| `make test` | netlists the leaves and runs the measurement tests (`python3 -m pytest -q tests`) |
| `make layout` | builds build/layout/kealin_out.gds and kealin_bias.gds (and their .mag) from the Magic scripts in layout/ |
| `make layout-png` | redraws doc/kealin_out_layout.png and doc/kealin_bias_layout.png from those GDS files |
| `make crossings` | runs trim, sparam, drive and im3 outside CI at the supply and passive crossings, and keeps the figures in runs/crossings.txt |
| `make envelope` | prints the impedance at the M1 gate at 10 and 20 MHz and the gate bias after a drive step, per corner, into runs/envelope.txt |

## Sign-off

`signoff run signoff/kealin.toml` runs every bench at the five corners and the trim bench with 20 fixed-seed mismatch samples, then holds each figure to the specification's limits in signoff/kealin.limits.toml. That file is an exact copy of the locked limits and is never edited. Every row or part that is not met or not built yet stands in signoff/pending with its figure and reason, and the run then ends SIGNOFF OPEN. signoff/kealin_out.toml and signoff/kealin_bias.toml sign off the two drawn cells (DRC, LVS, extraction and one row on the cell alone). `.ci/run` builds the layouts, runs the three configurations whole and prints the pending list and the wall time of each bench.

Two faults are planted. tests/faults/replica_one_finger.patch draws the replica with one finger instead of three, which the iq_trim row must catch. tests/faults/out_source_via.patch stops the output stage's source via stack one metal short of its port, which LVS must catch.

| Bench | Deck | What it does |
|---|---|---|
| trim | benches/trim.sp | Iq at the corner with the code chosen at 27 C and 3.3 V held, Iq over 3.0 to 3.6 V, the untrimmed Iq at code 8, and the DAC's smallest and largest step in LSB over all 16 codes |
| function | benches/function.sp | whole circuit in one transient: en low, then en and the code raised on the pins, then 1950 MHz at -25 dBm available |
| sparam | benches/sparam.sp | 13-point linear sweep over the band, log sweep from 100 MHz to 10 GHz for K and mu |
| loop | benches/loop.sp | replica loop broken between loop_out and loop_in by double injection, loop gain, phase and gain margin, and the Iq overshoot on code steps 7 to 8 to 9 |
| drive | benches/drive.sp | ten drive steps, P1dB, stress of every sg13_hv device at P1dB, DC power, drain efficiency and AM-PM at 9 dBm |
| gatecap | benches/gatecap.sp | the core with 0 V probes on the M1 and M3 gates, Ceff from the fundamental of the gate current at each drive |
| im3 | benches/im3.sp | two tones at 1945 and 1955 MHz, each target output run twice with the drive corrected, 200 ns coherent records |
| noise | benches/noise.sp | .noise at 2140 MHz on the schematic |
| out_dc | benches/out_dc.sp | drain current of the drawn output stage at its quiescent bias (kealin_out.toml) |
| bias_dc | benches/bias_dc.sp | supply current of the drawn bias cell at code 8 (kealin_bias.toml) |

Every bench sources the reference through 1 Mohm and 2 pF, drives en and trim through 1 kohm with 1 ns edges, and runs the trim search of benches/trim.inc first. The search runs at 27 C and 3.3 V, as production does, then holds the code and returns to the corner's own temperature and supply. Each drive step and two-tone run writes a second record 100 ns after the first, and the post script fails the run when a tone moves by more than 0.05 dB or an IM3 side by more than 0.3 dB between them. The measurements (IM3, P1dB, AM-PM, the effective gate capacitance, the settling check and the loop gain) are Python in kealin/, with their tests in tests/.

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/kealin.spice | top cell |
| layout/ | Magic scripts of the drawn cells and the picture script |
| benches/ | ngspice decks, their post scripts and the crossing configuration |
| kealin/ | measurement code |
| tests/ | measurement tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| runs/ | recorded figures of the runs made outside CI |
| doc/ | design review table, design failures and the layout pictures |
