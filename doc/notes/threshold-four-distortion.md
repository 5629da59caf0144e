# Distortion at threshold code 4 on the cold corners

**Failure.** With the core drawn and extracted, the link at threshold code 4 (8 mV, the default 12 mV less a 4 mV trim drift) gave 2.82 ns of pulse-width distortion at ff_cold_rhigh against the 1.5 ns row, and the default code 6 gave 1.66 ns there. After a carrier burst dp - dn returns fast to within about 12 mV of idle and then creeps back over several nanoseconds, so a threshold nearer idle meets the slow part.

**Cause.** Two parts. The detector output pole grew with the extraction (29 fF of wiring on dp against the 10 fF estimate), and the main pair's gate charge moves ct at each envelope edge and drains through the centre-tap resistor into the 2 pF. At ff, -40 C, with high resistors, the swing is about 70 mV, so an 8 mV threshold sits at 11% of it, where distortion goes as the time constant times ln((S - T)/T).

**Attempts.** Each was run at ff_cold_rhigh (and ss_cold where named) on the extracted core with the link bench, threshold codes 4 and 6:

| attempt | change | code 4 (ns) | code 6 (ns) |
|---|---|---|---|
| 1 | as drawn, 1 kOhm centre tap, MIM pair on the dp divider | 2.82 | 1.66 |
| 2 | dp divider MIM pair removed (its tap drives nothing), 24 fF less on dp | 2.47 | 1.41 |
| 3 | 500 Ohm centre tap with a doubled gate-share unit, plus attempt 2 | 1.92 (ss_cold 1.54) | 1.31 (ss_cold 1.01) |
| 4 | 250 Ohm centre tap, what-if on the netlist of attempt 3 | 1.73 (ss_cold 1.34) | not run |
| 5 | 4 pF at ct instead of 2 pF, what-if on attempt 1 | 2.54 | 1.54 |
| 6 | the OTA drives ct and the replica gates hang behind the 500 Ohm (doc/notes/cmti-centre-tap-drive.md), with the centre-tap clamp and the output hold's 0.3 ns data delay | 1.51 (ss_cold 1.06) | 1.18 (ss_cold 0.75) |

**Fix.** Attempts 2 and 3 are built: every row at the default threshold now holds at every corner, and code 4 holds everywhere but ss_cold and ff_cold_rhigh. A 250 Ohm centre tap needs four times the gate-share current (about 70 uA more) and a relief reference of its own so that the DAC diodes still settle before the search; it is not built. Attempt 6 is built: the main pair's gate charge now returns to the OTA without crossing the resistor, and code 4 holds at ss_cold. At ff_cold_rhigh it stays 11 ps over the row (first channel run of the design, extracted core).
