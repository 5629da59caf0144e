# Clamp and output hold for fast ground steps

**Failure.** A 1 kV step at 100 kV/us drives 25 mA into the centre tap for 10 ns. Without a clamp ct rose to 2.8 V or fell to -1.45 V (the drain junctions at the centre tap were all that held it), and with the output low dout went high 0.6 ns into the step and stayed high for about 80 ns.

**Cause.** Three things, found one after the other on the cmti bench at tt (schematic of the new block, extracted core):

1. The detector answers a common-mode jump of the gates at once. dp fell from 1.19 V to 0.45 V within 60 ps and the comparator flipped 0.27 ns after the step began. The first event detector (copies of the clamp followers loaded by 200k) rose only after 0.46 ns and the hold after 0.6 ns, so the latch closed on the wrong value.
2. The clamp followers' gates were kicked from 0.52 V to 1.18 V through the 400 um devices' own gate capacitance, so the upper clamp conducted late and ct still reached 2.1 to 2.4 V. The 120k divider had 0.8 pF on each gate at first, and with 4 pF on a 480k divider the gates had not settled 1.2 us after enable.
3. ct pulled the replica gates (ctr) along through the 500 Ohm centre-tap resistor to 1.4 to 1.75 V. The OTA, slewing about 2 pF with its 40 uA tail, took 50 to 60 ns to bring them back, so the output was still wrong when a 50 ns hold released it.

**Fix.**

1. The detector's comparator output reaches the output latch through four small inverters (about 0.3 ns at tt), and the event copies are four times wider with a 60k load. At tt the hold now closes 0.15 ns before the delayed data arrives.
2. 4 pF on each clamp gate and a 120k divider (15 uA), so that the gates settle within a microsecond of enable and move by less than 0.1 V in the step.
3. The OTA now drives ct itself (doc/notes/cmti-centre-tap-drive.md), so the step's current returns to the OTA and main and replica gates move together. The hold stays asserted for about 60 ns after the event ends.

The clamp taps were also moved: with the PMOS clamp's gate at 0.47 V, its leakage at ss_hot was 1.1 uA, which through the 500 Ohm resistor was 0.57 mV at the main gates. Once the OTA drove ct that current no longer crossed the resistor, and the final taps (0.6 V and 0.45 V at 1.8 V, about 1/3 and 1/4 of vdd) keep every leakage below 0.5 uA. On the extracted core at tt the four 100 kV/us cases then held the output for 70 ns with no crossing, and gp, gn and ct stayed within 0.25 V of the rails (run `signoff sim signoff/olexa.toml cmti --corner tt` outside CI).
