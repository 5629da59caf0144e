# Transmitter carrier outside its window

**Failure.** The carrier that olexa_tx sets at the receiver gates must stay within 40 to 70 mV peak over the settled part of every burst. The tx bench (schematic of olexa_tx with the extracted receiver core, `signoff sim signoff/olexa.toml tx --corner C`) gave the figures below for the design of commit ee67bf4, read at ngspice's default trtol of 7, which damps the tank and reads the carrier low (doc/notes/tx-integration-damping.md). The figures of the design as built, at a converged step, follow the attempts below.

| corner | start (ns) | stop (ns) | carrier min (mV) | carrier max (mV) | frequency (GHz) | current (mA) |
|---|---|---|---|---|---|---|
| tt | 0.45 | 0.69 | 65.4 | 80.0 | 2.46 | 0.66 |
| ss_hot | 0.63 | 1.05 | 34.0 | 58.1 | 2.36 | 0.75 |
| ss_cold | 0.60 | 1.54 | 47.9 | 65.7 | 2.35 | 0.57 |
| ff_cold | 0.30 | 0.61 | 75.8 | 89.4 | 2.56 | 0.58 |
| ff_cold_rhigh | 0.30 | 0.67 | 79.2 | 91.7 | 2.39 | 0.65 |

Start and current meet their rows everywhere. The carrier is too high at tt and at both fast corners and too low at ss_hot.

**Cause.** The tank's resistance is 400 Ohm with the coupled secondary, not the 754 Ohm of the primary alone, and 55 mV at the gates is only 45 mV on each side of the tank. At that swing the NMOS pair is barely nonlinear, so the amplitude moves about 0.5 mV at the gates for each uA of current. Runs with ideal current sources in place of the PMOS sources gave the current for about 55 mV as 320 uA at ff_cold, 360 uA at ff_cold_rhigh, 390 uA at ss_cold, 420 uA at tt and more than 550 uA at ss_hot, where 550 uA does not start at all. The loop starts from a fixed replica current (640 uA with the floor), so it must first travel 50% to 100% of the current, and in that travel it lags the envelope. It has not settled by the end of the 200 ns burst at the fast corners, and it undershoots at ss_hot. A 10 ns bit leaves the integrator 6 ns.

**Attempts, in order.**
1. The complementary cross-coupled pair of the plan, with an NMOS tail. At ss, -40 C, 1.62 V the PMOS pair holds the tank at 0.75 V and the NMOS pair leaves 30 mV for the tail, so the oscillator never sustains. The PMOS threshold is near 1 V at the cold corners. This was replaced by an NMOS pair with grounded sources, fed by PMOS current sources from above.
2. A plain integrator on the detector output, with vctl precharged from a replica. On top of the envelope's own integration the loop drove the tank from 150 mV to zero at tt in 150 ns, and with no noise in transient the oscillation stays dead until the next kick. A floor current of 145 uA a side now keeps ff_cold alive whatever vctl does.
3. Switching the integrator's tail. The tail node's charge pumped vctl by about 3.5 mV per burst, and the 1010 bursts grew to 133 mV.
4. A detector pair DC-coupled to the tank, with the replica on a resistor string. The string's source and sink differed by 0.8 uA, which moved the replica's centre 7 mV from the tank's and the amplitude from 48 to 63 mV a side. The detector is now AC-coupled through 1 pF to the replica's centre. A 50 kOhm bias kept a kick's differential offset for 55 ns, so it is 5 kOhm.
5. The detector tail dumped between bursts. The mirrors, at 1.25 uA into about 150 fF, took 30 to 50 ns to wake, so the loop acted in long bursts only. The detector now runs all the time, and only the output mirrors' gates are cut.
6. Small PMOS diodes on x and y. These put x at 0.55 V, the detector pair in triode, and the loop switched the oscillator off at tt and ss_hot. The diodes are now 16/0.5 in weak inversion, with the centre at half of vdd_tx.
7. The kick drivers on a 1 V follower supply, so that the kick stops following vdd_tx. The kick came late and small, with starts of 4.5 to 5.5 ns at the fast corners.
8. A 40 kOhm resistor in series with the integrating cap (a proportional path). It damps the loop, and ss_hot no longer falls to 6 mV (33 mV now). This is kept.
9. The output mirrors at full ratio with 1 pF and 10 kOhm. The loop rang (43 to 95 mV at tt) and ss_hot died in the long burst.
10. The precharge lowered from 640 to 450 or 510 uA. tt and ss_cold improved (58 to 72 mV and 43 to 60 mV) but ss_hot died in the long burst.
11. A detector tail of 40 uA, for a loop four times as fast. ff_cold and ff_cold_rhigh came inside the window (48 to 64 and 52 to 72 mV), but tt, ss_hot and ss_cold died in the long burst, because the loop cut the current below threshold before the envelope answered.
12. A detector tail of 20 uA, between the two. ss_hot died in the long burst. The tail stays at 10 uA.
13. With the limiter below (second note), the quench of 80 um no longer held the pair at ss_cold: with din low the tank ran at 0.11 V, and the cmti_tx and link_e2e runs there crawled at 13 ps steps past their time-outs. The quench is now 160 um with its PMOS twin, the tank MIM 13 by 13 um.

