Design review
=============

The plan was broken by reviewers who had only the specification and the plan. The first review found R1 to R10. A later change moved the output stage onto a supply pin of its own (vdd_out) and made every bench trim at 27 C and 3.3 V before measuring at the corner. That change was reviewed again in the same way and gave C1 to C4. S1 and S2 came from a second reading of the plan. V1 to V12 came from measurements on the first build at the two new corners and with settled records. The rebuilt bias cell and operating point were then reviewed by a fresh reviewer with only the specification and the changed plan, which gave D1 to D4. E1 to E3 came from the extracted core, and M1 from the model bench. W1 to W9 came from a review of the landed design (netlists, layouts, benches and run folders of a clean-clone sign-off run), and P1 to P5 from a fresh reviewer's reading of the plan changed to answer them. The pin and enable logic built for W1 was then reviewed by one more fresh reviewer, who had only the specification, the plan and a note of the change and worked by hand calculation, which gave L1 to L8. Every case below held for the plan it was found in. The last column names the bench row or run that covers it, and says where that run has not been made yet.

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
     - Every row at five corners. P1dB at ss_hot is now met, 12.57 dBm on the extracted core (clean-clone CI run of 9ab3a9c).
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
     - Not taken as proposed. Simulation showed the opposite trend: raising vcas_pre together with vcas raised P1dB at ss_hot from 8.39 to 10.84 dBm (attempt 2 of doc/failures.md) and from 9.12 to 10.04 dBm (attempt 8), because M0 entered triode first. The row was met later by the centred tanks and Iq of V3.
     - drive row p1db at ss_hot, met at 12.57 dBm (clean-clone CI run of 9ab3a9c).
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
   * - W1
     - ff_cold and ff_hot at P1dB drive, and every crossing at 3.6 V. Every inverter of the enable and trim logic and every switch gated from en_p_f held exactly vdd, so any ripple read above 3.6 V (3.6009 V).
     - Blocks stress_vgs, stress_vgd and stress_vds
     - The pins stay CMOS levels. en enters through a 1:3 rhigh divider and each trim pin through a series rhigh and an NMOS pass device on iref. The switch gates have rhigh pull-ups and NMOS pull-downs cascoded on iref, the foot switches take the divided en, and the PMOS sources that hold vdd with en low are cascoded on ref_mid. With en low a PMOS on pgate opens RCASPRE and a PMOS follower on iref holds vcas_pre near 2.7 V, so M0 and M0C share the supply with RF still at the M0 gate. The stress rows read 2.74, 3.02 and 2.99 V at worst (ff_hot), enable_edge 3.36 V and enable_off 3.01 V (clean-clone CI run of 9ab3a9c).
     - drive rows stress_vgs, stress_vgd and stress_vds at the five corners, with the binding device printed, and the crossings of `make crossings` (runs/crossings.txt). The drive bench's en-fall run gives the project's rows enable_edge and enable_off, and the function bench the row off_current.
   * - W2
     - Two-tone runs at every corner. The upper IM3 product stands 2 to 5 dB above the lower one at 0 and 3 dBm, a memory effect of the 1.5 kohm gate feed at the envelope frequency.
     - Erodes every IM3 row and model_agreement
     - Open. The envelope termination of the gate bias is the work that follows this change.
     - Not covered yet. The im3 bench prints the asymmetry at the five corners.
   * - W3
     - The memoryless model is optimistic against the transistors' worse product at 0 and 3 dBm by up to 3.8 dB, and model_agreement holds 6 dBm alone with 0.18 dB of margin at ff_cold.
     - Erodes model_agreement
     - Open, with W2.
     - Not covered yet. model row model_agreement at the five corners.
   * - W4
     - Every corner. The M1 gate straps are 0.16 um Metal1 fed from one end, and the M3 and CPC branch reaches vss through a 195 um Metal4 line. Capacitance-only extraction leaves their resistance out of every figure.
     - Erodes gain and p1db
     - Done. Each row of M1 and M2 is strapped on Metal3 (and Metal4 for M2) on the side that faces its source or mid bar and fed from both ends, M3's rows on Metal2 to Metal4, and CPC sits on a Metal4 plate joined to vss on TopMetal2. The branch resistances computed from the drawn geometry stand beside `make gate-resistance`.
     - runs/gate_resistance.txt (sparam and drive at tt and ss_hot with the resistances added), with 16.36 dB of gain and 12.45 dBm of P1dB at ss_hot, 1.36 and 0.45 dB above the limits, so P1dB misses the 0.5 dB held for the run and stands on the pending list (design of 9ab3a9c).
   * - W5
     - M1R sits in kealin_bias as three isolated one-finger devices, far from M1, so the replica is not matched to M1 as the specification asks.
     - Voids the matching claim
     - Done. M1R's three fingers form an island at the centre of the lower M1 row and M2R's eight an island below it in the lower M2 row, each with its array's finger size, pitch and orientation, array fingers on both sides and a dummy gate at each end, and the upper rows carry dummy islands to match. The replica's source has a vss strap of its own, and its 1 kohm, 1 pF gate filter sits below the array. Its junctions extract at 0.95 um2 a finger, as M1's shared ones do. Its centroid lies half a row pitch below the array's centre, because three fingers cannot be split over two rows.
     - LVS of kealin_out, the layout picture and note, trim rows iq_trim and iq_trim_mismatch (iq_trim 0.95 to 2.82% at the five corners and 0.27 to 2.74% over the 20 mismatch samples, clean-clone CI run of ad66ffb), and the planted fault replica_one_finger, now on kealin_out.
   * - W6
     - ff corners. Only the last bus band of the bias cell had its vss shield, vcas and vcas_pre were not treated as RF nets, and the cell is 500 by 164 um with devices on 12% of it.
     - Erodes the stress rows and the gate feed
     - Done. Every bus band and every riser channel puts vss between the logic and each of vbias_out, loop_out, vpc, vbias_pre, vcas, vcas_pre and en_pg, and RFEED stands next to the vbias_out port. vbias_out to loop_out fell from 19.4 to 0.15 fF, and the cell from 102,455 to 44,387 um2, 52,603 um2 with the devices added since.
     - Extraction of kealin_bias through `signoff run signoff/kealin_bias.toml`, and the stress rows.
   * - W7
     - bias_loop_stability held 46.3 degrees at ff_hot against 45, and the code step 7 to 8 swings Iq by three to four times the step.
     - Thin margin on a locked row
     - Margin done, code step in part. With the replica moved behind its gate filter the margin fell to 41.8 degrees at ff_hot. RZ, 3 kohm in series with CX, puts a zero near 20 MHz against the second pole at loop_out, where the M1 gate's 7 pF behind RFEED loads MGATE. The margin reads 66.7 degrees at ff_hot and 71.7 to 80.5 degrees at the other corners (clean-clone CI run of ad66ffb) and 70.2 degrees or more at the crossings, with the unity-gain frequency at 10 to 21 MHz. The off units' drains are not held: most of the carry's overshoot came from the switch gates' make-before-break edges, and steering every unit would draw 7 more units at code 8, past the bias cell's supply row (1613 uA at ff_cold against 1570, scratch). The switch gate pull-downs are now cascoded by 2 um long devices, so a gate falls closer to the rate its pull-up lifts the next. The overshoot of the step from code 7 to 8 reads 240% at tt, 287% at ss_cold, 157% at ss_hot, 340% at ff_cold and 139% at ff_hot (clean-clone CI run of ad66ffb) against 272 to 375% before (4 um gave 18 to 266% but left the bit-3 switch gate above half the supply at ff_hot).
     - loop row bias_loop_stability at the five corners and the loop bench in `make crossings` (runs/crossings.txt); the loop bench prints code_step_overshoot_pct.
   * - W8
     - CI took 37 min 37 s, and drive and gatecap repeated one sweep.
     - Erodes the CI budget
     - The drive bench wires the leaves with 0 V probes on the M1 and M3 gates and prints ceff_var_pct and ceff_var_nmos_pct. The gatecap bench is gone.
     - gate_capacitance rows read from drive; the wall times printed by .ci/run.
   * - W9
     - Documents. Sizing comments that no longer match the circuit, the datasheet's asymmetry and settling claims, stale review lines on P1dB, and no results table in the README.
     - Misleads a reader
     - The README opens with its own results table and block diagram. The sizing comments of the bias cell were corrected where the circuit changed (RCASPRE, the switch gate cascodes, the replica), and the datasheet's asymmetry and P1dB lines were rewritten from the run it names. Its settling figures still come from the envelope run of an earlier design, and say so; `make envelope` was not rerun.
     - Reading of the README, the datasheet and the schematics' comments, done for the lines named here only.
   * - P2
     - Moving the replica into kealin_out leaves bias_dc with nothing to sink the DAC current, puts RF from M1's source bar on the replica, and takes the loop's nets across the cells.
     - Breaks the bias cell's sign-off, AM-AM through the replica
     - Done with W5. bias_dc loads the bias cell with the replica from kealin_out's schematic (M1 and M2 held off), and its row is renamed supply_current_with_replica, because the old row measured a cell that no longer holds its own load. The replica sits on its own vss strap behind its gate filter, and the top cell gives the replica's gate and drain nets 45 fF each of estimated wire load. The drive bench prints the replica's current, which moves by 0.02% or less from small signal to P1dB.
     - bias cell row supply_current_with_replica; drive figures replica_current_ua and replica_change_p1db_pct (161.8 to 166.1 uA, at most 0.016% of change at P1dB, clean-clone CI run of ad66ffb).
   * - P4
     - With the logic off the rail the RF devices bind, slow process at 3.6 V is worse for M2, a settled en-low row at 3.6 V could not fail, and the off current missed the pin dividers.
     - Weakens the stress margin, a row that cannot fail
     - The en-fall run reads the edge against 3.6 V and the settled off state against 3.3 V. The off current adds the current of every pin source. A high trim pin draws no current, because its input is a series resistor into a pass device's drain.
     - drive rows enable_edge and enable_off, function row off_current, and the stress rows at the ss crossing at 3.6 V (runs/crossings.txt).
   * - L1
     - Off current at ff, 3.6 V, -40 C. The PMOS source that sets en_n follows (vdd - ref_mid - Vtp) squared, estimated at 6.8 uA, and the en_pg leg mirrors it, so the two legs could draw 13.6 uA against 10 uA.
     - Can block off_current
     - MNCS lengthened from 20 to 40 um. The en_pg leg mirrors MNDIODE one to one.
     - function row off_current at the five corners.
   * - L2
     - enable_edge at 1 dBm available, 8 to 10 dB past P1dB, where M2's Vds is 3.61 V by the plan's own formula before en falls.
     - Blocks enable_edge
     - The en-fall run drives -1 dBm, past P1dB at every corner (-1.72 dBm at ff_hot is the highest P1dB input), and the post script fails when the drive is below P1dB.
     - drive rows enable_edge and enable_off; tests/test_drive_post.py.
   * - L3
     - Stress rows with 0.3 V of margin at ss, 3.6 V, -40 C. M2's Vds is estimated at 3.37 V.
     - Blocks the 0.3 V margin
     - None before the crossing run. The limits stay the specification's 3.6 V and the margin is printed. At the five corners every device keeps at least 0.57 V (clean-clone CI run of 9ab3a9c).
     - `make crossings` (runs/crossings.txt, design of 9ab3a9c): at ss_hot and 3.6 V the largest Vds is M0C's 3.07 V, and every device keeps at least 0.52 V at every crossing with vdd at 3.6 V.
   * - L4
     - en low. The DAC unit drain node between an off unit and an off switch has no defined level, so a switch could hold more than 3.3 V.
     - Can block enable_off
     - None needed. Both devices are PMOS in wells at vdd, so their leakage holds the node near vdd (3.4 to 3.9 V in the drive bench's off records).
     - drive row enable_off.
   * - L5
     - The trimmed current drifts with vdd and with en below vdd, because MFEED_EN at the foot degenerates the feed mirror and its gate is 0.75 of en.
     - Erodes a margin
     - None. Iq held after trim moves from 6.89 to 6.95 mA over 3.0 to 3.6 V at tt. en is specified at vss or vdd: at 1.5 V, Iq after trim misses its 10% at ss_hot.
     - trim bench, iq_held_30dv_ma to iq_held_36dv_ma. No bench holds en between vss and vdd.
   * - L6
     - The edge records covered only 190 ns after the edge while the off state was read from 400 ns, so the last switching events were not looked at.
     - Minor
     - The edge records tile the 400 ns after the edge, and the off pair ends the 500 ns run.
     - drive rows enable_edge and enable_off.
   * - L7
     - Pin and pull-up currents. One high pin draws 13 to 35 uA, and the five pull-ups up to 185 uA at code 15, which the bias budget did not count.
     - Minor
     - Counted. The trim pins now draw no current, en draws 12 to 31 uA, and the datasheet gives both.
     - `make pins` (runs/pins.txt).
   * - L8
     - MPDk's gate sat at the pin level with en low, and at the falling edge its source starts at 0 V, so its Vgs could approach 3.6 V.
     - Minor
     - Each trim pin reaches MPDk through an NMOS pass device on iref, so the gate stays below iref less a threshold.
     - drive row enable_edge.
