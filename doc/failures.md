# Design failures

Each entry is a failure met while building Kealin, with its cause and fix. Figures name the run that gave them. "Scratch" runs used copies of the leaf netlists with an ideal bias stand-in (behavioural sources for the bias outputs, outside the project) and were kept out of the repository.

## Output stage and compensation

- **First cut missed P1dB and IM3 at tt.** With M1 at 320 um, M2 at 800 um and M3 at 160 um, `signoff sim ... gatecap` gave P1dB of 11.6 dBm and `im3` gave -30.9 dBc at 6 dBm (schematic, tt). The gain compressed from the lowest drive on, and the gate capacitance of M1 alone fell 13% from quiescent to P1dB. The first bias stand-in put the M3 well about 1 V above the gate bias, so M3 was inverted at rest and its capacitance fell with drive too. The AM-PM at 9 dBm was about 11 degrees, which alone gives close to -27 dBc. Fix: vpc is the replica gate voltage plus one PMOS Vgs, and the output stage was resized as the attempts below record.
- **P1dB at ss_cold against IM3 at ff_hot.** The compensation that flattens the gate capacitance for IM3 also pulls the gain down near P1dB, and the slow-cold corner, at 3.0 V and with the 12 ohm DC drop of Lload's Q = 10 model, has the least headroom. Each attempt below names its run. The scratch runs used copies of the committed netlists with the real bias cell, changed only as stated.

| Attempt | Change | p1db at ss_cold | im3_6dbm | Other | Run |
|---|---|---|---|---|---|
| 1 | M1 320 um, M2 800 um, M3 160 um | 11.6 dBm at tt | -30.9 dBc at tt | | signoff sim at tt |
| 2 | M1 480 um, M2 1280 um, M3 440 um, Ld 6.5 nH, Lload 10 nH | | -32.1 dBc at tt | P1dB 14.3 dBm at tt | signoff sim at tt |
| 3 | M3 520, 600 and 700 um | | -32.9, -33.5, -34.1 dBc at tt | | scratch, tt |
| 4 | M3 700 um | 11.82 dBm | worst -33.9 dBc (ff_hot) | every other row met | full signoff run |
| 5 | 1, 1.5 and 2 pF from drain to ground, Lload 4, 3.1 and 2.5 nH | 12.12, 12.06, 11.97 dBm | | gain down 1 dB, AM-PM up 0.8 degree | scratch |
| 6 | series 1 pF and 1.67 nH trap at 3.9 GHz on the drain, Lload 3.3 nH | 12.15 dBm | -32.2 dBc at ff_hot | | scratch |
| 7 | M1 640 um, M2 1600 um, M3 930 um | 12.88 dBm | -32.2 dBc at ff_hot | gain 15.4 dB at ff_hot | scratch |
| 8 | as 4, 1.5 uA sink on the follower gate (vpc 60 mV lower) | 8.1 dBm | -38.2 dBc at ff_hot | over-compensated, AM-PM -2.8 degrees at ss_cold | scratch |
| 9 | as 7, 1.0 uA sink, M3 800 um | 11.98 dBm | -33.6 dBc at ff_hot | | scratch |
| 9b | as 7, 1.5 uA sink | 9.9 dBm | -35.9 dBc at ff_hot | over-compensated | scratch |
| 9c | as 7, M3 1100 um, no sink | 12.71 dBm | -32.7 dBc at ff_hot | | scratch |
| 9d | as 4, M3 600 um, 0.75 uA sink | 11.32 dBm | -34.8 dBc at ff_hot | | scratch |
| 10 | as 7, 0.5 uA sink (vpc 20 mV lower) | 12.41 dBm | -33.2 dBc at ff_hot | adopted, every row met | full signoff run |

- **P1dB of 11.87 dBm at ff_hot with vdd at 3.0 V** (schematic, `make crossings`, runs/crossings.txt). The fast-hot crossing at the bottom of the supply range has the gain of ff_hot and the headroom of a 3.0 V supply. Met since the redesigned bias (12.69 dBm) and on the extracted core (13.50 dBm, make crossings).
- **Margins left thin.** Attempt 10 meets every row, but with 0.2 dB on im3_6dbm at ff_hot, 0.4 dB on p1db at ss_cold and 0.7 dB on gain at ff_hot. The recorded K sweep shows that Ld at 5.5 nH would add about 0.4 dB of gain at ff_hot. That has not been run through the large-signal benches.

## Five corners

The locked limits added ss_hot (ss, 3.0 V, 85 C, wcs passives) and ff_cold (ff, 3.6 V, -40 C, bcs passives). With the landed design ss_hot gave 14.43 dB gain and 7.85 dBm P1dB, and im3_6dbm missed at ss_hot and ff_cold once the records were settled. The attempts below were made on the new bias cell. Runs marked scratch used copies of the leaf netlists with the change stated, at reltol 1e-3, which reads IM3 at 6 dBm about 0.5 dB better than the sign-off setting (1e-4, checked on one variant at tt: -36.01 against -35.47 dBc). Runs marked signoff are `signoff sim` on the committed netlists.

