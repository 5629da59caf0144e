# Trim drift held only to about 7 mV across the range

**Failure.** With the gate share built, the drift bench at ss_cold (20 samples, trimmed at -40 C, read at 125 C with the same code) gave residuals of -3.1 to +7.2 mV, four samples outside the 4 mV row. The shift between the two temperatures had a mean of 0.9 mV and a spread of 3.0 mV, and did not follow the code.

**Cause.** The same 20 samples were run with the mismatch of single blocks removed (mult set very large on their transistors, which leaves the currents as they are). Without the baseband transistors' mismatch the spread fell to 1.1 mV and every sample held (-0.8 to +3.0 mV); without the DAC cells' or the preamplifier's mismatch it stayed near 3 mV. The baseband's input offset is flat in millivolts at dp, but the trim corrects it 0.84 with the gate share, which grows by about 1.5 from 125 C to -40 C with gm times R_L, so a trimmed part carries about a quarter of the baseband offset into the far end of the range.

**Attempts.** All at ss_cold, 20 samples, read at 125 C:

| attempt | change | residual at 125 C (mV) | outside 4 mV |
|---|---|---|---|
| 1 | as built, gate share 0.84 of the step | -3.1 to +7.2 | 4 |
| 2 | dp share doubled (gate share 0.72), what-if | -2.8 to +5.4 | 3 |
| 3 | first baseband pair at four times the area, what-if | -2.3 to +4.3 | 2 |
| 4 | both baseband pairs at four times the area, what-if | -2.7 to +4.6 | 1 |

**Fix.** None built. Attempt 4 nearly holds the row but adds about 30 fF to dp, and the link at ff_cold_rhigh then gave 1.63 ns of distortion at the default threshold, over the specification's 1.5 ns. Holding both needs a baseband input whose offset is trimmed on its own or does not load dp (a source follower or a cascoded pair of large area); the rows stay open with their best figures.

The drift bench without mismatch gives the path's common drift, the shift of the residual from -40 C to 125 C at the same code: 1.9 mV at tt, 1.0 mV at ss_cold, 7.2 mV at ff_cold and 5.0 mV at ff_cold_rhigh (design run of the built design on the extracted core, outside CI). The ff figure is not traced yet. Steering switches of 0.5 um length in place of 0.15 um left it unchanged, so off-state leakage into dp and ct is not the cause, and the detector output at midscale moves by only 0.4 mV over the range at ff; the slicer's own offset referred through the baseband gain, which falls by about a third from -40 C to 125 C, is the next suspect.

