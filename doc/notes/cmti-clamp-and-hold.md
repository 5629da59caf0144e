# Clamp and output hold for fast ground steps

**Failure.** A 1 kV step at 100 kV/us drives 25 mA into the centre tap for 10 ns. Without a clamp ct rose to 2.8 V or fell to -1.45 V (the drain junctions at the centre tap were all that held it), and with the output low dout went high 0.6 ns into the step and stayed high for about 80 ns.

**Cause.** Six things, found one after the other on the cmti bench (extracted core, `olexa_cmr` and `olexa_buf` as schematics):

1. The detector answers a common-mode jump of the gates at once. dp fell from 1.19 V to 0.45 V within 60 ps and the comparator flipped 0.27 ns into the step, while the first event detector (copies of the clamp followers loaded by 200k) rose after 0.46 ns and the hold after 0.6 ns, so the latch closed on the wrong value.
2. The clamp followers' gates were kicked from 0.52 V to 1.18 V through the devices' own gate capacitance, so the upper clamp conducted late and ct still reached 2.1 to 2.4 V.
3. ct pulled the replica gates (ctr) along through the 500 Ohm centre-tap resistor to 1.4 to 1.75 V, and the OTA took 50 to 60 ns to bring them back, so the output was still wrong when a 50 ns hold released it.
4. With the clamps' gates on one 120k divider switched at its top, both gates start at vss after enable. The PMOS clamp, its gate at vss, then sank current from ct until its 4 pF charged, which gave a tail of about 150 ns in the start-up at ss_hot (311 ns to settle against the 300 ns row).
5. The gates sit 47 mV below ct while 12.5 mA flows in each secondary half, so with ct clamped at -0.24 V the gates reached -0.35 V at ss_cold.
6. A PMOS clamp of 800 um in a well of its own on ct held the positive side, but its well capacitance on the OTA's output slowed the start-up at ss_cold to 321 ns.
7. Steps of 10 kV/us (2.5 mA) were carried by the clamps without an event: the copies of the clamp followers, on the clamps' own gate taps and at 1/50 to 1/75 of their width, did not pull their 20k loads past the logic threshold, and the output upset with no hold.

**Fix.**

1. The comparator's output reaches the output latch through four small inverters (about 0.3 ns at tt), and the event copies are wider (16 um) with a 20k load. At tt the latch closes ahead of the delayed data.
2. 4 pF on each clamp gate.
3. The OTA now drives ct (doc/notes/cmti-centre-tap-drive.md), so the step's current returns to the OTA and main and replica gates move together, and the hold lasts about 100 ns after the event ends.
4. Each clamp gate has its own 120k divider, switched at the end that keeps its clamp off while disabled (vcl rests at vss, vcu at vdd). Start-up at ss_hot is back to 110 ns.
5. The NMOS clamp is 1200 um with its gate at 10/24 of vdd, so ct stays near -0.19 V at 25 mA and the gates within 0.3 V of vss at ss_cold.
6. The PMOS clamp (800 um) sits in the vdd well and its gate is at 4/24 of vdd, which makes up for the body effect. Start-up at ss_cold is 240 ns, and it leaks 0.74 uA at ss_hot, which returns to the OTA like any current at ct.
7. The event followers are 32 um on taps two steps of the dividers nearer ct's level (2/24 and 12/24 of vdd). In a current sweep at ct the event now rises at 0.25 to 0.5 mA sunk from ct and at 0.75 mA (tt, ss_hot) to 2 mA (ff_cold) pushed into it. A negative 10 kV/us step is now held at tt; a positive one is flagged, but 0.6 ns into the ramp, after the replica's lag has already flipped the comparator, so it still upsets (open, with the slow steps).

On a second mismatch draw (`signoff sim signoff/olexa.toml cmti --corner tt --samples 4 --seed 7 --at state=0 --at pol=1 --at slew_kvus=100`, outside CI) the four samples held the output for 102 to 119 ns with no crossing.

Each fix was checked on the cases that showed the failure (`signoff sim signoff/olexa.toml cmti --corner C --at state=S --at pol=P --at slew_kvus=100` and the startup bench, outside CI). The figures of the design at every corner are in the CI run recorded in the README.

Later the clamp gates moved from these dividers onto diodes of the clamps' own kind, because fixed fractions of vdd let the followers conduct into ct at ff, 125 C, 1.98 V (doc/notes/bias-loop-fast-hot.md).
