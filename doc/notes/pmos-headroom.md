# Bias loop OTA had no headroom with long PMOS channels

**Failure.** The first bias loop OTA used pfet_01v8 at L = 1 um for its tail, diode and input pair. At tt the ib_ota diode sat at 1.26 V below vdd for 10 uA (W = 4 um), the tail fell into triode and the OTA sourced 3.8 uA instead of 10 uA, so ct slewed at 1.9 mV/ns and the loop had not settled 280 ns after enable.

**Cause.** The kit's pfet threshold rises steeply with channel length. A 5 uA diode needs 0.74 V of gate drive at L = 0.15 um and 1.17 V at L = 1 um (tt), and 1.28 V at ss, -40 C, which leaves nothing for the tail at 1.62 V.

**Fix.** Every PMOS in the OTA is L = 0.15 um and W = 20 um (the tail, first twice the diode, is now four times it for slewing), and the sense taps moved from 0.5 to 0.4 of the node voltage, which leaves the tail about 0.3 V at ss, -40 C, 1.62 V.

Later the tail mirror and the cascode-bias source went to L = 0.5 um, because at 0.15 um the tail moved tenfold over the corners (doc/notes/bias-loop-fast-hot.md).
