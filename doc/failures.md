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

- **P1dB of 11.87 dBm at ff_hot with vdd at 3.0 V** (schematic, `make crossings`, runs/crossings.txt). The fast-hot crossing at the bottom of the supply range has the gain of ff_hot and the headroom of a 3.0 V supply. No fix yet; it stands on the pending list.
- **Margins left thin.** Attempt 10 meets every row, but with 0.2 dB on im3_6dbm at ff_hot, 0.4 dB on p1db at ss_cold and 0.7 dB on gain at ff_hot. The recorded K sweep shows that Ld at 5.5 nH would add about 0.4 dB of gain at ff_hot. That has not been run through the large-signal benches.

## Bias

- **M0 replica sized for a 120 um M0.** The bias cell was drawn against an early 120 um M0 while the pre-amplifier uses 400 um, so the 1/120 replica at 132 uA would have set M0 near 50 mA. Fix: M0R is 3.33 um, 1/120 of the 400 um M0.
- **Source-follower replica left M2R in triode at ff_hot.** A follower from M2R's drain to M1R's gate put M2R's drain near 1.6 V, while M2R needs at least 2.0 V at ff_hot. Fix: a PMOS gain stage holds that node one PMOS Vgs below vdd and drives the gate node through a 1:4 NMOS mirror.
- **Idac 7% high with supply dependence.** A plain NMOS mirror leg saw 2.3 V on its drain against 0.93 V on the diode. Fix: stacked-diode cascode mirror, after which Idac spreads by 0.3% over the corners.
- **Loop overshoot of 11 to 20% on code steps** with 56 to 64 degrees of margin, from lag doublets at the gate node (filter and the vpc follower's gate capacitance). Fix: 20 kohm and 1.45 pF filter, 40 kohm to the follower gate, a doubled gate-node diode fed with 88 uA, and a 2 pF dominant pole.
- **vpc ramp disturbed Iq at start-up by 6%**, through the follower's gate capacitance and M3. Fix: the follower is driven from the gate node through 40 kohm at 44 uA, which leaves 2.4 to 4.2%.
- **vpc below the plan's 1.2 V floor at ff_hot.** The bias cell's own bench put vpc at 1.18 V at code 0 and 1.29 V at code 8. The 20 mV shift of attempt 10 lowers it further. The window comes from the plan, not the specification, and the gatecap row (8.2% at ff_hot) is met, so the window is left open.
- **Symbol pins declared in and out** while the schematic's ports are inout, so xschem stopped with error 10. Fix: every symbol pin is inout.

## Benches

- **Trim search transients of 83,000 points.** The RF source of the deck ran during the search, so every 1.5 us search transient took the RF time step. Fix: the harness parameter rf_on silences the RF sources during the search.
- **ngspice crashed on `meas sp ... when`** after an S-parameter sweep. The benches compute K and mu with vector expressions instead.
- **The noise figure was read from the wrong plot.** With a single frequency point .noise leaves only the spectrum plot, so the deck reads onoise_spectrum from the current plot.
