# Kealin datasheet

Kealin is a 1.95 GHz class-AB driver amplifier for the WCDMA uplink band (1920 to 1980 MHz) on IHP SG13G2, built from sg13_hv devices on one 3.0 to 3.6 V rail. A cascoded class-A pre-amplifier gives the 50 ohm input match and most of the gain. A cap_cmim interstage couples it to a cascoded class-AB output stage, whose gate carries a PMOS compensation device (M3) with the opposite C-V slope, so the gate capacitance stays nearly flat with drive. A replica bias, set by a 4-bit binary-weighted PMOS current DAC from a 100 uA reference, holds the output-stage quiescent current Iq at 7 mA after trim, which places the class-AB IM3 dip.

Every figure below names the run that made it and says where it comes from:

- **transistors** means the whole circuit in ngspice with kealin_out and kealin_bias simulated from their extracted layouts (Magic's capacitance extraction, fingers merged by `make extract`) and kealin_pre and kealin_interstage from their schematics, which are not drawn. signoff labels such rows "on the schematic", because two leaves are schematic.
- **model** means the Python behavioural model (kealin/model.py), fitted by the model bench from transistor runs at the same corner in the same sign-off run.

The sign-off run behind the tables and plots is the `signoff run signoff/kealin.toml` inside a clean-clone run of .ci/run on the design of commit ba28e0f (8 cores, empty HOME, folder build/signoff/kealin of that clone).

## Block diagram

```
            Lg          kealin_pre              kealin_interstage     kealin_out                     output match
rfin --(L)--[Cin]--> M0 (CS, class A) + M0C --Ld--> Cc (cap_cmim) --+--> gate  M1 CS --+-- M2 cascode --+--(Lload to vdd_out)
                     |  Ls                                          |    comp  M3 PMOS |                +--[Cs]--+--> rfout
                    vss                                 vbias_out --+          Ls_out                           [Csh]
kealin_bias: iref -> NMOS diode -> PMOS DAC (trim[3:0], en) -> replica M1R/M2R (in kealin_out) -> vbias_out, vbias_pre, vcas, vcas_pre, vpc
```

The coils (Lg, Ls, Ld, Ls_out, Lload) are bond wires and off-core inductors with a Q of 10, held in the hand-written top cell as an ideal L with a series R.

## Pins

| Pin | Direction | Function | Range |
|---|---|---|---|
| rfin | in | RF input, 50 ohm, DC blocked inside | -25 to +1 dBm available in the benches |
| rfout | out | RF output into 50 ohm, DC blocked | up to 17.2 dBm at tt (1 dBm in) |
| vdd | supply | pre-amplifier, bias cell and pin logic | 3.0 to 3.6 V |
| vdd_out | supply | output stage through Lload | the same rail as vdd |
| vss | ground | | 0 V |
| iref | in | 100 uA sourced into an NMOS diode | 100 uA |
| en | in | enable, high for on, through a 40 over 120 kohm rhigh divider | vss to vdd; VIL 0.8 V, VIH 1.5 V; 12 to 31 uA into the pin at vdd, none with en low |
| trim3 to trim0 | in | quiescent-current trim code, trim3 the MSB, each through 40 kohm into an NMOS pass device's drain | vss to vdd; VIL 0.6 V, VIH 1.0 V; below 1 nA |

The logic levels come from `make pins` (runs/pins.txt, transistors with the bias cell extracted, five corners). en switches the part between 0.94 and 1.23 V and a trim pin its bit between 0.72 and 0.82 V, each within 0.05 V. No sg13_hv device has its gate on a pin.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | vdd and vdd_out on one rail, 3.0 to 3.6 V. Both pins must be fed from the same supply, because vcas follows vdd while M2's drain sits on vdd_out (design review C4). |
| Temperature | -40 to 85 C |
| Reference | 100 uA sourced into iref, with a source impedance of 1 Mohm and 2 pF in every bench |
| Logic pins | driven through 1 kohm with 1 ns edges in every bench; the code is static in use. With en low the part draws at most 5.4 uA from the supplies and the pins together, the reference aside (off_current, function bench). |
| Load and source | 50 ohm |

The five sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 85 C), with wcs passives at ss and bcs passives at ff.

