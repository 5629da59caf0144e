# OTA driving the centre tap

**Failure.** Any current into ct returned through the 500 Ohm centre-tap resistor to the OTA at ctr, so it moved the main gates against the replica's by i times 500 Ohm. A ground step of 10 V/us held for 200 ns sent a low output high at tt, and a fast step dragged the replica gates with ct, so the detector took 50 to 60 ns to recover. At threshold code 4 the main pair's gate charge, returning through the same resistor at each envelope edge, left the slow tail that set 1.92 ns of distortion at ff_cold_rhigh.

**Cause.** The replica gates were the OTA's output and ct hung behind the resistor, so every current at ct crossed it.

**Fix.** The OTA's output (XM8 and XM10) drives ct, and ctr hangs behind the resistor with the replica's own gate capacitance and the 0.13 pF MIM. The trim's gate share is a floating current from ctr to ct, so it still sets the main gates below the replica's by the same i times 500 Ohm. Current at ct now returns to the OTA and moves main and replica gates together, and the 2 pF MIM at ct still grounds the carrier's common mode. Results, schematic of the core at first, then the redrawn core:

| check | before | after |
|---|---|---|
| 10 V/us for 100 ns (0.01 kV/us row of `make cmti`), output low, tt | upset | no upset |
| 0.1 kV/us, output low, negative step, tt | upset | no upset |
| loop phase margin, tt / ss_cold / ff_cold (schematic) | 76 to 80 deg | 68.2 / 67.6 / 72.0 deg |
| loop settling, ss_cold (schematic) | 197 ns | 270 ns |
| distortion at threshold code 4, ff_cold_rhigh / ss_cold (schematic) | 1.92 / 1.54 ns (extracted, CI) | 1.24 / 1.02 ns |

One case stays open: a 0.1 kV/us positive step with the output low. ct then rises at about 6 mV/ns until the loop answers, and ctr lags it by the 500 Ohm times the replica's gate capacitance (about 0.25 ns), which is 1 to 2 mV at the gates for a few nanoseconds, more than the threshold there. Two further attempts were recorded:

| attempt | change | result |
|---|---|---|
| 1 | 6 pF more at ct and twice the OTA tail | the case passes at tt, but loop settling at ss_cold is 345 ns (limit 300) |
| 2 | 4 pF more at ct, twice the OTA tail | settling 278 ns at ss_cold, the case passes at tt and still upsets at ss_cold and ff_cold_rhigh, where the threshold at the gates is about 0.5 mV |
| 3 | a window comparator on ct against its own 50 ns average, to hold the output on slow steps | the comparator's window came out at 40 to 70 mV at ct with a 100 ns response (short PMOS pairs with their drain conductance, and a 3:2 width ratio that did not set the offset), far too late for a 1.5 ns upset |

None of these is built. The lag is set by the ramp rate at ct, so a design that meets this case needs about 15 pF at ct and a start-up aid that brings ct near its level within the 300 ns the settling row allows, or a replica gate node with far less capacitance.