**Attempts at a converged time step.** Attempts 1 to 13 and the figures above were read at ngspice's default trtol of 7, which damps the tank and read the carrier a third low (doc/notes/tx-integration-damping.md). From here the tx bench runs at trtol 0.25, with the tank MIM at 15.5 by 15.5 um, the restart after a ground step (below) and the limiter of 24 um. Figures are carrier min to max at the gates in mV, one `signoff sim signoff/olexa.toml tx --corner C` run each, outside CI.

| # | change | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|---|---|
| 14 | none (precharge 640 uA) | 66.3 to 94.9 | 53.8 to 78.9 | 60.1 to 82.2 | 79.2 to 107.6 | 81.5 to 100.8 |
| 15 | precharge 506 uA (replica 13 um) | | 49.0 to 58.5 | | | 78.3 to 95.5 |
| 16 | precharge 465 uA (replica 16 um) | | 41.0 to 49.8 | | | 77.2 to 93.6 |
| 17 | detector tail 20 uA, precharge 506 uA | 54.9 to 67.3 | 6.0 to 43.9 | | | 68.9 to 81.9 |
| 18 | detector tail 40 uA, precharge 506 uA | 45.0 to 49.6 | no carrier | | | 64.0 to 73.9 |
| 19 | detector tail 15 uA, precharge 465 uA, quench driver (below) | | 19.4 to 45.8 | | | 70.5 to 86.0 |
| 20 | replica offset 17% smaller (5.8 to 4.8 um), precharge 506 uA, quench driver | 61.1 to 85.1 | 42.6 to 53.8 | | 76.1 to 104.4 | |

As built (all of the above that is marked kept, and the replica offset of the section on ss_hot below), the CI run of commit 744abbc reads the carrier at the gates as 70.6 to 101.9 mV at tt, 54.6 to 74.6 at ss_hot, 65.5 to 89.6 at ss_cold, 80.9 to 110.8 at ff_cold and 91.6 to 117.3 at ff_cold_rhigh, at 2.30 to 2.52 GHz.

