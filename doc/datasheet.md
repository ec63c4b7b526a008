# Kealin datasheet

Kealin is a 1.95 GHz class-AB driver amplifier for the WCDMA uplink band (1920 to 1980 MHz) on IHP SG13G2, built from sg13_hv devices on one 3.0 to 3.6 V rail. A cascoded class-A pre-amplifier gives the 50 ohm input match and most of the gain. A cap_cmim interstage couples it to a cascoded class-AB output stage, whose gate carries a PMOS compensation device (M3) with the opposite C-V slope, so the gate capacitance stays nearly flat with drive. A replica bias, set by a 4-bit binary-weighted PMOS current DAC from a 100 uA reference, holds the output-stage quiescent current Iq at 7 mA after trim, which places the class-AB IM3 dip.

Every figure below names the run that made it and says where it comes from:

- **transistors** means the whole circuit in ngspice with kealin_out and kealin_bias simulated from their extracted layouts (Magic's capacitance extraction, fingers merged by `make extract`) and kealin_pre and kealin_interstage from their schematics, which are not drawn. signoff labels such rows "on the schematic", because two leaves are schematic.
- **model** means the Python behavioural model (kealin/model.py), fitted by the model bench from transistor runs at the same corner in the same sign-off run.

The sign-off run behind the tables and plots is the `signoff run signoff/kealin.toml` inside a clean-clone run of .ci/run on the design of commit ad66ffb (8 cores, empty HOME, folder build/signoff/kealin of that clone). That run's specification check failed only model_agreement at ff_cold, by 0.001 dB.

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
| en | in | enable, high for on, through a 40 over 120 kohm rhigh divider | vss for off, vdd for on; 12 to 31 uA into the pin at vdd, none with en low |
| trim3 to trim0 | in | quiescent-current trim code, trim3 the MSB, each through 40 kohm into an NMOS pass device's drain | vss or vdd; below 1 nA |

Every figure holds with en and the trim pins at vss or vdd. Iq depends on the level of en below vdd. With en at 1.5 V, Iq after trim misses its 10% at ss_hot, and with en at 0.8 V the part is still partly on at ff_hot. The pin currents come from `make pins` (runs/pins.txt, transistors with kealin_out and kealin_bias extracted, five corners). The levels that run prints are crossed on a 3 us ramp that the bias loop lags, so they are not thresholds. No sg13_hv device has its gate on a pin.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | vdd and vdd_out on one rail, 3.0 to 3.6 V. Both pins must be fed from the same supply, because vcas follows vdd while M2's drain sits on vdd_out (design review C4). |
| Temperature | -40 to 85 C |
| Reference | 100 uA sourced into iref, with a source impedance of 1 Mohm and 2 pF in every bench |
| Logic pins | en and the trim pins swing from vss to vdd, driven through 1 kohm with 1 ns edges in every bench; the code is static in use. With en low the part draws at most 8.75 uA (ff_cold) from the supplies and the pins together, the reference aside (off_current, function bench). |
| Load and source | 50 ohm |

The five sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 85 C), with wcs passives at ss and bcs passives at ff.

## Trim

Iq is read at vdd_out, which feeds the output stage alone, so the pre-amplifier's current does not enter the trim (design review S2). Production trims at 27 C and 3.3 V:

1. With en at vdd, apply the code 8 (trim3 at vdd, trim2 to trim0 at vss) and read the current into vdd_out, or read it at two or more codes.
2. Run `python3 -m kealin.trim --measure 8=6.91` (or give a file with the columns `code` and `vdd_out_ma`). With one reading the tool scales the nominal law Iq = 3.662 + 0.3962 * code mA by the part's gain. With two or more it fits the part's own line.
3. Burn the printed code. The tool prints the expected Iq and its error against 7.0 mA, and says so plainly when the target lies beyond the DAC's reach, in which case it picks the nearer end.

