Design review
=============

The plan was broken by reviewers who had only the specification and the plan. The first review found R1 to R10. A later change moved the output stage onto a supply pin of its own (vdd_out) and made every bench trim at 27 C and 3.3 V before measuring at the corner. That change was reviewed again in the same way and gave C1 to C4. S1 and S2 came from a second reading of the plan. V1 to V12 came from measurements on the first build at the two new corners and with settled records. The rebuilt bias cell and operating point were then reviewed by a fresh reviewer with only the specification and the changed plan, which gave D1 to D4. E1 to E3 came from the extracted core, and M1 from the model bench. Every case below held for the plan it was found in. The last column names the bench row or run that covers it, and says where that run has not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - ss_cold at P1dB drive. With vcas at vdd - 1.1 V and the cascode's Vth raised 0.2 V by body effect, M2 Vds reaches 3.6 to 3.7 V while M1 enters triode at the current peak.
     - Blocks stress_vds, risks p1db
     - vcas = vdd - 0.75 V from a resistor fed by a mirrored reference current. M2 is 2.67 times M1. The load line is 50 ohm.
     - drive bench rows stress_vgs, stress_vgd, stress_vds and p1db at every corner, and the crossing runs of `make crossings` (ss_cold at 3.6 V, ff_hot at 3.0 V) recorded in runs/crossings.txt. On the extracted core, P1dB at ff_hot and 3.0 V is 13.50 dBm, and the stress rows at ss and 3.6 V read 3.6006 V, like the ff corners, on the pending list.
   * - R2
     - ff_hot at P1dB drive. An un-cascoded M0 must swing its drain 1.2 V or more above a 2.5 V level, so Vds0 reaches 3.8 to 3.9 V.
     - Blocks stress_vds
     - M0 is cascoded by M0c on vcas_pre.
     - drive bench stress rows, which include M0 and M0c.
   * - R3
     - tt small signal. Miller multiplication of Cgd0 by the gain of an un-cascoded M0 wrecks the input match (S11 near -0.6 dB), and the inductive drain makes K fall below 1 below the band.
     - Blocks input_return_loss and stability
     - The same cascode. R_T is set by an rppd across Ld. The input Q is about 2, with a cap_cmim across gate and source.
     - sparam rows input_return_loss and stability at every corner, and the K sweep with Ld and the Cc area at plus and minus 15% at tt, ss_cold and ff_hot (make k-sweep, runs/k_sweep.txt). On the extracted core K is at least 60.4 (Ld 15% low, ss_cold) and mu at least 1.021 (ff_hot).
   * - R4
     - 6 dBm two-tone output. At 250 ohm a 10 fF change of gate capacitance turns the phase by 1.75 degrees, and -33 dBc allows about 5 degrees at the 9 dBm peak, so the 25% capacitance row is far looser than what IM3 needs.
     - Blocks im3_3dbm and im3_6dbm
     - Lower R_T, the compensation tuned for a flat capacitance up to 9 dBm, and AM-PM printed.
     - im3 rows; gatecap prints Ceff against drive; drive prints ampm_9dbm_deg.
   * - R5
     - ff_hot and ss_cold. A fixed vpc leaves M3's inversion edge about 0.26 V away from M1's bias, so the gate capacitance falls about 22% toward P1dB at ff_hot.
     - Erodes gate_capacitance and, through R4, the IM3 rows
     - vpc is the replica gate voltage plus the Vgs of a PMOS follower, less a fixed 20 mV, so it tracks M1's bias and the PMOS threshold.
     - gatecap row gate_capacitance at every corner.
   * - R6
     - Every corner. A log sweep of 100 points a decade samples only 1949.8 MHz inside the band, so a detuned band edge is never seen.
     - Hides a miss of gain or input_return_loss
     - Linear sweep of 13 points from 1920 to 1980 MHz, edges included.
     - sparam bench.
   * - R7
     - ff_hot trim. A diode replica at 0.7 V Vds against M1 at 1.6 V gives an untrimmed Iq 1.25 to 1.5 times the target, the search lands on code 0 and the model asks for code -1. Iq also drifts 30% a volt after a trim at one supply.
     - Erodes iq_trim, can void model_agreement
     - The replica M1R is cascoded by M2R on vcas, so it runs at M1's Vds. The DAC step is 5.9% of the code-8 current. The model takes the three nearest valid codes at the ends (0, 1, 2 and 13, 14, 15).
     - trim rows at every corner and in the mismatch run; trim prints iq_held_30dv_ma to iq_held_36dv_ma. tests/test_model.py builds models at codes 0 and 15 and checks the codes they take.
   * - R8
     - en low with the reference on the pin. A PMOS reference diode either keeps drawing 100 uA or lets the 2 pF pin slew far below ground.
     - Minor
     - The reference lands on a stacked NMOS diode, defined with en high or low.
     - function bench, which starts with en low and prints idd_off_ua.
   * - R9
     - CI time. The model bench alone would take 15 to 20 minutes a corner and the whole run 65 to 75 minutes.
     - Erodes the CI budget
     - Steps of 10 ps, settles of 30 ns (drive, gatecap) and 50 ns (im3), only measured nodes saved, the trim search run with the RF sources silenced, and a bias cell of half the former device count.
     - The wall time of each bench in the CI log. The model bench fits from three 300 ns two-tone runs at reltol 1e-4 and makes one 400 ns run at 1e-5, about 4.6 minutes a corner on one core.
   * - R10
     - tt. With the pre-amplifier's full gain the total is 25 to 30 dB, so -15 dBm available lands near compression.
     - Erodes function
     - Gain near 20 dB set by R_T, and the function bench drives -25 dBm available.
     - function rows function_tt and function.
   * - C1
     - The mismatch sample could change between the 27 C search and the corner measurement, because ngspice draws again at every reset when no seed is set.
     - Would void the Iq and IM3 rows of the mismatch run
     - None needed in the benches. signoff's header carries .option seed, and with it one draw survives alterparam, reset and a temperature change.
     - Own test tests/test_mismatch_seed.py: equal drain current across reset with one seed, and a different one with another seed.
   * - C2
     - The trim budget of half a step plus DNL had no term for the code held from 27 C and 3.3 V. A stand-in with an uncascoded DAC drifted up to 5.4% in the mismatch run at ff_hot, leaving about 0.1 LSB for DNL.
     - Leaves iq_trim with no margin
     - The reference mirror legs are cascoded and the DAC units are 1 um long PMOS devices behind their switches. The held-code error is what the trim rows judge.
     - trim rows iq_trim and iq_trim_mismatch, which judge Iq at the corner with the held code.
   * - C3
     - After the split, reading vdd alone for total power or for the off current would miss the output stage.
     - A false pass of dc_power
     - pdc_6dbm_mw and idd_off_ua sum vdd and vdd_out (and the reference for power). Drain efficiency uses vdd_out alone.
     - drive row dc_power; function prints idd_off_ua.
   * - C4
     - vcas follows vdd while M2's drain sits on vdd_out. With vdd at 3.0 V and vdd_out at 3.6 V, M2's Vds peak rises by the difference and passes 3.6 V.
     - Erodes stress_vds and p1db
     - Both pins are fed from one rail in every bench. The datasheet must state that they share one supply.
     - Every bench feeds both pins from the corner's supply, and doc/datasheet.md states that both pins share one rail.
   * - S1
     - A bench that trims again at its own temperature and supply hides the drift after a production trim at 27 C and 3.3 V.
     - Hides an Iq miss at the corners
     - Every bench searches at 27 C and 3.3 V, holds the code, then returns to the corner.
     - trim prints iq_trim_27c_ma and iq_ma with the held code; all benches share benches/trim.inc.
   * - S2
     - With one supply pin production sees only the total current, so a pre-amplifier 3 mA high would be trimmed into the output stage (36% low in the worked case).
     - Blocks iq_trim in production
     - Lload is fed from a pin of its own, vdd_out, and Iq is read there in every bench.
     - trim rows, which read i(vddo) at vdd_out.
   * - V1
     - ff_hot, 6 dBm two-tone. The 200 ns record began 30 ns into the run, and a record 200 ns later read -32.4 dBc against -33.2 dBc, because the bias was still moving.
     - Voids im3_6dbm
     - Every large-signal run writes a second record 100 ns after the first and fails when a tone moves by more than 0.05 dB or an IM3 side by more than 0.3 dB.
     - drive, gatecap and im3 print settle_tone_db (and settle_im3_db); kealin/settle.py with tests/test_settle.py.
   * - V2
     - Every corner. The M1 gate was fed through 25 kohm into about 7 pF, so Iq took 0.9 to 1.1 us to settle and the bias had memory at the 10 MHz tone spacing.
     - Erodes iq_trim and the IM3 rows
     - The replica loop drives loop_out directly, which feeds the gate through 1.5 kohm. The cascode gates take 300 and 500 uA through about 1 kohm.
     - make envelope (runs/envelope.txt): impedance at the gate at 10 and 20 MHz and the gate bias after a drive step, per corner. Iq settles to 0.1% 350 ns after en rises.
   * - V3
     - ss_hot and ff_cold, the two corners added to the limits. The first build gave 14.43 dB gain and 7.85 dBm P1dB at ss_hot.
     - Blocks gain and p1db
     - Tanks centred, Iq 7 mA, cascode gates raised, M0 at 22 mA (doc/failures.md, attempts 1 to 13).
     - Every row at five corners. P1dB at ss_hot is still 11.47 dBm and stands in signoff/pending.
   * - V4
     - tt two-tone. The IM3 dip sat near 10 dBm, so the 6 dBm row sat on the hump before it.
     - Erodes im3_6dbm
     - Iq of 7 mA and the detuned pre-amplifier tank.
     - im3 rows at five corners.
   * - V5
     - Old corners. Margins of 0.2 dB (im3_6dbm), 0.4 dB (p1db) and 0.7 dB (gain) before extraction.
     - Erodes every row after extraction
     - No full fix. Gain and IM3 trade against each other through the tank resistance (doc/failures.md).
     - README results table, which gives every margin.
   * - V6
     - Loaded 8-core machine. drive and gatecap reached 550 s and two hit their 10 minute time-out.
     - Fails CI
     - Ten drive steps, a lean bias cell, time-outs of 25 minutes for drive and gatecap and 15 for im3.
     - The wall times printed by .ci/run.
   * - V7
     - MPDIODE fingers of 3.95 um against the 4 um DAC unit, MVPC fingers of 10 um against M3's 5 um, and M0R one 3.33 um finger against M0's 5 um fingers.
     - Blocks a matched array
     - MPDIODE is 8 DAC units, MVPC 176 fingers of 5 um and M0R one 5 um finger of M0.
     - The bias schematic (build/kealin_bias.spice).
   * - V8
     - tests/test_gatecap.py had no case whose largest excursion was upward, so a spread that counted only downward excursions passed.
     - Hides a gate_capacitance miss
     - Cases with the largest excursion upward and downward, each in both orders.
     - tests/test_gatecap.py.
   * - V9
     - The post scripts' own logic had no tests (IM3 at the target, its 0.5 dB reach, the stress maximum, the P1dB step selection, interpolation).
     - Hides a measurement fault
     - Tests of each.
     - tests/test_im3_post.py and tests/test_drive_post.py.
   * - V10
     - The stress rows read five RF devices only.
     - Hides a stress miss in the bias cell
     - Every sg13_hv device of the three leaf cells is read, and the one that binds is printed. The table is checked against the netlists.
     - drive rows stress_vgs, stress_vgd and stress_vds; tests/test_drive_post.py.
   * - V11
     - No wire loads on the bias nodes x, g, gf and gv or on the two cascode mid nodes.
     - Optimistic schematic figures
     - Wire loads on x, y, loop_out, gv and both mid nodes.
     - The leaf schematics.
   * - V12
     - gate_capacitance passes with M3 removed, because M1 alone varies by 9.8 to 12.8%.
     - Hides the loss of the compensation
     - The model's IM3 at 6 dBm at tt is held to -37.5 dBc by `make model-check`, the own test of the planted fault m3_well_vcas (M3's n-well on vcas instead of vpc, in schematic and layout alike). The fault raises it from -39.62 to -36.04 dBc, while gate_capacitance still passes at 4.83%.
     - The [[fault]] m3_well_vcas of signoff/kealin.toml, run by signoff run.
   * - V13
     - ff corners at P1dB drive. The enable and trim inverters sit across the full 3.6 V supply, and RF coupled from vcas into en_p and the trim lines read 3.6019 V.
     - Blocks the stress rows
     - RC filters between the inverters and the switch gates, and the vcas and vcas_pre enable switches at the foot of their legs.
     - drive rows stress_vgs, stress_vgd and stress_vds at ff_cold and ff_hot.
   * - D1
     - ss_hot at P1dB drive. The reviewer estimated that 12 dBm needs a pre-amplifier drain swing of 1.16 to 1.27 V, which vcas_pre at vdd - 0.35 V leaves little room for, and proposed vdd - 0.65 V.
     - Blocks p1db
     - Not taken as proposed. Simulation showed the opposite trend: raising vcas_pre together with vcas raised P1dB at ss_hot from 8.39 to 10.84 dBm (attempt 2 of doc/failures.md) and from 9.12 to 10.04 dBm (attempt 8), because M0 entered triode first. The row stays open.
     - drive row p1db at ss_hot; signoff/pending.
   * - D2
     - Every corner. Ld of 5 nH cannot centre the drain node, which holds about 2.2 pF, so the tank sits near 1.5 GHz.
     - Erodes p1db and gain flatness
     - Accepted as a trade. The tank is held below the band on purpose (Ld now 6 nH), because the lower tank resistance in band halves the AM-PM. Centring it (Ld 4 nH) gained about 1.5 dB but cost 1.5 to 3 dB of IM3 at 6 dBm.
     - sparam rows gain and input_return_loss; doc/failures.md attempts 5 and 12.
   * - D3
     - Two-tone records. The second record overlaps the first by 100 ns, so a slow drift shows at about half its size.
     - Weakens the settling proof
     - None. The records are 200 ns, coherent for both tones, and the rule allows the overlap. A drift of 0.3 dB between the records bounds the true drift.
     - tests/test_settle.py with a relaxing envelope.
   * - D4
     - CI time. About 630,000 time points a corner with the extracted core.
     - Erodes the CI budget
     - Ten drive steps and a lean bias. Magic's finger-by-finger netlist is merged into one device per transistor (layout/merge_fingers.py) before the main benches simulate it. The extracted core still doubled the time points of a drive step (59,811 against 30,427 at 0 dBm, tt), because the finger-by-finger devices carry less loss at the harmonics than the kit's single multi-finger device.
     - The wall times printed by .ci/run.
   * - E1
     - Extracted kealin_out, every corner, 2.5 to 10 GHz. 282 fF from the M2 drain to the mid node, from the interleaved finger strips, gave the drain a negative conductance: Rollett K below zero and |S22| up to 1.10 (found on the extraction of this issue's layout).
     - Blocks stability
     - Drain and mid vias of M2 moved to opposite ends of the fingers (124 fF left), and RG2, 30 ohm between CCAS and the M2 gates, damps the rest for 0.16 dB of gain.
     - sparam row stability at the five corners on the extracted core; doc/failures.md, Layout.
   * - E2
     - Extracted core, im3 at tt, 0 dBm. The lower product of one run moved 0.47 dB between records while the tones held to 0.005 dB. Gear integration at reltol 1e-4 read the products 1.4 dB high at 6 dBm against the finest runs.
     - Voids the IM3 rows
     - Every configuration runs with method=trap reltol=1e-4, within 0.2 dB of the finest runs, and the im3 deck tightens reltol to 1e-5, under which a product 47 dB down holds to 0.02 dB from record to record.
     - im3 rows and their settling check at the five corners; doc/failures.md, Benches.
   * - E3
     - Extracted core, ff_hot at P1dB drive. RF couples into the enable and trim nodes, which sit at the full 3.6 V supply, and the stress rows read 3.6029 V.
     - Blocks the stress rows
     - The RF nets of the bias cell run at the top of each bus band, shielded by vss (3.6008 V). Meeting 3.6 V needs the logic on a rail below vdd, a change of the pin definition that is not made.
     - drive rows stress_vgs, stress_vgd and stress_vds; signoff/pending.
   * - M1
     - Model bench, every corner. The transistors' upper IM3 product at 6 dBm stands 1.5 to 2.6 dB above the lower one, from the bias network's response at the 10 MHz spacing, and a memoryless model gives equal products.
     - Erodes model_agreement
     - None in the model. It is compared with the worse product, as the im3 rows are, and reads 0.96 to 1.82 dB against 2 dB. An envelope-slope term was tried and not adopted (doc/failures.md, Model).
     - model row model_agreement at the five corners.