A lower precharge takes the first bursts down (the end-to-end run's first burst at ss_cold: 197 mV at 640 uA, 154 at 506 uA, 139 at 465 uA) and the distortion with them, but the fast corners hardly move, and neither does a smaller offset at tt or ff_cold: there the loop is still settling at the end of the 200 ns burst and has not reached its balance. A faster loop brings tt and the fast corners in, but at ss_hot it takes the current below what sustains the carrier after the first burst's overshoot, and the carrier dies in the long burst. Kept: the 465 uA precharge with the quench driver. The loop's gain near balance is small: in the cmti_tx run at tt the detector's and replica's diode nodes differ by 3 mV between no carrier and the carrier near its target, so the error that the integrator sees near balance is a few percent of its tail. What is left is a detector with more gain near balance, or a loop whose gain falls once the carrier has come near its target, together with a precharge that tracks the need.

# Restart after a ground step

**Failure.** In a positive 100 kV/us ground step with din high the carrier stopped and did not come back: dout fell when the receiver's hold released at tt, ss_cold, ff_cold and ff_cold_rhigh (one crossing each, CI run of commit 02bf024).

**Cause.** The barrier draws about 12 mA a side out of pp and pn during the ramp and pulls them to about -1.1 V against gnd_tx (run at tt with pp, pn, vctl and the detector saved, outside CI). The pair cuts off, the tank rings down to exactly zero, and after the ramp pp and pn return to 0.72 V with no differential left: ngspice has no noise, and the next kick would come only at the next rising edge of din. The loop saw almost no error and let vctl drift by 10 mV in 100 ns.

**Fix.** Two NMOS sensors, gates on gnd_tx and sources on pp and pn, conduct only while the tank lies a threshold below gnd_tx; a PMOS mirror raises rs, which falls through a 2.5 uA sink about 10 ns after the tank is back, and k1 is now a NAND of dq and rsb, so the kick fires again as at a din edge. With din low k1 stays high and nothing fires. A run at tt with din high and a positive step (commit 73f56da, outside CI, the diode's current read through a 0 V source in a copy of the run) gives 29.5 uA in the sensors while the tank is below gnd_tx, rd at 0.20 V, rs at the rail within 3 ns, and rs back through 0.98 V 11.5 ns after the step's end, when the kick fires. The positive step with din high then gave no crossing at the four corners (one run each, tank 13 by 13 um, limiter 40 um), and in the CI run of the final design as the datasheet gives.

# Carrier fading after the restart at ss_hot

**Failure.** With the restart and the 465 uA precharge, the positive step with din high still dropped dout at ss_hot (one crossing): the carrier came back at 57 mV at the gates and faded to 14 mV by the hold's release, 163 ns after the step.

**Cause.** The loop's balance at ss_hot lay below what the receiver reads: in the tx bench the long burst at ss_hot was still falling through 41 mV at its end. After a restart the carrier starts lower than a first burst does, and the loop takes it down from there.

**Attempts.** Each a run of `signoff sim signoff/olexa.toml cmti_tx --corner ss_hot --at state=1 --at pol=1`, outside CI.
1. No integration while a restart is pending, so that vctl keeps its setting from before the step: the same fade, 14 mV at the release.
2. The centre divider four times stiffer (l of 24 um): the carrier died 70 ns after the step. The centre's displacement in the step had been raising the balance.
3. The replica offset 20% larger (l of 7 um): 31 mV at the release, still one crossing.
4. The replica offset 72% larger (l of 10 um): no crossing. The tx bench at ss_hot reads 54.6 to 74.6 mV (from 41.0 to 49.6), at tt 70.6 to 101.9 and at ff_cold 80.9 to 110.9 mV, and the end-to-end distortion grows from 1.55 to 1.74 ns at ss_cold and from 1.80 to 1.94 ns at ff_cold_rhigh. Kept, because an upset is a wrong output and the distortion row was missed already.

# Quench late at ss_cold

**Failure.** At a converged step the carrier ran on at full amplitude for 0.9 ns after din fell at ss_cold, and the stop read 1.80 ns there against 0.67 ns at tt.

**Cause.** The quench switch's gate, dinb, came from an inverter of 8 and 4 um driving 160 um of gate, and the switch, whose source and drain sit at the tank's 0.74 V, conducts only with dinb near the rail. At 1.62 V and -40 C the PMOS of that inverter is weak.

**Fix.** The inverter is 24 and 12 um. The stop at ss_cold fell to 1.61 ns and every start by 0.1 ns, and the end-to-end distortion at ss_cold from 2.03 to 1.63 ns at the 506 uA precharge. The sharper edge leaves a ring of 15 to 20 mV at the gates at about 6.5 GHz after the quench at tt, so the stop there reads 0.88 ns against 0.67 ns.

**Mismatch, as built.** The same draw (`signoff sim signoff/olexa.toml tx --corner tt --samples 5 --seed 7`, outside CI, commit 744abbc) gives the carrier at 63.8 to 115.8 mV over the five samples (smallest peaks 63.8 to 78.6 mV, largest 88.6 to 115.8 mV), against 70.6 to 101.9 mV without mismatch. The restart and the larger offset hold on a draw they were not tuned on: `signoff sim signoff/olexa.toml cmti_tx --corner C --at state=1 --at pol=1 --samples 3 --seed 11` gives no crossing in any sample at tt or ss_hot; at ss_hot one sample's hold released 176.8 ns after the step, 7.7 ns before the run's end.

**Mismatch, design of commit ee67bf4.** On a draw that the design was not tuned on (`signoff sim signoff/olexa.toml tx --corner tt --samples 5 --seed 7`, outside CI) the carrier spans 35.5 to 85.1 mV over the five samples (one sample 35.5 to 61.6 mV, another 74.2 to 85.1 mV), against 65.4 to 80.0 mV without mismatch. The loop's reference is the match of the detector pair, the replica pair and the offset string's source and sink, so these need larger devices as well.

**What remains.** The current that the oscillator needs rises about 1 uA/K and with the slow process, so the precharge and the floor should come from a reference that tracks it, such as a constant-gm cell in weak inversion, and the loop then starts within about 15%. Without that, a fast loop kills the oscillation at the corners where the precharge is high and a slow one leaves the fast corners high. The kick's charge should also stop following vdd_tx. The rows tx_vin_min and tx_vin_max stand open with the figures above.

# Gates beyond the rails in a negative ground step with the transmitter

**Failure.** In the cmti_tx bench a negative 100 kV/us step swung gp and gn 0.40 to 1.45 V below vss, against 0.3 V for the bench carrier.

**Cause.** The step's 25 mA through the barrier capacitance returns into pp and pn, and with grounded sources the NMOS pair sinks it by raising pp and pn about 0.35 V above gnd_tx. At 12 mA a side its gain overpowers the quench, so the tank oscillates at 0.4 V or more during the ramp, and the secondary carries it to the gates.

**Fix.** A limiter under the pair (40 um in triode at 0.6 mA, saturated near 2 mA) caps the pair's current, so the step's current lifts pp and pn instead of driving the pair. At tt the excursion fell from 0.40 to 0.11 V with din low and from 1.31 to 0.21 V with din high, and at ss_cold from 0.82 to 0.24 V with din low and from 1.45 to 0.32 V with din high. The last is still 19 mV over the 0.3 V of the row. On a mismatch draw not tuned on (`--samples 3 --seed 7` at ss_cold, negative step, din high, outside CI) it reads 0.293, 0.305 and 0.311 V. There ct sits on its lower clamp at -0.196 V, and the gates swing 0.12 V further, because din rose 20 ns before the step and the first burst after arming is about 270 mV at the gates.

**Second attempt.** The limiter at 24 um, saturated near 1.2 mA, with the restart in place and the tank at 13 by 13 um: the same case at ss_cold read 0.277 V (`signoff sim signoff/olexa.toml cmti_tx --corner ss_cold --at state=1 --at pol=-1`, outside CI), with the same two crossings of F2. The lower precharge of the amplitude attempts above takes the first burst down as well; the CI run of the final design gives the figure at every corner in the datasheet.

# Transmitter stop read 3.3 ns late

**Failure.** The tx bench gave a stop of 3.28 ns at ff_cold_rhigh, while every burst's envelope fell below 10% within 0.6 ns.

**Cause.** The measurement interpolates the envelope between the peaks of consecutive half-cycles. After a quench the tank's residue need not cross zero, so one half-cycle can last 5 ns, and the line from the last large peak to its far peak crossed 10% late.

**Fix.** The line to the next peak is cut at one carrier period (0.42 ns) when reading the stop. A test with a quiet stretch after each burst fails without the cut. The stop at ff_cold_rhigh reads 0.67 ns.

# Model of the transmitter misses the end-to-end delay

**Failure.** The model_e2e_delay row is missed at ss_cold (16.4%) and gives no figure at ss_hot and ff_cold (CI run of commit 02bf024). It is met at tt (14.5%) and ff_cold_rhigh (3.6%).

**Cause.** The model takes the transmitter's carrier from a block run whose loop has settled for 100 ns. In the end-to-end run the first bursts follow the loop's precharge, at two to three times that carrier, and the receiver's falling delay follows the carrier. At ss_hot the block run's fitted burst is still falling, which a delayed pole does not follow (155% misfit). At ff_cold the quench ends the carrier within a few half-cycles, and the stop fit runs to the end of its range.

**Attempts.**
1. The loop's settling in the model: the carrier's level follows settled + (first - settled) exp(-t_int / tau), where t_int is the time the loop has integrated (from 4 ns after each rising edge of din to its fall), fitted by least squares on the settled part of every burst. The transmitter's block run arms on the short pattern at 1230 ns after a quiet microsecond, as the end-to-end runs do, and runs at trtol 1 like them; it drives the held channel and gives the transistors' delays from din to dout too, so the model bench no longer runs the trim for them, and it is a bench of its own (model_e2e) so that the planted fault on the model's rows does not rerun it. Runs of `signoff sim signoff/olexa.toml model_e2e --corner C` on the final transmitter, outside CI: 16.0% at tt, 16.4% at ss_hot, 9.0% at ss_cold. The model's rising delay was 0.3 to 0.5 ns long: one pole from zero does not follow a start in which the kick sets part of the carrier within a half cycle and the envelope grows from there.
2. The kick's share as a third start parameter (0 to 0.9 in tenths), the envelope jumping to that share of the level at the start. Delay, time constant and share trade off on half-cycle peaks, so the tests judge a fitted start on the times at which it reaches 50% and 90% of its level. Then 10.3% at tt, 8.2% at ss_hot, 6.9% at ss_cold, but 16.2% at ff_cold and 20.2% at ff_cold_rhigh, where the model's falling delay is 0.4 to 0.6 ns long. There the carrier at the gates is 117 to 131 mV over the pattern, more than twice the 49 mV step on which the receiver's model takes its parameters, so the row stands on the carrier window (tx_vin_max).
3. A compressed detector law, swing = gain v^2 / (1 + (v / sat)^2), with sat from a second detector step at 140 mV (a copy of the bench with that step, outside CI and not kept). The larger step gave 405 mV of swing at ff_cold and 512 mV at ff_cold_rhigh for 141.7 mV at the gates: no compression at ff_cold, and sat at 1.15 V at ff_cold_rhigh, so the errors stayed (16.3% and 20.8%). The long modelled fall lies past the detector; the baseband, which the model takes as linear, clips on a swing of 400 to 500 mV, and a clipped output falls to the threshold sooner. A baseband with its clip level in the model is the step left.