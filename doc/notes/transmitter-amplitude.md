# Transmitter carrier outside its window at the fast and hot corners

**Failure.** The carrier that olexa_tx sets at the receiver gates must stay within 40 to 70 mV peak over the settled part of every burst. As built, the tx bench (schematic of olexa_tx, extracted core of the receiver, `signoff sim signoff/olexa.toml tx --corner C`) gives these figures.

| corner | start (ns) | stop (ns) | carrier min (mV) | carrier max (mV) | frequency (GHz) | current (mA) |
|---|---|---|---|---|---|---|
| tt | 0.45 | 0.93 | 58.3 | 72.7 | 2.42 | 0.61 |
| ss_hot | 0.63 | 1.24 | 5.6 | 55.0 | 2.32 | 0.71 |
| ss_cold | 0.62 | 2.12 | 40.9 | 58.7 | 2.32 | 0.52 |
| ff_cold | 0.35 | 0.63 | 72.5 | 84.1 | 2.53 | 0.53 |
| ff_cold_rhigh | 0.31 | 0.63 | 73.2 | 89.5 | 2.34 | 0.59 |

Start and current meet their rows everywhere. The carrier window is missed at four corners: above 70 mV at tt and at both fast corners, and at ss_hot the long burst's amplitude is still falling through 6 mV when the window opens at 450 ns.

**Cause.** The tank's resistance is 400 Ohm with the coupled secondary, not the 754 Ohm of the primary alone, and 55 mV at the gates is only 45 mV on each side of the tank. At that swing the NMOS pair is barely nonlinear, so the amplitude changes by about 0.55 mV at the gates for each uA of current (48 to 109 mV for 400 to 500 uA at tt). The current that gives 55 mV ranges from 330 uA (ff, -40 C) to 515 uA (ss, 125 C). The integrator that holds the current runs only from 4 ns after din rises to its fall. A 10 ns bit leaves it 6 ns, and the short bursts are set mostly by the kick, whose charge follows vdd_tx. The 200 ns burst that should settle the loop starts 40% to 200% off the target, because the replica's precharge is a fixed current. The loop then overshoots, and at ss_hot it is still undershooting when the window opens.

**Attempts, in order.**
1. The complementary cross-coupled pair of the plan, with an NMOS tail. At ss, -40 C, 1.62 V the PMOS pair holds the tank at 0.75 V and the NMOS pair leaves 30 mV for the tail, so the oscillator never sustains. The PMOS devices' threshold is near 1 V at the cold corners. This topology was replaced by an NMOS pair with grounded sources, fed by PMOS current sources from above.
2. A plain integrator on the detector output, with vctl precharged from a replica. Integrating on top of the envelope's own integration, the loop drove the tank from 150 mV to zero at tt in 150 ns. With no noise in transient the oscillation stays dead until the next kick. A floor current (145 uA each side) now keeps the cold corners oscillating whatever vctl does.
3. Switching the integrator's tail. The tail node's charge pumped vctl by about 3.5 mV per burst, and the 1010 bursts grew to 133 mV. The tail was then kept running and the hold was moved to the outputs.
4. A detector pair DC-coupled to the tank, with the replica on a resistor string. The string's source and sink differed by 0.8 uA, which moved the replica's centre 7 mV from the tank's and the amplitude from 48 to 63 mV per side. The detector is now AC-coupled through 1 pF to the same centre as the replica. Its 50 kOhm bias kept a kick's differential offset for 55 ns, so it is now 5 kOhm.
5. The tail dumped between bursts. The mirrors, at 1.25 uA into about 150 fF, took 30 to 50 ns to wake, so the loop acted in long bursts only and the short bursts drifted 10 to 20 mV above them. The detector now runs all the time, and only the output mirrors' gates are cut.
6. Small PMOS diodes on x and y. These put x at 0.55 V, so the detector pair sat in triode and the loop switched the oscillator off at tt and ss_hot. The diodes are now 16/0.5 in weak inversion, with cm at half of vdd_tx.
7. The kick drivers on a 1 V follower supply, so that the kick stops following vdd_tx. The kick came late and small (start 4.5 to 5.5 ns at the fast corners), and this was set aside.

**What remains.** The loop needs a precharge that tracks the current the oscillator needs. That current rises about 1 uA/K, plus a process share, so a constant-gm reference in weak inversion fits it, and the loop would then start within about 10%. The kick also needs a charge that does not follow the supply. Each is a block of its own, with its start-up shown. The rows tx_vin_min and tx_vin_max stand open with the figures above. The end-to-end rows are measured with this transmitter.
