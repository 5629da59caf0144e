# Bias loop slow and off its current at ff, 125 C, 1.98 V

**Failure.** At ff, 125 C, 1.98 V with res and cap low, ct took 393.6 ns after enable to stay within 1% of its level (limit 300), and the replica ran 61% above twice ib_ref with 126 mV between the OTA's inputs (startup bench with the channel connected as `olexa_rx` connects it, extracted core). The startup bench in CI had diodes in place of the slicer and no fast, hot corner, so it did not show this. With the slicer in place, tt at -40 C and 1.62 V also took 300 ns.

**Cause.** Two things, both outside the detector.

1. The clamp and event followers of `olexa_cmr` took their gates from fixed fractions of vdd (vcl 0.82 V, vsl 0.99 V at 1.98 V). With low thresholds at 125 C their onsets reached ct's working level of 0.49 V, and they sourced about 21 uA into ct, which the OTA had to sink. vcl charged behind its 120k divider for about 0.5 us, so the leak and ct crept with it.
2. The OTA's tail mirror (XM5, XM6) was 0.15 um long and ran in weak inversion with the diode and the tail at unequal drain voltages. Drain-induced barrier lowering set the tail at 10 to 15 uA at the cold, low-supply crossings and 100 uA at ff, 125 C, 1.98 V, against the 40 uA of the design. At 100 uA the 1 um mirror load held mir at 0.93 V against ct's 0.48 V, so the short input pair saw unequal drain voltages and the OTA carried 77 mV of error even with the clamps removed. At 10 to 15 uA the tail slewed ct slowly enough to set the 300 ns at the cold crossings.

**Fix.** Each clamp gate in `olexa_cmr` is now a diode of the clamp's own kind at the end of its chain, so the clamps' onsets follow their thresholds as ct does, and the event taps sit above and below the diodes. The tail mirror and the cascode bias source (XM5, XM6, XM17) are 0.5 um long with a tail of three times ib_ota, and the mirror load (XM9, XM10) is 16 um by 0.5 um, so mir stays within 90 mV of ct. The core was redrawn for the new devices.

**Results.** Over 17 crossings of tt, ss and ff with -40 and 125 C and 1.62 and 1.98 V, passives against transistors among them, ct settles in 162 to 203 ns and the replica current is 1.006 to 1.080 of twice ib_ref (startup bench through `bench/sim.py`, extracted core, outside CI, commit 73925cf, with the hold of vcl below). The clamps and followers take under 1 uA at ct's level at every one of those crossings, and the lower clamp holds ct above -0.13 V at 25 mA (DC sweep of `olexa_cmr` alone).

**Trade-offs met on the way.**

- A tail of four times ib_ota settles faster but gave 52.2 degrees of loop margin at ss_cold, so the tail is three times it (55.05 degrees).
- The clamp gates first moved the upper event tap about 0.2 V higher. A positive 100 kV/us step with the output low at ff_cold then released the hold 86.8 ns after the step with ct still 110 mV high and gave two crossings, in the cmti and cmti_tx benches. The upper clamp and tap now sit lower, so ct is back before the release (hold 86.2 ns, ct within 15 mV). A tap 0.2 V lower still held that case but ended the hold at ss_hot with only 9.5 ns of the upset window left, under the 10 ns of the cmti_window row.
- With the gate on a diode alone, vcl no longer rested at vss while disabled: the off enable switch's leakage lifted it to 0.36 V at ff, 125 C, 1.98 V, and the NMOS clamp passed 67 uA from vdd into ct against the core's hold-off switch. An NMOS switch on enb now holds vcl at vss while disabled (0.02 uA in the clamp at the same crossing, operating point with en low); ct still settles in 162 to 203 ns over the crossings.