`make trim-population` trims 10,000 parts drawn from the nominal law with the spread of the 20-sample mismatch run (untrimmed -12.78 to +8.33% at code 8, DAC steps 0.87 to 1.17 LSB). From one reading at code 8 every part lands within 5% (worst 4.13%), against 58% within 5% untrimmed. The simulation benches search the code in the same conditions and hold it at the corner. After trim at 27 C and 3.3 V, Iq over the corners lies within 0.95 to 2.82% of the target (iq_trim), and within 0.27 to 2.74% over the 20 mismatch samples (the sign-off run named above; the population figures above come from the earlier design's mismatch run).

## Specification table

The rows are the specification's, with their limits, at the five corners. Values come from the sign-off run named above (build/signoff/kealin/spec/values.csv); the table is written by `make datasheet`.

<!-- rows: generated by make datasheet (doc/rows.py), do not edit -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst margin | From |
|---|---|---|---|---|---|---|---|---|
| function_tt | at least 15 dB | 19.25 | tt only | tt only | tt only | tt only | +4.25 | transistors |
| function | at least 15 dB | 19.25 | 20.50 | 16.78 | 21.59 | 17.85 | +1.78 | transistors |
| gain | at least 15 dB | 18.94 | 20.17 | 16.43 | 21.29 | 17.56 | +1.43 | transistors |
| input_return_loss | at most -10 dB | -22.58 | -30.78 | -24.57 | -18.12 | -18.26 | +8.12 | transistors |
| stability | at least 1 | 70.95 | 63.50 | 70.72 | 76.08 | 87.58 | +62.50 | transistors |
| bias_loop_stability | at least 45 deg | 73.39 | 80.46 | 74.99 | 71.65 | 66.65 | +21.65 | transistors |
| p1db | at least 12 dBm | 15.38 | 15.09 | 12.57 | 16.53 | 15.24 | +0.57 | transistors |
| gate_capacitance | at most 25 % | 1.61 | 2.91 | 0.78 | 3.16 | 0.73 | +21.84 | transistors |
| gate_capacitance_uncompensated (stretch) | reported % | 9.77 | 10.59 | 8.90 | 10.34 | 8.90 |  | transistors |
| stress_vgs | at most 3.6 V | 2.4626 | 2.2432 | 2.2403 | 2.7282 | 2.7392 | +0.8608 | transistors |
| stress_vgd | at most 3.6 V | 2.5095 | 2.2454 | 2.2418 | 2.7868 | 3.0242 | +0.5758 | transistors |
| stress_vds | at most 3.6 V | 2.8624 | 2.6858 | 2.6847 | 2.8922 | 2.9929 | +0.6071 | transistors |
| drain_substrate (stretch) | reported V | 4.8282 | 4.4472 | 4.0907 | 5.3071 | 5.1133 |  | transistors |
| dc_power | at most 180 mW | 109.58 | tt only | tt only | tt only | tt only | +70.42 | transistors |
| drain_efficiency (stretch) | at least 10 % | 20.58 | 22.91 | 21.56 | 18.65 | 18.31 |  | transistors |
| im3_0dbm | at most -33 dBc | -43.77 | -43.64 | -40.89 | -47.38 | -44.11 | +7.89 | transistors |
| im3_3dbm | at most -33 dBc | -39.96 | -39.14 | -37.33 | -42.71 | -40.27 | +4.33 | transistors |
| im3_6dbm | at most -33 dBc | -38.18 | -37.94 | -35.84 | -40.33 | -37.84 | +2.84 | transistors |
| iq_trim | at most 10 % | 1.70 | 2.02 | 2.82 | 0.95 | 1.24 | +7.18 | transistors |
| iq_untrimmed_corners (stretch) | reported % | -7.03 | -7.33 | -8.10 | -6.31 | -6.60 |  | transistors |
| model_agreement | at most 2 dB | 1.46 | 1.49 | 0.52 | 2.00 | 1.16 | -0.00 | model |
| model_aclr_5mhz (stretch) | reported dBc | -47.76 | -47.29 | -44.65 | -50.65 | -47.38 |  | model |
| model_aclr_10mhz (stretch) | reported dBc | -65.97 | -65.21 | -64.75 | -68.67 | -67.39 |  | model |
| output_noise (stretch) | at most -150 dBm/Hz | -152.99 | -152.94 | -154.44 | -151.83 | -153.38 |  | transistors |

| Row | Limit | Mismatch run | Worst margin | From |
|---|---|---|---|---|
| iq_trim_mismatch | at most 10 % | 20 samples at tt: 0.27 to 2.74 | +7.26 | transistors |
| iq_untrimmed | reported % | 20 samples at tt: -16.02 to 1.44 |  | transistors |

Model IM3 at 6 dBm at tt over the 20 mismatch samples' Iq errors after trim (-2.74 to +2.08%): -40.07 to -39.31 dBc, a spread of 0.76 dB.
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
| tt | 9 | 6.93 | -41.0 | -40.01 / -38.18 | -39.63 | 1.46 | -45.88 / -42.37 | 2.20 | -47.76 / -65.97 | -152.99 |
| ss_cold | 9 | 6.90 | -40.6 | -39.73 / -37.94 | -39.43 | 1.49 | -44.58 / -41.10 | 1.73 | -47.29 / -65.21 | -152.95 |
| ss_hot | 9 | 6.84 | -40.4 | -36.48 / -35.90 | -36.42 | 0.52 | -42.60 / -38.68 | 2.95 | -44.65 / -64.75 | -154.44 |
| ff_cold | 9 | 7.00 | -41.3 | -43.10 / -40.31 | -42.31 | 2.00 | -50.09 / -46.60 | 1.54 | -50.65 / -68.67 | -151.83 |
| ff_hot | 9 | 6.96 | -41.4 | -39.24 / -37.84 | -39.00 | 1.16 | -46.66 / -42.55 | 2.64 | -47.38 / -67.39 | -153.38 |

The fit residual is the error power of the worst of the three fits against the output power. The code is 9 at every corner. At ff_cold the model reads 2.001 dB below the transistors' worse product, 0.001 dB past the 2 dB of model_agreement, which stands on the pending list. That is the corner where the products stand furthest apart.

The model is memoryless, so its two products are equal, while the transistors' upper product at 6 dBm is above the lower one, by 0.6 to 2.8 dB in this run (the table above). This asymmetry comes from the bias network's response at the 10 MHz tone spacing. The model therefore lies between the transistors' two sides, and its error against the worse side is the figure that model_agreement holds to 2 dB. An envelope-slope term fitted beside the polynomial moved the model's worse side toward the transistors at tt (error 0.5 dB instead of 1.6 dB) but only to 1.0 dB at ff_cold. It was not adopted (doc/failures.md, Model).

The trim error moves the IM3 dip. Over the Iq errors after trim of the 20 mismatch samples, the model at tt gives IM3 at 6 dBm of -40.07 to -39.31 dBc, a spread of 0.76 dB, for Iq errors of -2.74 to +2.08% (the last line of the specification table, printed by `make datasheet`).

## Linearity and drive

- P1dB is 12.57 dBm at ss_hot and 15.1 to 16.5 dBm at the other corners (drive bench).
- IM3 at 6 dBm is worst at ss_hot, where the gain is lowest and the IM3 dip sits furthest from the bias point.
- The gate capacitance of M1 plus M3 changes by at most 3.16% (ff_cold) from quiescent to P1dB drive, against 8.9 to 10.6% for M1 alone (drive bench, 0 V probes on the M1 and M3 gates).
- AM-PM at 9 dBm output is 1.2 to 2.5 degrees (drive bench).
- The replica's drain current (161.8 to 166.1 uA over the corners) moves by 0.016% or less from small signal to P1dB, because its gate sits behind its own filter and its source on its own vss strap (drive bench, replica_change_p1db_pct).

## Stress and drain-to-substrate

At P1dB drive the largest |Vgs|, |Vgd| and |Vds| of any sg13_hv device are 2.74, 3.02 and 2.99 V, all at ff_hot, so every device keeps at least 0.57 V inside the 3.6 V rule at the five corners (drive bench, which prints the device that binds). The RF devices bind: M1's Vgd and Vds, then M0C's Vds. No device of the enable and trim logic passes 2.74 V, because no pin reaches a gate and no single device stands between vdd and ground. The drain-to-substrate voltage peaks at 5.31 V on M2 at ff_cold, against the 12 V junction breakdown.

The drive bench also lets en fall under -1 dBm available, past P1dB at every corner, and reads every device through the 400 ns after the edge and once the off state has settled 700 ns after it. At ff_cold and ff_hot the edge reaches 3.36 and 3.24 V (limit 3.6 V, enable_edge) and the settled off state 2.88 and 3.01 V (limit 3.3 V, enable_off), both set by M1's Vgd, with the off records 5.0 and 10.9 mV apart. With en low a PMOS on pgate opens RCASPRE and a PMOS follower on iref holds the pre-amplifier's cascode gate near 2.7 V, so M0's drain rests near 1.9 V while the RF still at its gate swings below ground.

## Crossings and sweeps

These runs are made outside CI and recorded in runs/:

- `make crossings` (runs/crossings.txt, design of 9ab3a9c, whose switch gate pull-down cascodes were 4 um long instead of the final 2 um): ss at 3.6 V, ff at 3.0 V, and slow transistors with fast passives and the reverse, with trim, sparam, loop, drive and im3 at each. Every row is met at every crossing. Where vdd is 3.6 V the stress rows read at most 2.74, 3.06 and 3.07 V (Vgs at ff_hot_wcs, M1's Vgd at ff_hot_wcs, M0C's Vds at ss_hot and 3.6 V), so every device keeps at least 0.52 V inside the rule, and the en-fall edge reaches 3.45 V at ff_cold_wcs. The loop margin is 70.2 degrees or more, P1dB is 13.16 dBm or more (ss_hot_bcs) and IM3 at 6 dBm -36.24 dBc or better (ss_hot_bcs).
- `make envelope` (runs/envelope.txt, design before the logic and replica changes, not rerun): the M1 gate looks like 1.38 to 1.92 kohm at 10 MHz, and the gate bias settles within three 10.26 ns windows after a drive step.
- `make pins` (runs/pins.txt): the pin currents of the pin table, and the en and trim3 levels crossed on 3 us ramps that the bias loop lags, so they are not thresholds.
- `make gate-resistance` (runs/gate_resistance.txt, design of 9ab3a9c): with the computed gate branch resistances of kealin_out added, gain is 16.36 dB and P1dB 12.45 dBm at ss_hot, 0.45 dB above the limit against the 0.5 dB of margin held for this run (pending).
- `make k-sweep` (runs/k_sweep.txt): with Ld or the interstage capacitor moved by 15% either way, K stays at 60.4 or more and mu at 1.021 or more at tt, ss_cold and ff_hot.

## Mismatch

The trim bench runs 20 fixed-seed mismatch samples at tt. The Iq error after trim stays within 0.27 to 2.74% (limit 10%), the untrimmed spread at code 8 is -16.02 to +1.44%, and the DAC steps lie between 0.90 and 1.11 LSB, so the DAC stays monotonic.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| replica_one_finger | the replica drawn and sized with one finger instead of three | row iq_trim |
| out_source_via | the output stage's source via stack one metal short of its port | LVS of kealin_out |
| m3_well_vcas | M3's n-well tied to vcas instead of vpc, in schematic and layout alike, so LVS matches | `make model-check`: the model's IM3 at 6 dBm at tt must stay at or below -37.5 dBc. In the faults check of the sign-off run the fault raises it from -39.64 to -36.49 dBc and the model's AM-PM at the 9 dBm peak from 2.19 to 3.24 degrees. An earlier run of the gatecap bench on a patched clone found gate_capacitance still met with the fault (4.83% at tt). |

## Not met

signoff/pending lists what is open, and every other row of the specification and of the project's own is met at the five corners in the run named above.

- model_agreement at ff_cold reads 2.001 dB against 2 dB. It read 1.986 dB with 4 um switch gate cascodes, and 2.29 dB before the replica moved into the output stage. The transistors' upper product stands 2.8 dB above the lower one there, which a memoryless model cannot hold.
- With kealin_out's gate branch resistances added, P1dB at ss_hot keeps 0.45 dB of margin against the 0.5 dB the project holds for that run (runs/gate_resistance.txt).

The carry from code 7 to 8 still overshoots the step by 139 to 340% (loop bench, code_step_overshoot_pct), which no row holds.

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

kealin_out (330 um by 170 um) and kealin_bias (299 um by 176 um) are drawn by Magic scripts in layout/ from the kit's device generators, and each passes DRC, LVS and extraction under its own configuration (signoff/kealin_out.toml, signoff/kealin_bias.toml).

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
