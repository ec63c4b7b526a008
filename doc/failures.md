# Design failures

Each entry is a failure met while building Kealin, with its cause and fix. Figures name the run that gave them. "Scratch" runs used copies of the leaf netlists with an ideal bias stand-in (behavioural sources for the bias outputs, outside the project) and were kept out of the repository.

## Output stage and compensation

- **P1dB 11.6 dBm and IM3 at 6 dBm of -30.9 dBc at tt** (schematic, `signoff sim ... gatecap` and `im3` at tt, first cut with M1 320 um, M2 800 um, M3 160 um). The gain compressed from the lowest drive on, and the gate capacitance of M1 alone fell 13% from quiescent to P1dB. The M3 well sat about 1 V above the gate bias in the first bias stand-in, so M3 was already inverted at rest and its capacitance fell with drive as well. The AM-PM at 9 dBm was about 11 degrees, which alone gives close to -27 dBc. Fix: vpc is now the replica gate voltage plus one PMOS Vgs (about 0.56 V at tt), M1 was widened to 480 um so 6 mA sits lower in current density and the stage expands before it compresses, M2 went to 1280 um, M3 to 440 um, Ld to 6.5 nH and Lload to 10 nH. The scratch sweeps behind the choice were M1 at 320, 480 and 640 um, M3 at 160 to 480 um and the well offset at 0.3 to 1.2 V.
- **IM3 at 6 dBm still -32.1 dBc at tt after that fix** (schematic, `signoff sim ... im3` at tt, M3 440 um). The drive bench gave AM-PM of 4.95 degrees at 9 dBm. The scratch runs had predicted about 34 dBc because their well offset was a fixed number, and the real follower's offset is a little larger. See the attempts listed under the IM3 row below.

## Bias

- **M0 replica sized for a 120 um M0.** The bias cell was drawn against an early 120 um M0 while the pre-amplifier uses 400 um, so the 1/120 replica at 132 uA would have set M0 near 50 mA. Fix: M0R is 3.33 um, 1/120 of the 400 um M0.
- **Source-follower replica left M2R in triode at ff_hot.** A follower from M2R's drain to M1R's gate put M2R's drain near 1.6 V, while M2R needs at least 2.0 V at ff_hot. Fix: a PMOS gain stage holds that node one PMOS Vgs below vdd and drives the gate node through a 1:4 NMOS mirror.
- **Idac 7% high with supply dependence.** A plain NMOS mirror leg saw 2.3 V on its drain against 0.93 V on the diode. Fix: stacked-diode cascode mirror, after which Idac spreads by 0.3% over the corners.
- **Loop overshoot of 11 to 20% on code steps** with 56 to 64 degrees of margin, from lag doublets at the gate node (filter and the vpc follower's gate capacitance). Fix: 20 kohm and 1.45 pF filter, 40 kohm to the follower gate, a doubled gate-node diode fed with 88 uA, and a 2 pF dominant pole.
- **vpc ramp disturbed Iq at start-up by 6%**, through the follower's gate capacitance and M3. Fix: the follower is driven from the gate node through 40 kohm at 44 uA, which leaves 2.4 to 4.2%.
- **Symbol pins declared in and out** while the schematic's ports are inout, so xschem stopped with error 10. Fix: every symbol pin is inout.

## Benches

- **Trim search transients of 83,000 points.** The RF source of the deck ran during the search, so every 1.5 us search transient took the RF time step. Fix: the harness parameter rf_on silences the RF sources during the search.
- **ngspice crashed on `meas sp ... when`** after an S-parameter sweep. The benches compute K and mu with vector expressions instead.
- **The noise figure was read from the wrong plot.** With a single frequency point .noise leaves only the spectrum plot, so the deck reads onoise_spectrum from the current plot.
