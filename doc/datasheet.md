# Kealin datasheet

Kealin is a 1.95 GHz class-AB driver amplifier for the WCDMA uplink band (1920 to 1980 MHz) on IHP SG13G2, built from sg13_hv devices on one 3.0 to 3.6 V rail. A cascoded class-A pre-amplifier gives the 50 ohm input match and most of the gain. A cap_cmim interstage couples it to a cascoded class-AB output stage, whose gate carries a PMOS compensation device (M3) with the opposite C-V slope, so the gate capacitance stays nearly flat with drive. A replica bias, set by a 4-bit binary-weighted PMOS current DAC from a 100 uA reference, holds the output-stage quiescent current Iq at 7 mA after trim, which places the class-AB IM3 dip.

Every figure below names the run that made it and says where it comes from:

- **transistors** means the whole circuit in ngspice with kealin_out and kealin_bias simulated from their extracted layouts (Magic's capacitance extraction, fingers merged by `make extract`) and kealin_pre and kealin_interstage from their schematics, which are not drawn. signoff labels such rows "on the schematic", because two leaves are schematic.
- **model** means the Python behavioural model (kealin/model.py), fitted by the model bench from transistor runs at the same corner in the same sign-off run.

The sign-off run behind the tables and plots is the full `signoff run signoff/kealin.toml` of 2026-12-23 on the design of commit 06e8c3c (8 cores, folder build/signoff/kealin).

## Block diagram

```
            Lg          kealin_pre              kealin_interstage     kealin_out                     output match
rfin --(L)--[Cin]--> M0 (CS, class A) + M0C --Ld--> Cc (cap_cmim) --+--> gate  M1 CS --+-- M2 cascode --+--(Lload to vdd_out)
                     |  Ls                                          |    comp  M3 PMOS |                +--[Cs]--+--> rfout
                    vss                                 vbias_out --+          Ls_out                           [Csh]
kealin_bias: iref -> NMOS diode -> PMOS DAC (trim[3:0], en) -> replica M1R/M2R -> vbias_out, vbias_pre, vcas, vcas_pre, vpc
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

`make trim-population` trims 10,000 parts drawn from the nominal law with the spread of the 20-sample mismatch run (untrimmed -12.78 to +8.33% at code 8, DAC steps 0.87 to 1.17 LSB). From one reading at code 8 every part lands within 5% (worst 4.13%), against 58% within 5% untrimmed. The simulation benches search the code in the same conditions and hold it at the corner. After trim at 27 C and 3.3 V, Iq over the corners lies within 1.69 to 2.48% of the target (iq_trim), and within 0.02 to 2.51% over the 20 mismatch samples.

## Specification table

The rows are the specification's, with their limits, at the five corners. Values come from the sign-off run named above (build/signoff/kealin/spec/values.csv); the table is written by `make datasheet`.

<!-- rows: generated by make datasheet (doc/rows.py), do not edit -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Worst margin | From |
|---|---|---|---|---|---|---|---|---|
| function_tt | at least 15 dB | 19.82 | tt only | tt only | tt only | tt only | +4.82 | transistors |
| function | at least 15 dB | 19.82 | 21.06 | 17.45 | 22.08 | 18.42 | +2.45 | transistors |
| gain | at least 15 dB | 19.47 | 20.69 | 17.07 | 21.72 | 18.07 | +2.07 | transistors |
| input_return_loss | at most -10 dB | -22.87 | -30.26 | -25.12 | -18.21 | -18.43 | +8.21 | transistors |
| stability | at least 1 | 84.31 | 75.54 | 77.42 | 103.61 | 106.86 | +74.54 | transistors |
| bias_loop_stability | at least 45 deg | 50.91 | 55.27 | 52.23 | 50.35 | 46.33 | +1.33 | transistors |
| p1db | at least 12 dBm | 15.35 | 15.15 | 12.58 | 16.54 | 15.22 | +0.58 | transistors |
| gate_capacitance | at most 25 % | 1.75 | 3.08 | 0.70 | 3.29 | 0.87 | +21.71 | transistors |
| gate_capacitance_uncompensated (stretch) | reported % | 9.92 | 10.72 | 9.12 | 10.56 | 9.10 |  | transistors |
| stress_vgs | at most 3.6 V | 3.3006 | 3.0005 | 3.0004 | 3.6009 | 3.6007 | -0.0009 | transistors |
| stress_vgd | at most 3.6 V | 3.3002 | 3.0001 | 3.0001 | 3.6002 | 3.6002 | -0.0002 | transistors |
| stress_vds | at most 3.6 V | 3.3001 | 3.0001 | 3.0001 | 3.6001 | 3.6002 | -0.0002 | transistors |
| drain_substrate (stretch) | reported V | 4.7908 | 4.5154 | 4.1351 | 5.3782 | 5.0263 |  | transistors |
| dc_power | at most 180 mW | 113.47 | tt only | tt only | tt only | tt only | +66.53 | transistors |
| drain_efficiency (stretch) | at least 10 % | 20.78 | 22.95 | 21.67 | 18.64 | 18.65 |  | transistors |
| im3_0dbm | at most -33 dBc | -43.75 | -43.75 | -40.77 | -47.48 | -44.04 | +7.77 | transistors |
| im3_3dbm | at most -33 dBc | -39.87 | -39.13 | -37.03 | -42.75 | -40.15 | +4.03 | transistors |
| im3_6dbm | at most -33 dBc | -38.00 | -37.80 | -35.50 | -40.02 | -37.74 | +2.50 | transistors |
| iq_trim | at most 10 % | 2.08 | 2.48 | 2.24 | 1.92 | 1.69 | +7.52 | transistors |
| iq_untrimmed_corners (stretch) | reported % | -2.08 | -2.48 | -2.24 | -1.92 | -1.69 |  | transistors |
| model_agreement | at most 2 dB | 1.62 | 1.75 | 0.96 | 1.82 | 1.23 | +0.18 | model |
| model_aclr_5mhz (stretch) | reported dBc | -47.82 | -47.51 | -44.76 | -50.25 | -47.38 |  | model |
| model_aclr_10mhz (stretch) | reported dBc | -66.40 | -65.70 | -65.02 | -69.04 | -67.82 |  | model |
| output_noise (stretch) | at most -150 dBm/Hz | -152.49 | -152.44 | -153.86 | -151.41 | -152.90 |  | transistors |

| Row | Limit | Mismatch run | Worst margin | From |
|---|---|---|---|---|
| iq_trim_mismatch | at most 10 % | 20 samples at tt: 0.02 to 2.51 | +7.49 | transistors |
| iq_untrimmed | reported % | 20 samples at tt: -12.78 to 8.33 |  | transistors |

Model IM3 at 6 dBm at tt over the 20 mismatch samples' Iq errors after trim (-2.43 to +2.51%): -40.27 to -39.54 dBc, a spread of 0.72 dB.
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
| tt | 8 | 6.85 | -40.9 | -39.99 / -38.00 | -39.61 | 1.62 | -46.26 / -42.64 | 2.23 | -47.82 / -66.40 | -152.49 |
| ss_cold | 8 | 6.83 | -40.5 | -39.77 / -37.79 | -39.54 | 1.76 | -45.08 / -41.55 | 1.80 | -47.51 / -65.70 | -152.44 |
| ss_hot | 8 | 6.84 | -40.4 | -36.66 / -35.53 | -36.49 | 0.96 | -42.86 / -38.89 | 2.89 | -44.76 / -65.02 | -153.86 |
| ff_cold | 8 | 6.87 | -41.3 | -42.53 / -39.97 | -41.79 | 1.82 | -50.43 / -46.53 | 1.68 | -50.25 / -69.04 | -151.41 |
| ff_hot | 8 | 6.88 | -41.4 | -39.24 / -37.75 | -38.97 | 1.23 | -46.86 / -42.60 | 2.67 | -47.38 / -67.82 | -152.90 |

The fit residual is the error power of the worst of the three fits against the output power. Every transistor run landed at 6.00 dBm total output, and the record halves of every fit agreed within 0.001 dB. The model bench took 261 s a corner on one core on average (full sign-off run, 8 benches at a time), against its budget of 8 minutes.

The model is memoryless, so its two products are equal, while the transistors' upper product at 6 dBm is 1.5 to 2.6 dB above the lower one. This asymmetry comes from the bias network's response at the 10 MHz tone spacing. The model therefore lies between the transistors' two sides, and its error against the worse side is the figure that model_agreement holds to 2 dB. An envelope-slope term fitted beside the polynomial moved the model's worse side toward the transistors at tt (error 0.5 dB instead of 1.6 dB) but only to 1.0 dB at ff_cold. It was not adopted (doc/failures.md, Model).

The trim error moves the IM3 dip. Over the Iq errors after trim of the 20 mismatch samples, the model at tt gives IM3 at 6 dBm of -40.27 to -39.54 dBc, a spread of 0.72 dB, for Iq errors of -2.43 to +2.51% (the last line of the specification table, printed by `make datasheet`).

## Linearity and drive

- P1dB is 12.58 dBm at ss_hot and 15.2 to 16.5 dBm at the other corners (drive bench).
- IM3 at 6 dBm is worst at ss_hot, where the gain is lowest and the IM3 dip sits furthest from the bias point.
- The gate capacitance of M1 plus M3 changes by at most 3.29% (ff_cold) from quiescent to P1dB drive, against 9.1 to 10.7% for M1 alone (gatecap bench).
- AM-PM at 9 dBm output is 1.4 to 2.3 degrees (drive bench).

## Stress and drain-to-substrate

At P1dB drive the largest |Vgs|, |Vgd| and |Vds| of any sg13_hv device are set by the enable and trim logic, which holds the full supply. At the ff corners, at 3.6 V, the RF that the extracted wiring couples into the logic lifts them 0.2 to 0.9 mV above 3.6 V, so the three stress rows are missed (see Not met). Among the RF devices, the largest stress at P1dB is M2's drain-to-substrate voltage, 5.38 V at ff_cold.

## Crossings and sweeps

These runs are made outside CI and recorded in runs/:

- `make crossings` (runs/crossings.txt): ss at 3.6 V, ff at 3.0 V, and slow transistors with fast passives and the reverse. Every row is met except the stress rows wherever vdd is 3.6 V (up to 3.6006 V). P1dB at ff_hot and 3.0 V is 13.50 dBm, and with bcs passives at ss_hot 13.11 dBm.
- `make envelope` (runs/envelope.txt): the M1 gate looks like 1.38 to 1.92 kohm at 10 MHz, and the gate bias settles in 30.8 ns after a drive step.
- `make k-sweep` (runs/k_sweep.txt): with Ld or the interstage capacitor moved by 15% either way, K stays at 60.4 or more and mu at 1.021 or more at tt, ss_cold and ff_hot.

## Mismatch

The trim bench runs 20 fixed-seed mismatch samples at tt. The Iq error after trim stays within 0.02 to 2.51% (limit 10%), the untrimmed spread at code 8 is -12.78 to +8.33%, and the DAC steps lie between 0.87 and 1.17 LSB, so the DAC stays monotonic.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| replica_one_finger | the replica drawn and sized with one finger instead of three | row iq_trim |
| out_source_via | the output stage's source via stack one metal short of its port | LVS of kealin_out |
| m3_well_vcas | M3's n-well tied to vcas instead of vpc, in schematic and layout alike, so LVS matches | `make model-check`: the model's IM3 at 6 dBm at tt must stay at or below -37.5 dBc. In the faults check of the sign-off run the fault raises it from -39.62 to -36.04 dBc and the model's AM-PM at the 9 dBm peak from 2.23 to 3.44 degrees, while gate_capacitance still passes (4.83% at tt, gatecap bench on a patched clone). |

## Not met

signoff/pending lists three rows, each missed after three recorded attempts (doc/failures.md, Five corners). Every other binding row is met at every corner.

```
kealin:spec:stress_vgs  the largest |Vgs| of any sg13_hv device at P1dB drive is 3.6009 V at ff_cold (MCAS_EN, gate on en_p_f) against 3.6 V (extracted core, full signoff run). The enable and trim inverters and the switches that are on hold the full 3.6 V supply at the ff corners and at every crossing with vdd at 3.6 V (up to 3.6006 V, make crossings, runs/crossings.txt), so the RF that the extracted wiring couples into the logic nodes lifts the row just above it. Three recorded attempts in doc/failures.md (RC filters at the switch gates, the bias cell's RF buses at the top of each band over a vss shield, vpc among the shielded buses) took the worst figure from 3.6029 to 3.6009 V. The trim3 pin itself ripples by 0.1 mV; meeting the row would take the logic on a rail below vdd, a change to the pin definition that is not made
kealin:spec:stress_vgd  the largest |Vgd| of any sg13_hv device at P1dB drive is 3.6002 V at ff_cold and ff_hot (MN_EN2) against 3.6 V (extracted core, full signoff run). The enable and trim inverters and the switches that are on hold the full 3.6 V supply at the ff corners and at every crossing with vdd at 3.6 V (up to 3.6006 V, make crossings, runs/crossings.txt), so the RF that the extracted wiring couples into the logic nodes lifts the row just above it. Three recorded attempts in doc/failures.md (RC filters at the switch gates, the bias cell's RF buses at the top of each band over a vss shield, vpc among the shielded buses) took the worst figure from 3.6029 to 3.6009 V. The trim3 pin itself ripples by 0.1 mV; meeting the row would take the logic on a rail below vdd, a change to the pin definition that is not made
kealin:spec:stress_vds  the largest |Vds| of any sg13_hv device at P1dB drive is 3.6002 V at ff_hot (MP_EN1) against 3.6 V (extracted core, full signoff run). The enable and trim inverters and the switches that are on hold the full 3.6 V supply at the ff corners and at every crossing with vdd at 3.6 V (up to 3.6006 V, make crossings, runs/crossings.txt), so the RF that the extracted wiring couples into the logic nodes lifts the row just above it. Three recorded attempts in doc/failures.md (RC filters at the switch gates, the bias cell's RF buses at the top of each band over a vss shield, vpc among the shielded buses) took the worst figure from 3.6029 to 3.6009 V. The trim3 pin itself ripples by 0.1 mV; meeting the row would take the logic on a rail below vdd, a change to the pin definition that is not made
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

kealin_out (314 um by 140 um) and kealin_bias (500 um by 164 um) are drawn by Magic scripts in layout/ from the kit's device generators, and each passes DRC, LVS and extraction under its own configuration (signoff/kealin_out.toml, signoff/kealin_bias.toml).

- kealin_out places M1 and M2 in two mirrored halves about the source bar, M3 in its own n-well beside the M1 gate feed, and each capacitor as two plates beside the node it decouples. M2's drain and source vias cover opposite ends of its fingers, so its drain and mid strips do not run side by side.
- kealin_bias places its DAC units and PMOS diode in one row of 4 um by 1 um units, mirrored about the bit-0 unit with dummies at both ends. The replica pair and the reference mirror are interdigitated, and every device has a guard ring. The RF nets run at the top of each bus band over the vss bus, away from the logic.

| kealin_out | kealin_bias |
|---|---|
| ![kealin_out](kealin_out_layout.png) | ![kealin_bias](kealin_bias_layout.png) |