- **The pre-amplifier tank sat below the band.** With Ld at 6.5 nH the gain peaked under 1.5 GHz and fell 1.3 dB per 100 MHz across the band (scratch .ac, tt). Ld of 3 to 4 nH centres it and adds about 1.5 dB at the upper band edge. A centred, high-resistance tank also doubles the AM-PM for the same change of gate capacitance, so Ld ended at 5 nH, below centre on purpose.
- **M0 ran out of Vds at ss_hot.** With vcas_pre at vdd - 0.75 V, M0's drain fell to 0.66 V at -8 dBm and the pre-amplifier compressed first. Fix: vcas_pre at vdd - 0.35 V and M0C twice as wide as M0.
- **P1dB at ss_hot against IM3 at 6 dBm.** Both move with Iq, the M3 bias and the tank resistance, in opposite directions.

| Attempt | Change | p1db at ss_hot | im3_6dbm, worst corner | gain at ss_hot | Run |
|---|---|---|---|---|---|
| 1 | new bias, landed RF stage (Iq 6 mA) | 8.39 dBm | | 13.88 dB | scratch |
| 2 | vcas at vdd - 0.6 V, vcas_pre at vdd - 0.45 V | 10.84 dBm | -31.7 dBc (ff_cold) | 14.26 dB | scratch |
| 3 | as 2, M0C 800 um, Iq 8 mA | 8.61 dBm | -36.0 dBc (tt and ff_cold) | 14.76 dB | scratch |
| 4 | M1 960 um, M2 2400 um, M3 1400 um, Iq 12 mA | 7.77 to 8.32 dBm | | 13.2 to 16.1 dB | scratch |
| 5 | as 3, Ld 4 nH, tank resistor 1.5 times | 8.95 dBm | | 17.19 dB | scratch |
| 6 | as 5, Lload 6 nH | 9.12 dBm | | 17.21 dB | scratch |
| 7 | as 6, M2 3200 um | 8.64 dBm | | | scratch |
| 8 | as 6, vcas at vdd - 0.5 V, vcas_pre at vdd - 0.35 V | 10.04 dBm | | | scratch |
| 9 | as 8, vpc 14 mV higher (weaker M3) | 10.54 dBm | -31.6 dBc (ss_cold) | | scratch |
| 10 | as 9, Iq 7 mA | 11.35 dBm | -31.6 dBc (ss_cold) | | scratch |
| 11 | as 10, tank resistor back to 1 times, vpc as 3 | 10.81 dBm | -32.7 dBc (ss_cold) | 15.87 dB | scratch |
| 12 | as 11, Ld 5 nH | 10.66 dBm | -34.0 dBc (ss_cold) | 15.48 dB | scratch |
| 13 | as 12, M0 at 22 mA | 11.47 dBm | -32.56 dBc (ss_cold) | 15.84 dB | signoff, all five corners |