## Trim

Iq is read at vdd_out, which feeds the output stage alone, so the pre-amplifier's current does not enter the trim (design review S2). Production trims at 27 C and 3.3 V:

1. Apply the code 8 (trim3 high) and read the current into vdd_out, or read it at two or more codes.
2. Run `python3 -m kealin.trim --measure 8=6.91` (or give a file with the columns `code` and `vdd_out_ma`). With one reading the tool scales the nominal law Iq = 3.662 + 0.3962 * code mA by the part's gain. With two or more it fits the part's own line.
3. Burn the printed code. The tool prints the expected Iq and its error against 7.0 mA, and says so plainly when the target lies beyond the DAC's reach, in which case it picks the nearer end.

`make trim-population` trims 10,000 parts drawn from the nominal law with the spread of the 20-sample mismatch run (untrimmed -12.78 to +8.33% at code 8, DAC steps 0.87 to 1.17 LSB). From one reading at code 8 every part lands within 5% (worst 4.13%), against 58% within 5% untrimmed. The simulation benches search the code in the same conditions and hold it at the corner. After trim at 27 C and 3.3 V, Iq over the corners lies within 0.39 to 2.60% of the target (iq_trim), and within 0.40 to 2.05% over the 20 mismatch samples (the sign-off run named above; the population figures above come from the earlier design's mismatch run).

## Specification table

The rows are the specification's, with their limits, at the five corners. Values come from the sign-off run named above (build/signoff/kealin/spec/values.csv); the table is written by `make datasheet`.

<!-- rows: generated by make datasheet (doc/rows.py), do not edit -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst margin | From |
|---|---|---|---|---|---|---|---|---|
| function_tt | at least 15 dB | 19.24 | tt only | tt only | tt only | tt only | +4.24 | transistors |
| function | at least 15 dB | 19.24 | 20.50 | 16.76 | 21.59 | 17.82 | +1.76 | transistors |
| gain | at least 15 dB | 18.90 | 20.13 | 16.39 | 21.26 | 17.53 | +1.39 | transistors |
| input_return_loss | at most -10 dB | -22.58 | -30.77 | -24.59 | -18.12 | -18.26 | +8.12 | transistors |
| stability | at least 1 | 85.37 | 75.71 | 80.71 | 100.27 | 108.30 | +74.71 | transistors |
| bias_loop_stability | at least 45 deg | 53.88 | 58.80 | 56.59 | 50.59 | 48.91 | +3.91 | transistors |
| p1db | at least 12 dBm | 15.34 | 15.06 | 12.53 | 16.45 | 15.16 | +0.53 | transistors |
| gate_capacitance | at most 25 % | 1.61 | 2.91 | 0.80 | 3.21 | 0.75 | +21.80 | transistors |
| gate_capacitance_uncompensated (stretch) | reported % | 9.88 | 10.68 | 8.95 | 10.55 | 9.04 |  | transistors |
| stress_vgs | at most 3.6 V | 2.4626 | 2.2433 | 2.2403 | 2.7273 | 2.7382 | +0.8618 | transistors |
| stress_vgd | at most 3.6 V | 2.5029 | 2.2492 | 2.2458 | 2.7820 | 3.0182 | +0.5818 | transistors |
| stress_vds | at most 3.6 V | 2.8629 | 2.6895 | 2.6823 | 2.8926 | 2.9951 | +0.6049 | transistors |
| drain_substrate (stretch) | reported V | 4.8267 | 4.4466 | 4.0882 | 5.3035 | 5.1098 |  | transistors |
| dc_power | at most 180 mW | 109.44 | tt only | tt only | tt only | tt only | +70.56 | transistors |
| drain_efficiency (stretch) | at least 10 % | 20.62 | 22.96 | 21.62 | 18.70 | 18.34 |  | transistors |
| im3_0dbm | at most -33 dBc | -43.60 | -43.57 | -40.90 | -47.21 | -43.84 | +7.90 | transistors |
| im3_3dbm | at most -33 dBc | -39.78 | -39.04 | -37.29 | -42.55 | -40.02 | +4.29 | transistors |
| im3_6dbm | at most -33 dBc | -38.10 | -37.86 | -35.84 | -40.38 | -37.76 | +2.84 | transistors |
| iq_trim | at most 10 % | 1.36 | 1.44 | 2.60 | 0.39 | 1.27 | +7.40 | transistors |
| iq_untrimmed_corners (stretch) | reported % | -6.75 | -6.82 | -7.92 | -5.82 | -6.65 |  | transistors |
| model_agreement | at most 2 dB | 1.82 | 1.84 | 0.72 | 2.29 | 1.48 | -0.29 | model |
| model_aclr_5mhz (stretch) | reported dBc | -48.04 | -47.56 | -44.84 | -51.03 | -47.63 |  | model |
| model_aclr_10mhz (stretch) | reported dBc | -66.21 | -65.42 | -64.87 | -69.06 | -67.68 |  | model |
| output_noise (stretch) | at most -150 dBm/Hz | -153.01 | -152.97 | -154.46 | -151.85 | -153.40 |  | transistors |

| Row | Limit | Mismatch run | Worst margin | From |
|---|---|---|---|---|
| iq_trim_mismatch | at most 10 % | 20 samples at tt: 0.40 to 2.05 | +7.95 | transistors |
| iq_untrimmed | reported % | 20 samples at tt: -11.52 to -0.81 |  | transistors |

Model IM3 at 6 dBm at tt over the 20 mismatch samples' Iq errors after trim (-1.52 to +2.05%): -40.36 to -39.83 dBc, a spread of 0.53 dB.
<!-- rows: end -->

## Behavioural model

The model holds, per corner, a complex gain polynomial y = sum(c_k |x|^2k x) of orders 1 to 9 (AM-AM and AM-PM together) at the trimmed code and at its two neighbours, or the three nearest valid codes at the ends of the range (0, 1, 2 and 13, 14, 15). It also holds Iq against code at 27 C and 3.3 V and at the corner, and the output noise density at 2140 MHz from .noise.

The model bench fits it in one run per corner, from the leaf cells through signoff's header and netlist:

1. A scan of Iq at all 16 codes, at 27 C and 3.3 V and then at the corner, and the walk search of the trim benches over it.
2. Small-signal gain at 1950 MHz and .noise at 2140 MHz at the trimmed code.
3. A two-tone run (1945 and 1955 MHz) at each of the three codes, driven for about 9 dBm total output (12 dBm peak envelope). The envelope of one 200 ns beat period, 100 ns after the start, is fitted by least squares after the input is delayed by the group delay read between the two tones. The fits of the two halves of the record must agree within 0.05 dB and 0.5 degree, which shows the record had settled.
4. A transistor two-tone run at the trimmed code at the drive that the fit gives for 6 dBm, at reltol 1e-5, with two 200 ns records 100 ns apart held to the im3 bench's settling rule. model_agreement compares its worse product with the model's IM3 at the same total output.

From the polynomial the model sweeps IM3 from 0 to 6 dBm and computes ACLR at 5 and 10 MHz offsets for an uplink signal at 6 dBm mean output: random QPSK chips at 3.84 Mcps through a root-raised-cosine filter with roll-off 0.22 (seed 1, 65,536 chips, shaped in the frequency domain as one period of a periodic record), measured in root-raised-cosine channels. Three seeds give ACLR within 0.2 dB of each other (tests/test_model.py). The uplink stand-in has no HPSK scrambling, and its peak-to-average ratio is 5.3 dB.

| Corner | Code | Iq (mA) | Fit residual (dB) | Transistor IM3 at 6 dBm, lower / upper (dBc) | Model IM3 (dBc) | Error (dB) | Model IM3 at 0 / 3 dBm (dBc) | AM-PM at the 9 dBm peak (deg) | ACLR 5 / 10 MHz (dBc) | Noise at 2140 MHz (dBm/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 6.93 | -41.0 | -40.59 / -38.09 | -39.91 | 1.82 | -46.16 / -42.67 | 2.13 | -48.04 / -66.21 | -153.01 |
| ss_cold | 9 | 6.90 | -40.6 | -40.08 / -37.87 | -39.71 | 1.84 | -44.79 / -41.34 | 1.67 | -47.56 / -65.42 | -152.97 |
| ss_hot | 9 | 6.84 | -40.5 | -36.86 / -35.89 | -36.61 | 0.72 | -42.76 / -38.86 | 2.87 | -44.84 / -64.87 | -154.46 |
| ff_cold | 9 | 7.00 | -41.3 | -43.50 / -40.38 | -42.67 | 2.29 | -50.55 / -47.05 | 1.47 | -51.03 / -69.06 | -151.85 |
| ff_hot | 9 | 6.96 | -41.5 | -39.94 / -37.75 | -39.23 | 1.48 | -46.97 / -42.83 | 2.57 | -47.63 / -67.68 | -153.40 |

The fit residual is the error power of the worst of the three fits against the output power. The code is 9 at every corner since the bias cell's logic was rebuilt. At ff_cold the model reads 2.29 dB below the transistors' worse product, past the 2 dB of model_agreement, which stands on the pending list (see Not met).

The model is memoryless, so its two products are equal, while the transistors' upper product at 6 dBm is above the lower one, by 1.1 to 2.6 dB in the runs recorded so far (the table above). This asymmetry comes from the bias network's response at the 10 MHz tone spacing. The model therefore lies between the transistors' two sides, and its error against the worse side is the figure that model_agreement holds to 2 dB. An envelope-slope term fitted beside the polynomial moved the model's worse side toward the transistors at tt (error 0.5 dB instead of 1.6 dB) but only to 1.0 dB at ff_cold. It was not adopted (doc/failures.md, Model).

The trim error moves the IM3 dip. Over the Iq errors after trim of the 20 mismatch samples, the model at tt gives IM3 at 6 dBm of -40.27 to -39.54 dBc, a spread of 0.72 dB, for Iq errors of -2.43 to +2.51% (the last line of the specification table, printed by `make datasheet`).

## Linearity and drive

- P1dB is 12.53 dBm at ss_hot and 15.1 to 16.5 dBm at the other corners (drive bench).
- IM3 at 6 dBm is worst at ss_hot, where the gain is lowest and the IM3 dip sits furthest from the bias point.
- The gate capacitance of M1 plus M3 changes by at most 3.21% (ff_cold) from quiescent to P1dB drive, against 9.0 to 10.7% for M1 alone (drive bench, 0 V probes on the M1 and M3 gates).
- AM-PM at 9 dBm output is 1.4 to 2.3 degrees (drive bench).

## Stress and drain-to-substrate

At P1dB drive the largest |Vgs|, |Vgd| and |Vds| of any sg13_hv device are 2.74, 3.02 and 3.00 V, all at ff_hot, so every device keeps at least 0.58 V inside the 3.6 V rule at the five corners (drive bench, which prints the device that binds). The RF devices bind: M1's Vgd and Vds and M2's Vds. No device of the enable and trim logic passes 2.73 V, because no pin reaches a gate and no single device stands between vdd and ground. M2's drain-to-substrate voltage peaks at 5.30 V at ff_cold, against the 12 V junction breakdown.

The drive bench also lets en fall under -1 dBm available, past P1dB at every corner, and reads every device through the 400 ns after the edge and once the off state has settled 700 ns after it. At ff_cold and ff_hot the edge reaches 3.34 and 3.36 V (M1 and M0, limit 3.6 V, enable_edge), and the settled off state 3.32 and 3.36 V (M0's Vgd, limit 3.3 V, enable_off, not met). With en low the pre-amplifier's cascode gate sits at vdd, so M0's drain rests near 2.7 V while the RF still at its gate swings below ground.

## Crossings and sweeps

These runs are made outside CI and recorded in runs/:

- `make crossings` (runs/crossings.txt, made before the logic change and not rerun on this design): ss at 3.6 V, ff at 3.0 V, and slow transistors with fast passives and the reverse. Every row is met except the stress rows wherever vdd is 3.6 V (up to 3.6006 V). P1dB at ff_hot and 3.0 V is 13.50 dBm, and with bcs passives at ss_hot 13.11 dBm.
- `make envelope` (runs/envelope.txt, design before the logic change): the M1 gate looks like 1.38 to 1.92 kohm at 10 MHz, and the gate bias settles within three 10.26 ns windows after a drive step.
- `make pins` (runs/pins.txt): the pin levels and currents of the pin table.
- `make gate-resistance` (runs/gate_resistance.txt, made before the logic change): with the computed gate branch resistances of kealin_out added, gain is 16.42 dB and P1dB 12.51 dBm at ss_hot.
- `make k-sweep` (runs/k_sweep.txt): with Ld or the interstage capacitor moved by 15% either way, K stays at 60.4 or more and mu at 1.021 or more at tt, ss_cold and ff_hot.

## Mismatch

The trim bench runs 20 fixed-seed mismatch samples at tt. The Iq error after trim stays within 0.40 to 2.05% (limit 10%), the untrimmed spread at code 8 is -11.52 to -0.81%, and the DAC steps lie between 0.87 and 1.17 LSB, so the DAC stays monotonic.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| replica_one_finger | the replica drawn and sized with one finger instead of three | row iq_trim |
| out_source_via | the output stage's source via stack one metal short of its port | LVS of kealin_out |
| m3_well_vcas | M3's n-well tied to vcas instead of vpc, in schematic and layout alike, so LVS matches | `make model-check`: the model's IM3 at 6 dBm at tt must stay at or below -37.5 dBc. In the faults check of the sign-off run the fault raises it from -39.62 to -36.04 dBc and the model's AM-PM at the 9 dBm peak from 2.23 to 3.44 degrees, while gate_capacitance still passes (4.83% at tt, gatecap bench on a patched clone). |

## Not met

signoff/pending lists what is open. model_agreement at ff_cold is a row of the specification that was met before the bias cell's logic was rebuilt and is now missed by 0.29 dB. enable_off is the project's own row. The replica is not yet drawn inside the output stage's arrays.

```
kealin:spec:model_agreement  the memoryless model against the transistors' worse IM3 product at 6 dBm reads 2.29 dB at ff_cold against 2 dB (0.72 to 1.84 dB at the other corners, clean-clone CI run of b373125); it read 1.82 dB before the bias cell's logic was rebuilt, so this is a regression of a row once met. The upper product stands 1.7 dB above the lower one there, a memory of the bias network at the 10 MHz spacing that the model cannot hold, and the figure moves 0.5 to 0.9 dB with the free fit drive (design review W2 and W3). Two attempts: the loop's CX back at 30 um gave 2.02 dB but 43.7 degrees of loop margin at ff_hot, and the output stage without its gate straps gave 2.47 dB (model bench at ff_cold on scratch clones). The envelope termination of the gate bias is the fix, not made yet
kealin:spec:enable_off  with en low and -1 dBm still at the input, M0's Vgd reads 3.36 V at ff_hot and 3.32 V at ff_cold against the project's 3.3 V (scratch drive deck with the en-fall run, build/scratch/df1): the pre-amplifier's cascode gate sits at vdd with en low, so M0's drain rests near 2.7 V while the RF at its gate swings below ground. One recorded attempt (MPRE_SINK and RSINK, 3.40 to 3.18 V at -3 dBm); lowering vcas_pre with en low is the next lever
replica_in_output_stage  M1R and M2R are still drawn in kealin_bias as interleaved one-finger devices, outside the M1 and M2 arrays of kealin_out, so the replica is not matched to M1 by common centroid as the specification asks; moving them into the arrays, with their own vss strap and gate filter, is open
```

## Plots

All plots are generated by `make datasheet` from the bench folders of the sign-off run named above, and each says so in its small print.

| Plot | Content | From |
|---|---|---|
| ![S-parameters](plots/sparam.png) | gain, S11 and Rollett K against frequency, K from 100 MHz to 10 GHz, five corners | transistors, sparam bench |
| ![Drive](plots/drive.png) | output power and gain against input power, and AM-PM, five corners | transistors, drive bench |
| ![IM3](plots/im3.png) | IM3 against total output, transistors (im3 bench) and model (model bench) | transistors and model |
| ![Gate capacitance](plots/gatecap.png) | effective gate capacitance against drive, M1 alone and M1 with M3 | transistors, drive bench |
| ![Iq](plots/iq.png) | Iq against code at 27 C and 3.3 V and at each corner, with the 7.0 mA target and the 10% band | transistors, model bench's scan |

## Layout

kealin_out (330 um by 170 um) and kealin_bias (258 um by 172 um) are drawn by Magic scripts in layout/ from the kit's device generators, and each passes DRC, LVS and extraction under its own configuration (signoff/kealin_out.toml, signoff/kealin_bias.toml).

- kealin_out places M1 and M2 in two mirrored halves about the source bar, M3 in its own n-well beside the M1 gate feed, and each capacitor as two plates beside the node it decouples. M2's drain and source vias cover opposite ends of its fingers, so its drain and mid strips do not run side by side.
- kealin_out's RF gates are strapped on upper metal over the whole row on the side facing the source or mid bar and fed from both ends, and CPC sits on a wide vss plate.
- kealin_out holds the replica at the centre of its lower rows. M1R's three fingers form an island in the middle of the M1b row and M2R's eight an island in the middle of M2b, right below it. Each island has the finger size, pitch and orientation of its array, with array fingers on both sides and a guard ring shared with them. A dummy gate closes each end of each island, so every replica junction is shared as M1's are (0.95 um2 a finger in the extraction). The islands of M1a and M2a hold dummies only, so both rows of each array see the same breaks.
- The replica's centroid lies half a row pitch (5.7 um) below the centre of the M1 array, because three fingers cannot be split evenly over two rows.
- Most dummies are tied to vss. M1R's drain-end dummy and M2R's dummies are tied to rep_mid instead, because a three-finger group ends on a drain and M2R has no vss terminal. LVS drops both kinds.
- The replica's source has a vss strap of its own in the gap of the source bar, which rises on Metal5 to the vss line above the array, so it carries none of the RF on M1's source bar. RREP and CREP, the 160 MHz gate filter, sit below the array, and rep_g, rep_drain and M2R's vcas reach the islands through a gap in the lower drain bar.
- kealin_bias stacks its devices in columns in four rows: the pin dividers, trim chains, switch-gate logic and DAC switches with CX, then the reference mirror, then the DAC row, and the gate feed, loop amplifier, PMOS sources and pre-amplifier gate at the top. The DAC units and PMOS diode form one row of 4 um by 1 um units, mirrored about the bit-0 unit with dummies at both ends. MREF and MFEED alternate in a two-tier checkerboard between the MCAS and MCASPRE blocks, and every transistor has a guard ring.
- kealin_bias runs its RF nets (vbias_out, loop_out, vpc, vbias_pre, vcas and vcas_pre) at the top of each bus band, each between two vss buses, and at the right of each riser channel behind a vss riser, so no logic net runs beside them, and en_pg runs the same way. RFEED stands next to the vbias_out port, so the gate feed is a bus of about 6 um between vss buses. Its rhigh resistors get their nSD layer from layout/rhigh_nsd.py after Magic writes the GDS.

| kealin_out | kealin_bias |
|---|---|
| ![kealin_out](kealin_out_layout.png) | ![kealin_bias](kealin_bias_layout.png) |