- **A temperature slope for vpc did not help.** The compensation is weak at the cold corners (gate capacitance -5% toward P1dB) and strong at the hot ones (+3%). A follower at a ninth of the current density moved vpc the wrong way (20 mV lower at cold, 61 mV lower at hot). One at four times the density had the right slope, 19 mV across the range, but the sink that sets its level drifted by as much and cancelled it. Neither was adopted (scratch, operating points at the five corners).
- **The enable inverters met the stress rows with no margin.** Every inverter has the full supply across it, and RF on vcas reached en_p through the 90 um enable switch, so MN_EN2 and MP_EN2 read 3.6019 V at ff_hot (signoff drive). Fix: the switches take RC-filtered copies of en_p and en_n, and the enable switches of the vcas and vcas_pre legs sit at the foot of each leg, shielded by the cascode.
- **With the core extracted, the logic stress rows read above 3.6 V at ff_hot.** Every inverter and every switch that is on has the full supply across it, so any RF that reaches a logic node lifts the row above the supply.
  - Attempt 1 was the RC filters above (schematic, 3.6019 to 3.6000 V).
  - Attempt 2. The extracted bias cell read 3.6029 V (MP_EN2, MN_EN1 and MP_EN1, signoff run on the extracted core). The cause was 17.8 fF from the output gate's feed (vbias_out) to en_n_f along one bus band: en_n_f rippled by 29 mV and en_n, behind its 10 kohm filter resistor, by 2.9 mV. In each band, the bias layout now puts vbias_out and loop_out at the top with the vss bus under them. That took the coupling down to 0.04 fF, and the row to 3.6008 V (MCAS_EN, from 1 mV on en_p_f; signoff sim drive at ff_hot).
  - Attempt 3. vpc was added to the shielded nets. Vgd and Vds fell to 3.6002 V and Vgs stayed at 3.6008 V (signoff sim drive at ff_hot).
  - The full signoff run of the final design, under trapezoidal integration, reads 3.6009 V for Vgs (MCAS_EN at ff_cold) and 3.6002 V for Vgd and Vds.
  - Analysis. The pins are CMOS levels at vdd, so the first device behind each pin has the pin's level as its Vgs. In the extracted core the trim3 pin itself ripples by 0.1 mV. Meeting the rows at 3.6 V would take logic run from a rail below vdd, with level shifting at every switch whose source sits at vdd. That is a change to the architecture and the pin definition. The rows stand unmet on the pending list with their best figure.
  - Attempt 4, adopted. The inverters and filters were replaced by logic that keeps every device off the rail while the pins stay CMOS levels from vss to vdd. en enters through a 40 over 120 kohm rhigh divider (en_d, 0.75 of the pin), and each trim pin through 40 kohm and an NMOS pass device on iref, so a trim gate never sees more than iref less a threshold. The PMOS switch gates are pulled up by 150 kohm and pulled down through an NMOS cascode on iref to a shared foot switch on en_d. The off levels en_n and en_pg come from about 1.5 uA steered from the reference, and the PMOS sources that hold vdd with en low (MFIX, MVPC_SRC, MPRE_SRC, MAMP) are cascoded on ref_mid. On the extracted bias cell the largest stress at P1dB drive fell from 3.6009 to 2.93 V (M1's Vds at ff_cold, signoff sim drive), and no logic device passes 2.73 V.
- **rhigh read back as rppd.** Magic writes rhigh without its nSD layer, so LVS found 19 rppd and no rhigh (signoff run of kealin_bias.toml). Fix: layout/rhigh_nsd.py draws nSD over every rhigh body of the GDS after Magic writes it. Each rhigh end also gets its own metal2 pad, because the PCell's metal2 over the contact is below the M2.d area.
- **The en-low operating point stopped the function bench at tt.** Dynamic gmin stepping failed and the first time point of the trim search transient then failed with "timestep too small" (signoff sim function at tt, extracted bias). With en low the logic nodes hang on leakage. Fix: every configuration runs with rshunt=1e12, a 1 Tohm path from every node to ground.
- **A record vector replaced its own node.** The drive deck named the replica gate net replica and recorded it under the same name, so the late record indexed a 2000-point copy ("upper limit 14999 should be 1999"). Fix: the net is called loop in the deck.
- **En falling under 1 dBm drive.** With the top drive level still at the input, M1's Vgd reached 3.66 V through the edge and M0's 3.54 V in the off state at ff_cold (drive bench with the en-fall run, extracted bias). At 1 dBm available the stage is 5 dB past P1dB. The run then drove -2 dBm, but with the gate straps of the output stage the P1dB input at ff_hot rose to -1.72 dBm (clean-clone CI run of b373125). The run now drives -1 dBm, past P1dB at the five corners, and the post script fails when the drive is below P1dB.
- **M0's Vgd in the off state.** With en low the pre-amplifier cascode gate sits at vdd, so M0's drain rests near 2.86 V while the RF at its gate swings to -0.54 V at -3 dBm available (3.40 V at ff_cold, scratch run of the first logic cut). Fix: MPRE_SINK draws about 1 uA from the cascode mid node through RSINK (20 kohm, in kealin_pre) with en low, which lowers the node and gave 3.18 V (drive bench, ff_cold, -3 dBm).
- **en_pg rose above vdd when en fell.** The switch gate buses swing the full rail at the edge and lifted en_pg, which rests on a PMOS diode alone, to 4.07 V. MPGATE_OFF and MX_OFF then stayed off and the off state had not settled 500 ns after the edge (0.52 V change between the two off records at ff_cold). Fix: en_pg runs with the shielded nets, its trunk stands between ref_mid and en_d, MPGX mirrors MNDIODE one to one, and the two off switches are 4 um wide.
- **The off state took longer than the en-fall run.** en_n is charged by MNCS alone, about 1 uA into some 200 fF of gate load, and en_pg, pgate and x follow it, so 500 ns after the edge en_n read 0.84 V at tt and x was still rising (0.9 V change between the off records, drive bench at tt). The loop amplifier's load node and vpc decayed on leakage. Devices of 0.5 um width at the long gates cut the load but failed DRC (M2.d, M2.b and V2.c1 at their contacts). Fix: CKICK (75 fF) lifts en_n from the rising en_sw at the edge, MN_OFF and MVPC_OFF pull the loop amplifier's load and vpc to vss with en low, MX_OFF and MPGATE_OFF are 16 um wide, and the off pair ends 700 ns after the edge.
- **model_agreement missed at ff_cold after the logic change.** The clean-clone CI run of b373125 read 2.29 dB against 2 dB at ff_cold (1.82 dB before). The transistors' products improved by 0.4 dB, the model by 0.9 dB. Two scratch clones ran the model bench at ff_cold: CX back at 30 um gave 2.02 dB and 43.7 degrees of loop margin at ff_hot, and the output stage without its gate straps gave 2.47 dB. Neither is a fix. The row stands on the pending list until the gate bias is terminated at the envelope frequency (design review W2 and W3).
- **The settled off state missed 3.3 V at -1 dBm.** With en falling under -1 dBm available, M0's Vgd read 3.36 V at ff_hot and 3.32 V at ff_cold (scratch drive deck with three drive steps and the en-fall run, build/scratch/df1). RCASPRE held the pre-amplifier's cascode gate at vdd, so M0C lifted M0's drain to within a threshold of it, and no sink inside the off-current budget could pull the node down through RCASPRE's 1.2 kohm.
  - Attempt 2. MCASPRE_TOP, a 160 um PMOS on pgate, now opens RCASPRE's top when pgate rises with en low (30 mV of drop at 300 uA with en high, and RCASPRE shortened from 4.43 to 3.8 um to keep vcas_pre where it was). Three NMOS diodes fed about 1 uA from en_pg held vcas_pre at 2.2 to 2.5 V, and M0's Vgd fell to 2.2 V (scratch deck with en low and -1 dBm at the input, schematic, four corners). The drive bench then found the off state unsettled at ff_hot: vcas_pre still fell 64 mV between the off records, because the three diodes' subthreshold slope on 1 uA puts a time constant of about 650 ns on CCAS.
  - Fix. A PMOS follower, MCPH with its gate on iref, holds vcas_pre one PMOS Vgs above iref, near 2.7 V, through a cascode and a switch on en_n, and MCPH_SRC feeds it about 1 uA. Its single slope settles the node within the run. enable_off reads 3.01 V at ff_hot, now set by M1, with the off records 10.7 mV apart (drive bench, extracted core, scratch run of 2ce8758), and the off current rose by about 1 uA.
- **The off state at 3.0 V settles later than the run.** At ss_hot the loop amplifier's input x was still rising 700 ns after the edge (0.47 V between the off records), because MX_OFF has little gate drive there. x rising only lowers the stress, and the en-fall rows were held at the 3.6 V corners, which stopped `make gate-resistance` at ss_hot. With the replica in the output stage and vcas_pre held by its follower, the off records at ss_hot lie 14.9 mV apart against the 20 mV allowed (clean-clone CI run of 9ab3a9c), so both en-fall rows now hold at the five corners.
- **The replica loop's phase margin fell to 45.18 degrees at ff_hot** with the cascoded loop amplifier (signoff sim loop). Fix: CX, the dominant pole, from 30 to 40 um square.

## Bias

- **Slow bias feeds left the records unsettled.** The M1 gate was fed through 25 kohm into about 7 pF (170 ns), vcas through 7.7 kohm into 9.6 pF and vcas_pre through 17 kohm into 5.4 pF. At ss_hot the output tone still drifted 0.03 dB between 20 and 400 ns after a drive step. Fix: the replica loop drives loop_out directly, which feeds the gate through 1.5 kohm, and the cascode gates take 300 and 500 uA through about 1 kohm. The same step then settles to 0.001 dB by 60 ns (scratch, ss_hot and ff_cold).
- **The bias cell set the bench cost.** It held three quarters of the transistors, and 100 ns of drive took 34 s against 2.3 s with ideal bias sources (scratch, tt). Fix: each DAC bit is one merged-finger device, since the kit's mismatch model scales with total gate area, which halved the cell.

- **M0 replica sized for a 120 um M0.** The bias cell was drawn against an early 120 um M0 while the pre-amplifier uses 400 um, so the 1/120 replica at 132 uA would have set M0 near 50 mA. Fix: M0R is 3.33 um, 1/120 of the 400 um M0.
- **Source-follower replica left M2R in triode at ff_hot.** A follower from M2R's drain to M1R's gate put M2R's drain near 1.6 V, while M2R needs at least 2.0 V at ff_hot. Fix: a PMOS gain stage holds that node one PMOS Vgs below vdd and drives the gate node through a 1:4 NMOS mirror.
- **Idac 7% high with supply dependence.** A plain NMOS mirror leg saw 2.3 V on its drain against 0.93 V on the diode. Fix: stacked-diode cascode mirror, after which Idac spreads by 0.3% over the corners.
- **Loop overshoot of 11 to 20% on code steps** with 56 to 64 degrees of margin, from lag doublets at the gate node (filter and the vpc follower's gate capacitance). Fix: 20 kohm and 1.45 pF filter, 40 kohm to the follower gate, a doubled gate-node diode fed with 88 uA, and a 2 pF dominant pole.
- **The replica loop's margin fell to 41.8 degrees at ff_hot when the replica moved into the output stage** (signoff sim loop, extracted bias cell with kealin_out's schematic, 46.0 degrees at tt). With the loop broken at loop_in, the stage transfers at the 14 MHz unity-gain frequency lagged 35 degrees at loop_out, 9 degrees at the loop amplifier's load node n and 4 degrees in the replica's own gate filter, so loop_out holds the second pole. MGATE's 0.6 mS there faces the M1 gate's 7 pF behind RFEED, which at 14 MHz loads loop_out with about 0.35 mS and as much susceptance again. Doubling MGATE and MFIX gave 63 degrees (scratch, schematic) but costs about 150 uA, past the bias cell's supply row, and CX at 56 um gave 56 degrees with the unity-gain frequency down from 14 to 9.5 MHz, which would slow the gate bias at the envelope frequencies. Fix: RZ, 3 kohm of rppd in series with CX, puts a zero near 20 MHz. The margin is 62.8 degrees at ff_hot and 64.1 to 77.4 degrees at the other corners and at the eight crossings, with the unity-gain frequency at 10 to 21 MHz (signoff sim loop).
- **The carry from code 7 to 8 still overshoots by 230 to 560%** (loop bench on the extracted bias cell, 362% at ff_hot and 413% at tt after RZ, against 427% and 478% before). The off units' drains at vdd account for about a fifth of it (an ideal clamp on bit 3 alone gave 289% at ff_hot). The switch gates are pulled down fast and pulled up through 150 kohm, so bit 3 turns on about 10 ns before bits 0 to 2 turn off, and up to 7 units more than code 8 holds feed rep_drain meanwhile, which lifts it by 0.25 V. On the extracted cell the trim gates' coupling to other signal nets slows the rising gates further, chiefly about 35 fF between neighbouring trim gate buses, which swing in opposite directions on a carry, and 28 fF from trim0_g to rep_drain. Without those couplings (the capacitance to vss and vdd kept) the overshoot at ff_hot read 114%, and without the six couplings between trim gates alone 219% (scratch copies of the loop deck). Ideal steering devices on every bit (gate at 2.1 V, dumping into 1 V) took the overshoot at ff_hot from 362 to 188% on the extracted cell and from 31 to 14% on the schematic (scratch copies of the loop deck). Steering was not adopted: every unit's current then flows, which at code 8 adds the 7 off units, and the bias cell's DC bench with the same ideal devices read 1613 uA at ff_cold against 1549 uA without them and the row's 1570. A faster pull-up would cost static current against the same row, so the fix left open is in the layout, where the trim gate buses need spacing or shields.
- **The carry's make-before-break, second attempt.** The redrawn bias cell took the overshoot at ff_hot from 362 to 242% through its lower coupling between the trim gate buses, and left 272% at tt and 375% at ff_cold. The pull-downs of the switch gates, cascoded on iref by MPC0 to MPC3, still pulled a gate low far faster than its 150 kohm pull-up lifted the next. At 4 um instead of 0.45 um the overshoot read 141% at tt, 266% at ss_cold, 79% at ss_hot, 204% at ff_cold and 18% at ff_hot (clean-clone CI run of 9ab3a9c), but at ff_hot the weaker pull-down no longer took the bit-3 switch gate below half the supply, so `make pins` found no trim threshold there, and at ss_hot Iq reached 90% only at 1.54 V of en on the slow ramp against 1.16 V before. At 8 um the trim search at ff_cold settled on code 13 with the DAC's current short. Fix: 2 um, which keeps every gate's swing (pins bench at the five corners) and gives 240% at tt, 287% at ss_cold, 157% at ss_hot, 340% at ff_cold and 139% at ff_hot (loop bench on the extracted core, scratch clone). The carry still lets extra units through, most at the cold corners, where the rhigh pull-ups are slowest. A pull-up that tracks the pull-down would need static current that the bias cell's supply row does not leave.
- **vpc ramp disturbed Iq at start-up by 6%**, through the follower's gate capacitance and M3. Fix: the follower is driven from the gate node through 40 kohm at 44 uA, which leaves 2.4 to 4.2%.
- **vpc below the plan's 1.2 V floor at ff_hot.** The bias cell's own bench put vpc at 1.18 V at code 0 and 1.29 V at code 8. The 20 mV shift of attempt 10 lowers it further. The window comes from the plan, not the specification, and the gatecap row (8.2% at ff_hot) is met, so the window is left open.
- **Symbol pins declared in and out** while the schematic's ports are inout, so xschem stopped with error 10. Fix: every symbol pin is inout.

## Benches

- **Trim search transients of 83,000 points.** The RF source of the deck ran during the search, so every 1.5 us search transient took the RF time step. Fix: the harness parameter rf_on silences the RF sources during the search.
- **ngspice crashed on `meas sp ... when`** after an S-parameter sweep. The benches compute K and mu with vector expressions instead.
- **The noise figure was read from the wrong plot.** With a single frequency point .noise leaves only the spectrum plot, so the deck reads onoise_spectrum from the current plot.
- **Gear integration at reltol 1e-4 misread the two-tone products, and a 0 dBm record failed its settling check.** With the extracted core, the first 0 dBm run at tt moved 0.47 dB on its lower IM3 side between records 100 ns apart (signoff run, im3 at tt). A 700 ns copy of that run read the lower side at -45.74, -45.27, -45.82 and -46.32 dBc in four successive 200 ns records, with the tones steady to 0.005 dB, so the product wandered with the integration error and not with the circuit. The same 6 dBm run at tt under other settings (scratch copies of the bench's deck, lower and upper side in dBc, run time):

  | method, reltol | lower | upper | time |
  |---|---|---|---|
  | gear, 1e-4 | -38.92 | -37.04 | 86 s |
  | gear, 1e-5 | -39.46 | -37.43 | 157 s |
  | gear, 1e-6 | -40.63 | -38.35 | 278 s |
  | trap, 1e-4 | -40.68 | -38.42 | 59 s |
  | trap, 1e-5 | -40.39 | -38.16 | 122 s |
  | trap, 1e-6 | -40.81 | -38.50 | 203 s |

  Gear's numerical damping read IM3 1.4 dB high and the tones 0.11 dB low. Fix, first part: every configuration now runs with method=trap reltol=1e-4, which lands within 0.2 dB of the finest runs and is the fastest. Under it the 0 dBm run at tt holds its products to 0.01 dB over five records from 100 to 600 ns.
  - Second part. The next full run failed at ff_cold instead: the corrected 3 dBm run's lower product, 46.5 dB under the tones, moved 0.307 dB between records (signoff run). Five successive records of a 700 ns copy read -46.52, -46.49, -46.64, -46.64 and -46.75 dBc at reltol 1e-4, and -47.10 to -47.12 dBc at 1e-5 (scratch copies of the bench's deck, 180 s and 310 s). Fix: the im3 deck sets reltol 1e-5 for itself; the other benches, whose figures sit on the tones, keep 1e-4.
- **An ngspice note split a value line of the model bench.** With the m3_well_vcas fault on the output stage with its replica islands, ngspice's "Starting dynamic gmin stepping" on stderr landed inside the buffered stdout line of iq_corner_2_ma, and the bench stopped on a missing value (make model-check, twice, same place). Fix: the model bench writes stderr to a file of its own and looks for failures in both. The check then read the fault's model IM3 at -36.61 dBc against -37.5 dBc at tt, as intended.
- **The benches outgrew their 100-minute time budget.** The budget was set so that the model bench would fit in CI's 30-minute aim on 8 cores and in 120 minutes on a 2-core machine. On the extracted core the bench wall times added up to 116.4 minutes (clean-clone CI of ea5a812). Merging each transistor's fingers, combining the floating metal away and trapezoidal integration took that to 107.3 minutes (clean-clone CI of ae01c5f), and the model bench then added 21.8 minutes, 261 s a corner, for 134.1 minutes in the full sign-off run of 06e8c3c (drive 2052 s, gatecap 2070 s, im3 2145 s, model 1306 s, the rest 475 s). The two requirements behind the budget are what CI now holds the project to: the wall time of the clean-clone CI run on 8 cores, 34 min 32 s for commit 728cb20, and the wall time on 2 cores, 84 min 31 s for the same commit with the run pinned to two cores of the 8-core machine by taskset (README, Results); no run was made on a machine with only 2 cores. The budget's own pending row was closed on that basis. Sharing one drive sweep between drive and gatecap would save about 35 minutes, but the locked rows name their figures by bench, so both benches must run.

## Layout

- **The extracted output stage was not unconditionally stable.** With the extracted kealin_out in place of its schematic, the sparam bench gave Rollett K below zero at every corner, and |S22| reached 1.10 between 2.5 and 10 GHz at tt (scratch decks on build/extracted/kealin_out.spice, schematic netlists for the other cells).
  - Cause. Removing the extracted capacitors one at a time showed that only the 282 fF from drain to mid mattered: without it K was 168. The coupling bypasses the cascode, and with M2's gm it gives the drain a conductance of about -ω²·Cdm·Cmid·gm / (gm² + ω²·Cmid²), and the drain's net conductance fell below zero from 2.5 GHz, to -0.6 mS at 2.9 GHz and -5.5 mS at 10 GHz. Even 85 fF was enough for |S22| of 1.006. The schematic had hidden it: the kit's single 320-finger M2 carries loss at the drain that Magic's finger-by-finger devices do not, and the same M2 written as 320 one-finger devices was unstable with the same capacitors.
  - Attempt 1, layout. M2's drain and source vias now cover only the 40% of each finger on the side of its bar (viadrn and viasrc of +40 and -40), and the Metal2 strips stop there, so drain and mid strips no longer run side by side on Metal2. Drain to mid fell from 282 to 124 fF (signoff extract). The Metal1 of the fingers stays, and K stayed below zero at that value (scratch scaling of the capacitor).
  - Attempt 2, circuit. RG2, a 30 ohm rsil (w 2 um, l 7 um), now stands between CCAS and the M2 gates. It damps the loop through Cgs2. With the extracted kealin_out, K was at least 64.6 and mu at least 1.021 at the five corners, for 0.16 dB less gain (scratch decks; 20 and 50 ohm were also tried, and 50 ohm cost 0.45 dB). The sign-off figures with the whole core extracted are in the README.
- **A rebuilt bias layout came out shorted.** The layout script loads CELL.mag from its folder and draws over it, and Magic reuses a device cell that an earlier run left there. After the bus order changed, LVS found most ports shorted to the substrate, although the same script passed in an empty folder. Fix: make layout builds each cell in its own folder and empties that folder first.
- **The bias cell ran its RF nets beside logic.** In the extraction of the first bias layout, vbias_out had 19.4 fF to loop_out across RFEED, loop_out 27.4 fF to en_pg and 6.4 fF to en_n, and vbias_pre 24.8 fF to en_pg (signoff extract). The cell took 102,455 um2 with devices on 12% of it.
  - Cause. A band drew its vss bus only where its row had a vss terminal, so the DAC row's band had none, and above the vss bus the RF nets ran side by side with en_pg. The risers of a device stood in a channel of their own with no shield, the ports' buses ran in from the left edge, and RFEED sat at the far end of its row, so vbias_out ran 226 um beside loop_out.
  - Fix. The layout was redrawn in four rows filled column by column, with one riser channel a column and no bus for a net that stays in its column. Every band and every channel puts vss between the logic and quiet nets and each RF net (vbias_out, loop_out, vpc, vbias_pre, vcas and vcas_pre), and RFEED stands next to the vbias_out port. vbias_out to loop_out fell to 0.15 fF, every RF net has 1.4 fF or less to any logic net (loop_out to en_n, inside MG_OFF), and the cell took 44,387 um2 (signoff run signoff/kealin_bias.toml). The devices added since (the en-low hold of vcas_pre and RZ) bring it to 52,603 um2, 299 by 176 um (clean-clone CI run of 9ab3a9c).
  - A first pass counted en_pg among the logic nets, and its bus then ran beside iref and the trim buses (24 fF to iref, 3 fF to trim0_g). en_pg went back among the shielded nets, as the fix for en_pg rising above vdd requires, which leaves it 0.13 fF or less to every switch gate.
  - With kealin_out's schematic in place of its layout (scratch configuration), the loop bench at ff_hot read 45.63 degrees of phase margin against 41.76 on the first layout, and the drive bench at ff_cold moved no stress of a bias device by more than 7 mV (signoff sim).
- **Operating points fell back to ngspice's transient search.** In the first clean-clone CI run on the extracted core, source stepping failed in seven operating points (trim and function at ss_cold, im3 at tt under its reltol of 1e-5), which ngspice then found by its transient fallback. The schematic netlists already needed source stepping. Part fix: the eleven floating metal pieces of the extraction, each held only by a 1e15 ohm resistor, are combined away by series capacitance in layout/merge_fingers.py, which took trim at ss_cold from four fallbacks to one and function at ss_cold to none (signoff sim). The figures are read only after each bench's settling window.
- **Magic's extraction was too slow for the main benches.** It writes one device per finger: 634 in kealin_out and 579 in kealin_bias. Fix: layout/merge_fingers.py (make extract) merges each transistor's fingers into one device with m equal to the finger count, keeping the sums of the junction areas and perimeters. signoff/kealin.toml simulates that netlist, and signoff matches it against the schematic.
- **The replica's vss gap opened the source port from half of M1.** Cutting the source bar at the centre for the replica's own vss left the right half on a net of its own, and LVS found 64 of M1's fingers off the source port (signoff extract of kealin_out). Fix: the two halves are joined over the replica's vss strap on Metal2 to Metal4, and the strap rises on Metal5 through that bridge.
- **The first replica islands failed DRC.** The islands' lone gate contacts fell below the 0.09 um2 Metal1 area rule (M1.d), the rep_g contact bar of M1R reached its dummies' contacts (M1.b), and the vss column on TopMetal1 ran 1.3 um beside CREP's top plate (TM1.b). Fix: the lone contacts are widened to 0.6 um, the bar covers M1R's own fingers only, and CREP moved 0.5 um away.
- **One MIM plate of 80 um by 80 um fails DRC.** The kit's deck refuses a plate over 5625 um2 (MIM.g). Fix: CCAS and CPC are each drawn as two 80 um by 40 um plates.

- **P1dB at ss_hot with the gate resistances fell below its 0.5 dB of margin.** With the replica islands in the M1 and M2 rows, `make gate-resistance` reads 12.45 dBm at ss_hot, against 12.51 dBm before the islands and 12.57 dBm without the resistances (runs/gate_resistance.txt, clean-clone CI run of 9ab3a9c). The gain keeps 1.36 dB. The recomputed branch resistances barely moved (M1 from 1.48 to 1.47 ohm), so the loss of 0.12 dB against 0.06 dB before is not yet explained. It stands on the pending list.

## Crossings

- **A two-tone run at ss_hot with fast passives did not settle in 100 ns** (schematic, earlier design). The lower IM3 product of the 3 dBm run moved 0.50 dB between its two records, against 0.3 dB allowed, while the tones held to 0.001 dB. The integration error of the two-tone runs (Benches, above) is the likely cause. On the extracted core, with trapezoidal integration and the im3 deck at reltol 1e-5, every crossing run settles (make crossings, runs/crossings.txt).
- **P1dB at ss_hot with fast passives was 11.95 dBm, and IM3 at 6 dBm at ss_cold with fast passives -32.98 dBc** (schematic, earlier design). On the extracted core they read 13.11 dBm and -36.05 dBc or better (make crossings). Every crossing now meets every row but the three stress rows, which read up to 3.6006 V wherever vdd is 3.6 V, for the reason given under Five corners.

## Model

- **A single-tone amplitude ramp gave no usable AM-AM.** A sine at 1950 MHz ramped from zero to 0.9 dBm available over 100 ns and back (scratch deck on the extracted core, tt, 59 s a run) showed the gain up to 1.5 dB apart on the rising and falling sides at low drive, from the group delay of about 0.5 ns, and the phase 6 degrees apart at small signal after the peak, because the gate bias had moved and not recovered. Fitted on either side, the model's IM3 at 6 dBm read -53.7 or -39.0 dBc against the transistors' -38.0 dBc. Fix: the model is fitted on a settled two-tone record at the im3 bench's 10 MHz spacing, so the bias sits where the two-tone measurement finds it, with the input delayed by the group delay read between the tones.
- **Settled single-tone steps were too few to fit.** The drive bench's ten settled steps at tt gave IM3 at 6 dBm between -39.9 and -53.1 dBc for orders 5 to 9 and fit ranges of 0.25 to 0.4 V, against -38.0 dBc. More steps would cost about 40 s each.
- **The fit drive set the model's reach.** A fit run at 13.9 dBm total output read IM3 at 6 dBm 1 dB lower than one at 8.5 dBm (-40.3 against -39.4 dBc at tt, scratch), and a fixed source level left ss_hot short of the 9 dBm peak that the 6 dBm sweep needs. The uplink signal for ACLR peaks 5.3 dB above its mean, so 6 dBm mean needs about 11.5 dBm of peak envelope inside the fit. Fix: the bench sets the fit drive from the small-signal gain at each corner for 9 dBm total output (12 dBm peak), and a drive past the fit range is an error.
- **The memoryless model misses the transistors' IM3 asymmetry.** The transistors' upper product at 6 dBm stands 1.5 to 2.6 dB above the lower one at every corner (im3 bench), while the model's products are equal, so model_agreement reads 0.96 to 1.82 dB against the 2 dB limit (model bench, five corners). An envelope-slope term, d|x|^2/dt times x and times |x|^2 x, fitted beside the polynomial on the same records, took the error at tt from 1.62 to 0.53 dB but at ff_cold only from 1.82 to 1.04 dB (scratch fit on the model bench's records). It was not adopted: the specification's model is an AM-AM and AM-PM model, and the gain at ff_cold was small.
- **model_agreement regressed to 2.29 dB at ff_cold when the bias logic was rebuilt** (clean-clone CI run of ba28e0f, 1.82 dB before). The upper IM3 product there stands 1.7 dB above the lower one, which the memoryless model cannot hold. Two attempts on scratch clones missed: the loop's CX back at 30 um gave 2.02 dB but 43.7 degrees of loop margin at ff_hot, and the output stage without its gate straps gave 2.47 dB. With the replica in the output stage behind its own gate filter, RZ in the loop and the redrawn bias cell, the row reads 1.99 dB at ff_cold and 0.51 to 1.48 dB at the other corners (model bench, scratch runs of 2ce8758). That was met by 0.014 dB only, and with the switch gate cascodes at 2 um instead of 4 um the clean-clone CI run of ad66ffb read 2.001 dB, so the row stands on the pending list again after three recorded attempts. The envelope termination of the gate bias (design review W2 and W3) is the fix.
- **The model bench stopped at random in its first deck.** Two clean-clone CI runs of eb4c8da failed in the quiescent-current scan, once at ff_hot and once at ss_hot, with ngspice's "failed to parse .func in: .func" before any analysis, while the same bench ran at all five corners in the full sign-off run of 06e8c3c. Cause: the scan deck takes no settings, and the bench still wrote a `.param` line with nothing on it, the only such line in the deck and its includes. ngspice, with no compatibility mode selected (run log), took it for an empty function definition in some runs and not in others; why it varied from run to run was not found. Fix: the bench writes the `.param` line only when it has settings. The model bench then ran at ff_hot (signoff sim, 286 s, model_agreement 1.23 dB), and both clean-clone CI runs of 728cb20 quoted in the README ran the bench at all five corners.
