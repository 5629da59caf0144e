# Olexa receive channel datasheet

## 1. Description

Olexa receives on-off-keyed data from DC to 100 Mb/s on a 2.4 GHz carrier through a lumped isolation transformer and gives a CMOS output that drives 1 pF. A replica-biased envelope detector sets its own zero-carrier reference, so the slicing level tracks process, supply and temperature, and a trim sequencer nulls the offset of the whole path after enable. The output holds its state through ground steps of 100 kV/us across the barrier in every one of the 20 cases simulated, with the bench carrier and with the transmitter (sections 5, 9 and 16). The matching transmitter (`olexa_tx`, section 15) keys an LC oscillator on the coupler's primary with din, and the channel end to end receives every bit of PRBS7 at every corner (section 16), though its carrier window and the end-to-end distortion are still open. The design uses only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 of the SKY130 kit, and the sequencer is built from sky130_fd_sc_hd cells.

The detector, replica and OTA core (`olexa_core`) is drawn and extracted. Each figure below names its source: the extracted core (with the other blocks as schematics with junction areas and estimated wire loads), a schematic, the real-number model or the sequencer's routed layout. Figures marked CI come from the CI run of 2026-12-22 (`.ci/run` on a fresh clone of commit 530038d, `signoff run signoff/olexa.toml`). The sweep and noise figures come from runs of 2026-12-21 on commit 09575f4, the design before the OTA drove the centre tap.

## 2. Block diagram

The signal path is on the top line, the bias loop and the centre-tap clamp below it.

```
 carrier ─50Ω─┐ coupler ┌─gp─► main pair ─dp──► baseband ──► slicer ──► delay ─► latch ─► buffer ─► dout (1 pF)
 (bench,      │ k 0.6   ├─ct◄─┬── OTA ◄── tap ◄─ dn ◄─ replica pair     ▲ trim and   ▲ hold     ▲ ready
  on gnd_tx)  │ Q 10    └─gn─►│   └─500Ω─ctr (replica gates)            │ threshold  │
                              └─ clamps, event (olexa_cmr) ─── event ─────────────────┘
              trim DAC, gate share (floating, ctr to ct)   trim sequencer ◄─ cmp, clk, en, thr[3:0]
```

## 3. Pins

The top level `olexa_rx` has the pins below.

| pin | direction | function |
|---|---|---|
| gp, gn | in | coupler secondary, detector gates |
| ct | out | coupler centre tap, gate bias of the main pair, driven by the bias loop's OTA and clamped |
| ibias | in | 10 uA bias current into the pin |
| vref | in | 1.2 V reference for the DAC step; draws no DC current |
| clk | in | 50 MHz sequencer clock |
| en | in | enable, active high; low resets the sequencer and stops every bias current. Raise it only once vdd is within 1.62 to 1.98 V and clk runs (section 6.1) |
| thr0 to thr3 | in | threshold code, 2 mV a step referred to the detector output |
| dout | out | data output, high while carrier is present; held low until ready |
| ready | out | trim done |
| dp_test | analog | detector output, for test only; leave open |
| vdd, vss | supply | 1.62 to 1.98 V |

## 4. Operating conditions

The channel is specified over the conditions below.

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| carrier | 2.4 GHz, 49 mV peak differential at gp, gn (35 mV as a stretch goal) |
| data rate | DC to 100 Mb/s |
| bias current | 10 uA |
| reference | 1.2 V |
| clock | 50 MHz |
| output load | 1 pF |

## 5. Characteristics

The table gives the figures at each corner: tt is 1.80 V and 27 C, ss_hot 1.62 V and 125 C with res and cap high, ss_cold 1.62 V and -40 C with res and cap high, ff_cold 1.98 V and -40 C with res and cap low, and ff_cold_rhigh 1.98 V and -40 C with res and cap high. Mismatch figures are the range over 20 fixed-seed samples. The rows at threshold codes 4 and 8 run a 29-bit pattern that holds the longest runs of PRBS7 with an isolated bit after each (within 3 ps of PRBS7 at every corner), the others one PRBS7 period. The last column gives each figure's source.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | limit | source |
|---|---|---|---|---|---|---|---|
| bit errors, one PRBS7 period | 0 | 0 | 0 | 0 | 0 | 0 | extracted core, CI run of 2026-12-22 (commit 530038d) |
| carrier at the gates (mV) | 49.85 | 49.79 | 49.86 | 49.86 | 49.83 | 47 to 50 | extracted core, CI run of 2026-12-22 (commit 530038d) |
| delay, output rising (ns) | 1.71 | 2.69 | 2.22 | 1.19 | 1.27 | 5 | extracted core, CI run of 2026-12-22 (commit 530038d) |
| delay, output falling (ns) | 2.21 | 2.87 | 2.97 | 1.69 | 2.14 | 5 | extracted core, CI run of 2026-12-22 (commit 530038d) |
| pulse-width distortion (ns) | 0.50 | 0.19 | 0.75 | 0.51 | 0.88 | 1.5 | extracted core, CI run of 2026-12-22 (commit 530038d) |
| bit errors, threshold codes 4 and 8 | 0 | 0 | 0 | 0 | 0 | 0 | extracted core, 29-bit pattern, CI run of 2026-12-22 (commit 530038d) |
| rising delay, codes 4 and 8 (ns) | 1.59 to 1.83 | 2.43 to 3.01 | 2.14 to 2.29 | 1.06 to 1.26 | 1.16 to 1.34 | 5 | extracted core, 29-bit pattern, CI run of 2026-12-22 (commit 530038d) |
| falling delay, codes 4 and 8 (ns) | 1.99 to 2.48 | 2.56 to 3.27 | 2.80 to 3.20 | 1.55 to 1.86 | 1.98 to 2.34 | 5 | extracted core, 29-bit pattern, CI run of 2026-12-22 (commit 530038d) |
| distortion, code 4 (ns) | 0.89 | 0.84 | 1.06 | 0.81 | 1.18 | 1.5 | extracted core, 29-bit pattern, CI run of 2026-12-22 (commit 530038d) |
| distortion, code 8 (ns) | 0.16 | 0.45 | 0.52 | 0.29 | 0.64 | 1.5 | extracted core, 29-bit pattern, CI run of 2026-12-22 (commit 530038d) |
| offset before trim (mV) | -22.5 to 9.0 | -20.6 to 9.8 | -29.9 to 15.4 | -25.9 to 8.8 | not run | ±50 | extracted core, CI run of 2026-12-22 (commit 530038d), 20 samples |
| residual offset after trim (mV) | -0.82 to 0.88 | -0.83 to 0.95 | -1.17 to 1.06 | -0.89 to 0.87 | not run | ±2 | extracted core, CI run of 2026-12-22 (commit 530038d), 20 samples |
| replica loop margin (degrees) | 62.1 | 66.1 | 55.1 | 59.0 | 55.4 | ≥ 50 | extracted core, CI run of 2026-12-22 (commit 530038d) |
| DAC reference margin (degrees) | 79.5 | 78.9 | 82.3 | 80.7 | 81.4 | ≥ 50 | schematic (bias block alone), CI run of 2026-12-22 (commit 530038d) |
| enable to ct settled (ns) | 196 | 187 | 203 | 186 | 186 | 300 | extracted core, CI run of 2026-12-22 (commit 530038d) |
| replica current over twice ib_ref | 1.023 | 1.020 | 1.006 | 1.058 | 1.048 | 0.9 to 1.1 | extracted core, CI run of 2026-12-22 (commit 530038d) |
| bit errors at 35 mV (stretch) | 0 | 0 | 0 | 0 | 0 | 0 | extracted core, CI run of 2026-12-22 (commit 530038d) |
| supply current (mA) | 1.10 | 1.00 | 1.01 | 1.16 | 1.09 | 3 at tt | extracted core, CI run of 2026-12-22 (commit 530038d) |
| dp with no carrier (V) | 1.22 | 0.95 | 0.98 | 1.48 | 1.33 | none | extracted core, CI run of 2026-12-22 (commit 530038d) |
| output held through a 100 kV/us ground step (cases of 4) | 4 | 4 | 4 | 4 | 4 | 4 | extracted core, `olexa_cmr` schematic, CI run of 2026-12-22 (commit 530038d) |
| largest excursion of gp, gn, ct beyond the rails, 0.1 and 100 kV/us (V) | 0.232 | 0.276 | 0.248 | 0.186 | 0.190 | 0.3 | extracted core, `olexa_cmr` schematic, CI run of 2026-12-22 (commit 530038d) |
| model against transistors, worse delay (%) | 4.8 | 1.1 | 4.7 | 5.7 | 6.7 | 15 | model and extracted core, CI run of 2026-12-22 (commit 530038d) |
| model's largest delay, PRBS7 (ns) | 2.21 | 2.84 | 3.02 | 1.71 | 2.17 | 5 | model, CI run of 2026-12-22 (commit 530038d) |
| model's distortion, PRBS7 (ns) | 0.58 | 0.17 | 0.91 | 0.59 | 0.98 | 1.5 | model, CI run of 2026-12-22 (commit 530038d) |
| model bit errors at 200 Mb/s (stretch) | 0 | 0 | 0 | 0 | 0 | 0 | model, CI run of 2026-12-22 (commit 530038d) |

In the 35 mV row at ss_hot the carrier only just reaches the default threshold: whether it is received depends on where the trim lands within its step, and some parts receive no bit there (section 17).

The channel's supply current excludes the sequencer, whose logic is not simulated at transistor level. The routed sequencer draws 68 uA at the slow corner (1.60 V) and 81 uA at the fast corner (1.95 V) at 50 MHz, from the flow's power report (section 11), so the whole receive channel draws about 1.18 mA at tt.

The bias loop was also run at ff, 125 C, 1.98 V with resistors and capacitors low, where the thresholds are lowest and the OTA and the clamps stray furthest from their typical currents: ct settles in 162 ns and the replica current is 1.080 of twice ib_ref (project rows loop_settling_ff_hot and replica_current_ff_hot, CI run of 2026-12-22, commit 530038d). The startup bench runs the whole channel with its codes held as the sequencer holds them while the loop settles (code 32, half step and threshold off, ready low) and reads ct's final level 2 us after enable. At the 17 crossings of tt, ss and ff with -40 and 125 C and 1.62 and 1.98 V, passives against transistors among them, ct settles in 162 to 203 ns and the replica current is 1.006 to 1.080 of twice ib_ref (extracted core, `bench/sim.py startup`, outside CI, commit 73925cf).

## 6. Trim

### 6.1 Enable and schedule

While en is low, every bias current is off, ct is held at vss, the trim code is 32 with the half step off, and dout and ready are low. After en rises the sequencer synchronises it through two flops and then runs the schedule below, counted in clock cycles from the synchronised enable (cycle 0 is the third rising clock edge after en).

| cycle | event |
|---|---|
| 0 to 15 | bias loop and DAC reference settle, code 32 |
| 16 to 51 | successive approximation, six cycles a bit, comparator sampled through two flops |
| 52 | last bit decided |
| 54 | trim code, threshold code and half step loaded |
| 56 | ready rises (59 cycles after en) |

en must rise only once vdd is within 1.62 to 1.98 V and clk runs. The sequencer keeps the code that it finds until en falls, so a trim made while vdd is still rising stays wrong at the full supply, and en must not be tied to vdd or raised by a controller during power-up. The carrier must stay muted until ready, because the search reads the comparator against the replica. The link bench starts it two cycles after ready. The sequencer's self-checking bench drives it with the real-number model (section 10) over offsets across the whole trim range and beyond both ends, all 16 threshold codes, enable dropped at 14 points of the schedule, carrier bursts before ready and carrier bits after it (CI: 0 failures, 59 cycles, no unknown output after reset in Icarus).

### 6.2 Trim DAC

The detector offset has a part that follows the detector's gm times R_L (threshold-voltage mismatch of the pairs) and a part that is flat in millivolts at dp (loads, baseband, slicer). Each step of the 6-bit code therefore has two shares. The gate share is a floating current from ctr to ct through the 500 Ohm centre-tap resistor. NMOS units sink it from ct and PMOS relief units (two for each NMOS unit) source it into ctr, so the main pair's gates sit below the replica's as a threshold-voltage offset would set them. The OTA drives ct, not ctr, and carries none of this current, so its output current does not change with the code. A PMOS cell of half a unit sources current into dp. At tt the gate share is 0.84 of the step. Every unit takes its current from vref across a poly resistor, so the gate share is a fixed voltage over temperature and follows the detector gain at dp.

The step over the corners, from the trim bench's fit of dp - dn against the code during the search (extracted core, CI run of 2026-12-22, commit 530038d), is given below.

| corner | step (mV), 20 samples |
|---|---|
| tt | 1.66 to 1.88 |
| ss_hot | 1.61 to 1.79 |
| ss_cold | 2.26 to 2.59 |
| ff_cold | 1.65 to 1.99 |

The half step is one cell of each share at twice the length and lands at 0.49 to 0.52 of a step at every corner (operating-point design run of the code range on the schematic, outside CI). The largest step error over the code range is 0.09 of a step in the same run. That run was made on the design before the OTA drove the centre tap (commit 09575f4).

### 6.3 Trim held across the temperature range

A part trimmed at one end of the temperature range and run at the other keeps its code. The drift bench trims on operating points with the sample's own mismatch, then reads the residual offset with the same code at the far end of the range, and back at the trim temperature the detector output repeats to within 0.1 uV, which shows that both temperatures saw one draw. Its figures (extracted core, CI run of 2026-12-22, commit 530038d) are below. The drift deck expands `olexa_cmr` ahead of the baseband, so the device added there in this design shifted the baseband's mismatch draws: these samples are another draw than those of earlier runs (3 and 8 of 20 outside 4 mV in the CI run of commit ba01f18).

| trim at | read at | residual at the trim temperature (mV) | residual at the far end (mV) | outside 4 mV | shift, mean and spread (mV) |
|---|---|---|---|---|---|
| ss_cold, -40 C | 125 C | -1.14 to 1.51 | -4.21 to 5.38 | 2 of 20 | 0.48, 2.27 |
| ss_hot, 125 C | -40 C | -0.81 to 0.78 | -6.34 to 4.57 | 4 of 20 | -0.55, 3.26 |

The drift is set by the baseband pairs' offset, which is flat but is corrected mostly by the gate share; with the baseband transistors' mismatch removed the spread of the shift falls from 3.0 to 1.1 mV (design runs, doc/notes). The rows that hold the residual within 4 mV at the far end are open after four recorded attempts. Without mismatch the same bench gives the path's common drift from -40 C to 125 C: 1.9 mV at tt, 1.0 mV at ss_cold, 7.2 mV at ff_cold and 5.0 mV at ff_cold_rhigh (design run on the extracted core, outside CI); the ff figure is not traced yet. These design runs and the seed-1 runs below were made on the design before the OTA drove the centre tap (commit 09575f4). The seed-1 case that first showed the drift (tt, 1.8 V, `make trim MISMATCH=1 SEED=1`, schematic) finds code 37 at -40 C and 38 at 125 C; held at the other end, the link gives the figures below (`bench/link_held.sp`, outside CI, schematic).

| run | code | errors | rising delay (ns) | falling delay (ns) | distortion (ns) |
|---|---|---|---|---|---|
| -40 C, own trim | 37 | 0 | 0.96 | 1.71 | 0.75 |
| -40 C, 125 C code held | 38 | 0 | 1.03 | 1.58 | 0.55 |
| 125 C, own trim | 38 | 0 | 1.34 | 1.48 | 0.15 |
| 125 C, -40 C code held | 37 | 0 | 1.26 | 1.61 | 0.36 |

The kit models mismatch of nfet_01v8 as a threshold-voltage term only. Current-factor mismatch is therefore in no sample, and the drift figures cover the threshold-voltage part of the offset and the resistors' mismatch alone.

## 7. Threshold

The threshold code thr[3:0] drives its own current cells on dp, outside the 6-bit trim code, so a trim code near either end never cuts the threshold. One step is 2 mV referred to the detector output (1.93 to 1.99 mV over the five corners, model bench levels run, CI); the default is 6 (12 mV). With thr = 0 the idle output is undefined, so 1 is the least usable code. The link is run at codes 4 and 8 as well, which stand for a trim drift of 4 mV either way (section 5). Distortion follows the threshold's share of the detector swing, so it rises as the threshold nears the idle level and as the carrier grows (section 14, amplitude curve).

## 8. Output

dout is the comparator output gated by ready, through a tapered inverter chain that drives 1 pF. dout stays low from enable until ready whatever the comparator does, which the sequencer's bench checks against carrier bursts during the search, and any dout edge between enable and the first carrier counts as an error in the link bench. The comparator's output passes a 0.3 ns delay and a latch before the ready gate; the latch is transparent except while a ground step is flagged (section 9).

## 9. Common-mode transient immunity

A step of the transmitter's ground against the receiver's drives the barrier capacitance's C dV/dt (0.25 pF in the coupler model) through the secondary into the centre tap: 25 uA at 0.1 kV/us and 25 mA at 100 kV/us. The OTA of the bias loop drives the centre tap, so that current returns to it and moves the main and replica gates together rather than against each other. Two source-follower clamps in `olexa_cmr` keep the centre tap and the gates within 0.3 V of the rails at 25 mA. Each clamp's gate is a diode of the clamp's own kind, so its onset follows the threshold over process and temperature as ct's level does, and the clamps take under 1 uA at ct's level at every crossing of the operating range. Small copies of them flag a step once the centre tap falls below 0.1 to 0.2 V or rises above 0.9 to 1.3 V, depending on the corner. The flag closes the output latch within a few hundred picoseconds, ahead of the comparator's own response, which reaches the latch 0.3 ns late. The output then stays at its last value for the step and about 100 ns after the flag falls, while the bias loop brings the centre tap back. A data edge that arrives during a step or the hold is delayed to the end of the hold; in a gate driver the ground step follows the data edge by the driver's own delay, so a held edge costs nothing in use.

The cmti bench trims the receiver as the link bench does, holds the carrier on (output high) or off (output low) from before the step, and ramps the transmitter's ground at the given slew by 1 kV or for 100 ns, whichever is shorter. It counts dout crossings from the step to 175 ns after the ramp ends, plus one if ready falls, and reads the largest excursion of gp, gn and ct beyond the rails. The window must outlast the hold's last release, so that an output that goes wrong when the latch opens is counted. The bench prints that margin, and the project row cmti_window holds it at 10 ns or more (17.0 ns at ss_hot, where the hold releases 158 ns after the ramp; extracted core, CI run of 2026-12-22, commit 530038d). The table gives the output crossings at 100 kV/us and 0.1 kV/us and, where the output was held, the hold time counted from the step's start (extracted core, `olexa_cmr` schematic, CI run of 2026-12-22, commit 530038d). The largest excursion beyond the rails is in section 5.

| slew (kV/us) | output | step | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|---|---|---|
| 100 | low | positive | 0, held 118 ns | 0, held 167 ns | 0, held 138 ns | 0, held 86 ns | 0, held 139 ns |
| 100 | low | negative | 0, held 114 ns | 0, held 164 ns | 0, held 134 ns | 0, held 83 ns | 0, held 135 ns |
| 100 | high | positive | 0, held 119 ns | 0, held 167 ns | 0, held 138 ns | 0, held 86 ns | 0, held 139 ns |
| 100 | high | negative | 0, held 114 ns | 0, held 164 ns | 0, held 134 ns | 0, held 83 ns | 0, held 135 ns |
| 0.1 | low | positive | 2 | 4 | 2 | 2 | 2 |
| 0.1 | low | negative | 0 | 0 | 2 | 0 | 2 |
| 0.1 | high | positive | 0 | 2 | 2 | 0 | 0 |
| 0.1 | high | negative | 0 | 4 | 0 | 0 | 0 |

The channel holds its output through every one of the 20 fast steps over the five corners. The hold still releases a fixed time after the flag ends (finding F2), so it holds only because the bias loop brings the centre tap back before the release: with the OTA's tail at three times ib_ota at every corner, and the upper flag tap set so that the flag lasts until ct is back after a positive step at ff_cold (doc/notes/bias-loop-fast-hot.md). Slow steps are still read as carrier in 10 of the 20 cases: the centre tap ramps at about 6 mV/ns until the loop answers, and the replica gates, behind 500 Ohm and their own gate capacitance, lag it by about 0.25 ns, which is 1 to 2 mV at the gates, against a threshold there of about 1 mV. `make cmti` finds the highest slew without an upset for each state and sign by climbing a grid from 0.01 kV/us to the first upset and bisecting that interval. The table gives its results at the typical corner and at the two cold corners, on the design before the bias loop's mirrors and the clamp gates changed (commit ad9f04d); they were not run again.

| corner | output low, positive | output low, negative | output high, positive | output high, negative |
|---|---|---|---|---|
| tt, 27 C, 1.80 V | 0.059 | 0.21 | 0.11 | 0.10 |
| ss_cold, -40 C, 1.62 V | 0.035 | 0.19 | 0.055 | 0.064 |
| ff_cold, -40 C, 1.98 V | 0.069 | 0.093 | 0.14 | 0.080 |

Each figure is the highest slew that held in kV/us; the first upset lies within 8% above it. The search stops at the first upset. Fast steps are held again by the clamp and the hold (every 100 kV/us case of the table above, and every 200 kV/us case at tt), while steps in between can still upset (at tt a positive 10 kV/us step with the output low, and 1 kV/us held for 200 ns in either state and sign, which moves the centre tap too little for the event followers), so these figures mark where upsets begin, not the fastest step the channel survives. The runs (`make cmti CORNER=tt`, `CORNER=ss TEMP=-40 VDD=1.62` and `CORNER=ff TEMP=-40 VDD=1.98`, 2026-12-21, commit ad9f04d, before the bias loop's mirrors and the clamp gates changed) are outside CI.

## 10. Real-number model

The SystemVerilog model (`model/`, one block a file) follows the signal path at the detector-referred level, in millivolts at dp - dn:

| block | equation | parameters |
|---|---|---|
| detector (`olexa_detector_model`) | swing follows GAIN · vin² through one pole, TAU_RISE while rising and TAU_FALL while falling | DET_GAIN, DET_TAU_RISE_NS, DET_TAU_FALL_NS |
| baseband (`olexa_baseband_model`) | one pole on the detector swing, the stage gain divided out | BB_TAU_NS |
| slicer (`olexa_slicer_model`) | trip level OFFSET + STEP · (code - 32 + half/2) + THRESHOLD_STEP · tcode; output after DELAY_RISE or DELAY_FALL | OFFSET_MV, STEP_MV, THRESHOLD_STEP_MV, DELAY_RISE_NS, DELAY_FALL_NS |
| channel (`olexa_rx_model`) | dout = cmp · ready; dp_shift_mv stands for a test current into dp | none |
| transmitter (`olexa_tx_model`) | the loop's level is VIN + (VIN0 - VIN) exp(-t_int / TAU_LOOP), where t_int is the time the loop has integrated (from BLANK after each rising din edge to its fall); after START from a rising din the carrier jumps to KICK times the level and follows one pole to it (TAU_RISE), and after STOP from a falling one it falls to zero through TAU_FALL | TX_VIN_MV, TX_VIN0_MV, TX_TAU_LOOP_NS, TX_BLANK_NS, TX_START_NS, TX_TAU_RISE_NS, TX_KICK, TX_STOP_NS, TX_TAU_FALL_NS |

The detector's pole carries the coupler's envelope response too, because the block run drives the detector through the coupler. The model bench (`bench/model.py`) takes every parameter from block runs at the corner it is given, through sign-off's header and netlist, on the extracted core. A run on operating points finds the trim code as the sequencer does and reads the trip level, the trim step (codes 24 to 40) and the threshold step (code 6). A carrier step of 25 ns into the channel held at that code gives the detector's gain and its two time constants, fitted to dp - dn after a mean over one carrier period. The baseband and the slicer with its buffer, driven with the recorded dp and dn, give the baseband pole and the slicer's delay from the crossing of its own trip level to dout at half supply. A 16-bit pattern (runs of seven, three, two and one of either level) through the whole channel with its cosimulated sequencer gives the reference delays, and the model with the sequencer's RTL then runs the same bits, one PRBS7 period at 100 Mb/s and one at 200 Mb/s.

The transmitter's parameters come from the model_e2e bench, a bench of its own so that the planted fault on the model's rows does not rerun it. It repeats the receiver's block runs for the model's parameters, then runs the transmitter into the coupler and the held channel: enabled at 20 ns, armed at 1230 ns by the same 16-bit pattern on din as the end-to-end runs, at ngspice's trtol of 1 as they are. The envelope is the peak of |gp - gn| in each half cycle. The loop's level is fitted by least squares on the part of every burst from 3 ns after din rises, against the loop's integrating time, and the start (with the kick's share, on a grid of tenths) and the stop on the peaks from 0.5 ns before to 6 ns after each edge, all edges at once. The same run gives the transistors' delays from din to dout, read from 1200 ns, and the model runs the pattern with the transmitter model in front of the receiver's. The row model_e2e_delay holds the worse of the two delays within 15%: 9.8% at tt, 5.1% at ss_hot, 7.5% at ss_cold, 19.2% at ff_cold and 19.4% at ff_cold_rhigh (model and schematic of olexa_tx with the extracted core, CI run of 2026-12-22, commit 530038d). At ff_cold and ff_cold_rhigh the carrier is more than twice the 49 mV step on which the receiver's detector is fitted, and the model's falling delay runs long there (doc/notes/transmitter-amplitude.md).

The parameters that the CI run of 2026-12-22 (commit 530038d) took at each corner are given below. The slicer's delays include the output buffer's 0.3 ns data delay.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|---|
| trim code found on operating points / by the sequencer | 32 / 32 | 31 / 31 | 31 / 31 | 34 / 34 | 33 / 33 |
| carrier at the gates (mV) | 49.49 | 49.41 | 49.72 | 49.63 | 49.68 |
| detector swing (mV) | 33.2 | 24.8 | 57.6 | 42.2 | 56.6 |
| DET_GAIN (mV per mV²) | 0.0135 | 0.0102 | 0.0233 | 0.0171 | 0.0229 |
| DET_TAU_RISE_NS | 0.78 | 0.98 | 0.69 | 0.62 | 0.77 |
| DET_TAU_FALL_NS | 0.77 | 0.97 | 0.67 | 0.61 | 0.76 |
| baseband gain | 15.0 | 13.8 | 16.2 | 14.6 | 19.1 |
| BB_TAU_NS | 0.126 | 0.171 | 0.136 | 0.096 | 0.117 |
| OFFSET_MV (trip level at code 32) | -1.28 | 0.21 | 2.28 | -4.54 | -2.43 |
| STEP_MV | 1.77 | 1.70 | 2.41 | 1.86 | 2.37 |
| THRESHOLD_STEP_MV | 1.96 | 1.99 | 1.99 | 1.94 | 1.94 |
| DELAY_RISE_NS | 1.11 | 1.84 | 1.76 | 0.76 | 0.82 |
| DELAY_FALL_NS | 1.29 | 1.94 | 1.92 | 0.88 | 0.95 |

The model's agreement with the transistors, and its own figures, are given below (CI run of 2026-12-22, commit 530038d).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | limit |
|---|---|---|---|---|---|---|
| transistors, 16 bits, rising / falling delay (ns) | 1.71 / 2.20 | 2.69 / 2.87 | 2.22 / 2.97 | 1.19 / 1.69 | 1.27 / 2.14 | 5 |
| model, 16 bits, rising / falling delay (ns) | 1.63 / 2.21 | 2.67 / 2.84 | 2.12 / 3.02 | 1.12 / 1.71 | 1.19 / 2.17 | none |
| delay error, worse edge (%) | 4.8 | 1.1 | 4.7 | 5.7 | 6.7 | 15 |
| model, PRBS7 at 100 Mb/s, largest delay (ns) | 2.21 | 2.84 | 3.02 | 1.71 | 2.17 | 5 |
| model, PRBS7 at 100 Mb/s, distortion (ns) | 0.58 | 0.17 | 0.91 | 0.59 | 0.98 | 1.5 |
| model, PRBS7 at 200 Mb/s, bit errors | 0 | 0 | 0 | 0 | 0 | 0 (stretch) |

The model's falling delay at ss_cold, the case where a model without the detector's pole came out 25 to 40% short, is within 2% (3.02 against 2.97 ns) of the transistors. The planted slip in the slicer's tail mirror (a tenth of its current) moves the slicer's falling delay from 0.81 to 2.50 ns at tt, and the model's distortion with it, from 0.63 to 1.97 ns, past the 1.5 ns row; the model followed the faulted transistors within 3.5% (design run outside CI, on the design before the OTA drove the centre tap).

## 11. Sequencer implementation

The trim sequencer (`rtl/olexa_trim.sv`) goes through the stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, `flow/`) at 50 MHz, timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate on cell and net delays. The figures of the CI run's flow bench are below.

| figure | value |
|---|---|
| setup slack, slow / fast corner (ns) | 13.90 / 15.31 |
| hold slack, slow / fast corner (ns) | 0.41 / 0.20 |
| routing and antenna violations | 0 |
| cells, fill and tap excluded | 141 |
| core area (um2) | 4504 |
| power at 50 MHz, slow / fast corner (mW) | 0.109 / 0.158 |
| supply current at 50 MHz, slow / fast corner (uA) | 68 / 81 |

The power comes from the flow's own report with OpenSTA's default activity (inputs toggling 0.1 times a clock period), no simulated workload; about half of it is in the clock tree.

## 12. Noise

Detector-output noise is an estimate from a `.noise` run: ngspice has no periodic noise analysis, and its devices are silent in a transient, so no link run contains it. The noise bench holds the channel at code 32 with the default threshold, with the coupler's primary in its 50 Ohm source, and integrates the noise at dp - dn from 1 MHz to 5 GHz (`signoff sim signoff/olexa.toml noise --corner tt,ss_hot,ss_cold,ff_cold,ff_cold_rhigh`, extracted core). No row reads it, so CI does not run it. These figures come from the design before the OTA drove the centre tap (2026-12-21, commit 09575f4), and the noise bench was not rerun on the present design. The estimate was 1.21 mV rms at tt, 1.39 at ss_hot, 1.30 at ss_cold, 1.15 at ff_cold and 1.32 at ff_cold_rhigh, against the 12 mV default threshold and 24 to 64 mV of swing.

## 13. Drawn core

The core is drawn by `layout/olexa_core.py` (klayout.db) and signed off by its own configuration, which runs DRC in KLayout and Magic, LVS by netgen and capacitance extraction, and the replica loop's phase margin on the extracted core at tt, ss_hot and ff_cold.

The OTA's output devices, XM8 and XM10, drain onto ct. Its tail mirror and the cascode-bias source (XM5, XM6, XM17) share one PMOS row at 0.5 um, and its mirror load (XM9, XM10) is one NMOS row of eight 4 um fingers at 0.5 um with the diode's fingers first and a shared source between the two devices. The core's sign-off in the CI run of 2026-12-22, commit 530038d, gave the figures below.

| item | value |
|---|---|
| size | 8105 um2 by LVS |
| DRC, KLayout and Magic | clean |
| LVS, netgen | match |
| wiring capacitance added by the extraction | 584 fF |
| replica loop margin on Magic's extraction, tt, ss_hot, ff_cold (degrees) | 62.1, 66.2, 59.0 |
| planted layout fault (main drains strapped to the replica's drain line) | caught by LVS |

The four detector devices are split into 5 um fingers in two rows of common-centroid units with dummies at both ends, with their cascodes beside them. The two loads and the reference segments are one interdigitated array of identical segments, and the OTA input pair is interdigitated. The channel's configuration simulates Magic's extraction with each transistor's fingers joined into one device (`layout/merge_fingers.py`), which keeps every wiring capacitor and runs 2.5 times faster.

![Drawn core](olexa_core_layout.png)

## 14. Curves

The curves from the CI run of 2026-12-22, commit 530038d, are drawn by `doc/plots.py` from its data files, on the extracted core.

![PRBS7 at tt](link_tt.png)

![Trim search and test ramp at tt](trim_tt.png)

![Replica loop gain at the five corners](loop_gain.png)

![Centre tap after enable at the five corners and at ff, 125 C, 1.98 V](startup.png)

![Model against the transistors at tt and ss_cold](model_agreement.png)

![Ground step of 1 kV at 100 kV/us, tt](cmti_tt.png)

The sweep curves are drawn by `doc/sweep_plots.py` from `doc/sweep/temperature.csv` and `doc/sweep/amplitude.csv`, written by `make sweep` (`python3 bench/sweep.py -j 8`, 28 points, extracted core, 16 min on 8 cores). The sweep ran on the design before the OTA drove the centre tap (commit 09575f4) and was not rerun. Every point received its PRBS7 period without error. Over temperature at 49 mV the worst delay is 1.91 ns at tt and 2.28 ns at ss and 1.62 V, the distortion at most 1.01 ns, and the supply current 0.98 to 1.12 mA. Against carrier amplitude the distortion stays within 1.5 ns from 42 to 63 mV at ss_cold and ss_hot; at 35 mV and ss_hot, where the 13.8 mV swing barely clears the 12 mV threshold, it reaches 2.22 ns with a 3.58 ns rising delay, and at 70 mV and ss_cold it reaches 1.73 ns.

![Link over temperature](sweep_temperature.png)

![Link over carrier amplitude](sweep_amplitude.png)

## 15. Transmitter

`olexa_tx` drives the coupler's primary (pp, pn) as the inductor of an LC oscillator and keys the carrier with din. An NMOS cross-coupled pair is fed from above by two pairs of PMOS current sources: a fixed floor of 145 uA a side, and a loop share set by vctl. A 0.48 pF MIM capacitor (15.5 by 15.5 um) across the tank sets 2.30 to 2.52 GHz with the primary's 5 nH and the devices. While din is low a switch of 160 um across the tank holds pp and pn together and the current keeps flowing, so the tank's common mode moves only by what the oscillation itself shifts, and the barrier capacitance carries almost no common-mode charge into the receiver at a data edge. The switch conducts only with its gate near the rail, because its source and drain sit at the tank's 0.7 V, so its gate comes from an inverter of 24 and 12 um on din; at ss_cold the stop fell from 1.80 to 1.61 ns with it (doc/notes/transmitter-amplitude.md). At each rising edge the switch opens and two MIM capacitors of 47 fF take opposite 50 ps edges into pp and pn, which starts the oscillation within a cycle. ngspice has no device noise, and silicon starts from noise at an unknown time, so this kick is what makes the start a design figure. A limiter of 24 um under the pair, in triode in normal use, caps its current near 1.2 mA, so that a negative ground step lifts pp and pn instead of driving the pair into oscillation against the quench. A positive ground step draws the barrier's current out of pp and pn and pulls them about 1 V below gnd_tx, which cuts the pair off and empties the tank; two small NMOS sensors with their gates on gnd_tx see it, and about 10 ns after the tank is back the kick fires again, as at a din edge (doc/notes/transmitter-amplitude.md).

The amplitude loop compares a detector pair, AC-coupled to the tank through 1 pF, with a replica pair whose gates sit above and below the same centre by 10 uA through a poly resistor. Both pairs share one tail in weak inversion, so the split of its current balances near a tank amplitude of 1.4 times that offset. Their difference drives vctl through 40 kOhm into 0.5 pF (a proportional and an integral path) from 4 ns after din rises until it falls, and vctl holds between bursts. From enable until the first rising edge of din, vctl is set from a replica of the loop share, for 465 uA in all. The oscillator runs from vdd_tx at 1.62 V and -40 C because nothing is stacked under the pair but the limiter. A complementary pair, as first planned, leaves 30 mV for its tail there (doc/notes/transmitter-amplitude.md).

The pins are in the table below.

| pin | direction | function |
|---|---|---|
| din | in | data, CMOS on vdd_tx; high sends carrier |
| en_tx | in | enable, active high; low stops every current |
| ibias_tx | in | 10 uA bias current into the pin |
| pp, pn | out | coupler primary |
| vdd_tx, gnd_tx | supply | 1.62 to 1.98 V, the transmitter die's own |

The transmitter and the receiver are separate dies, so their corners need not agree. The transmitter's carrier window at the receiver gates (40 to 70 mV at its own corners) is meant to fall inside the receiver's tested range (35 to 70 mV, section 5), which covers every crossed pair. As built the window's upper edge is missed at every corner, as the table shows. din must stay low from enable until the receiver's ready has risen, because the receiver trims with the transmitter silent. The transmitter must be enabled at least 300 ns before its first burst, so that its bias and vctl settle. Its common mode falls from vdd_tx to about 0.7 V once at enable.

The table gives the transmitter's figures from the tx bench (a 200 ns burst from 300 ns, then 1010 at 100 Mb/s, into the coupler loaded by the receiver with its code held at midscale), run at ngspice's trtol of 0.25, within 1% of a run with the step held to 5 ps (doc/notes/tx-integration-damping.md). The source is the schematic of olexa_tx with the extracted receiver core, in the CI run of 2026-12-22, commit 530038d. Start is din 50% to the gate envelope's 50% of its settled level, and stop is din 50% to the envelope below 10%. The carrier is the smallest and largest peak of gp - gn from 3 ns after din rises to its fall, over the bursts that end after 450 ns.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | limit |
|---|---|---|---|---|---|---|
| start (ns) | 0.42 | 0.53 | 0.56 | 0.29 | 0.28 | 1.5 |
| stop (ns) | 0.87 | 0.81 | 1.61 | 0.80 | 0.88 | |
| carrier at the gates, min (mV) | 70.6 | 54.5 | 65.5 | 81.1 | 91.6 | 40 |
| carrier at the gates, max (mV) | 101.9 | 74.6 | 89.5 | 111.0 | 117.4 | 70 |
| frequency (GHz) | 2.41 | 2.30 | 2.30 | 2.52 | 2.33 | |
| supply current, 100 Mb/s, half ones (mA) | 0.59 | 0.66 | 0.54 | 0.54 | 0.62 | 1.5 |

![Transmitter start and quench at tt](tx_tt.png)

The carrier runs above the window at every corner. At tt and the fast corners the amplitude loop is still settling at the end of the 200 ns burst: it starts from its precharge of 465 uA, its gain near balance is small, and faster loops took the current below what sustains the carrier at ss_hot (twenty recorded attempts, doc/notes/transmitter-amplitude.md). The replica offset is set high enough that after a restart the carrier holds at ss_hot, which lifts the whole window. With mismatch the carrier spreads further: the same five samples of a fixed-seed draw at tt (`signoff sim signoff/olexa.toml tx --corner tt --samples 5 --seed 7`, outside CI, on commit 744abbc) give 63.8 to 115.8 mV, against 70.6 to 101.9 mV without mismatch. The stop is slowest at ss_cold, where the quench switch has the least gate drive, and after the quench the secondary rings for about 1 ns at about 6.5 GHz and 10 to 20 mV, which sets the stop at tt and ff_cold_rhigh.

## 16. Channel end to end

`spice/olexa_link.spice` joins the transmitter, the coupler and the receiver. The link_e2e bench holds din low through the trim and then sends one PRBS7 period at 100 Mb/s on din from 1230 ns, 40 ns after ready. Delays run from din's 50% point to dout's. The figures come from the transmitter's schematic with the extracted receiver core, in the CI run of 2026-12-22, commit 530038d, at the trtol of 1 that the cosimulated sequencer sets, which reads the carrier about 5% low.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | limit |
|---|---|---|---|---|---|---|
| bit errors | 0 | 0 | 0 | 0 | 0 | 0 |
| rising delay, worst (ns) | 1.94 | 3.07 | 2.69 | 1.36 | 1.42 | 5 |
| falling delay, worst (ns) | 3.42 | 4.21 | 4.37 | 2.55 | 3.14 | 5 |
| pulse-width distortion, worst (ns) | 1.52 | 1.17 | 1.73 | 1.27 | 1.76 | 1.5 |
| first burst after arming, largest peak at the gates (mV) | 147 | 97 | 140 | 182 | 150 | |
| transmitter current (mA) | 0.59 | 0.67 | 0.51 | 0.53 | 0.61 | |

Every bit is received and both delays hold, but the distortion misses its row at tt, ss_cold and ff_cold_rhigh. The carrier that the transmitter sets runs above the receiver's tested range, most of all in the first bursts after the loop is armed, and the receiver's falling delay grows with the carrier (section 14).

The cmti_tx bench applies the ground step of section 9 with the transmitter in place of the bench carrier, gnd_tx under the whole transmitter, at 100 kV/us. din rises 20 ns before the step in the cases with din high, so the step meets the first burst after arming. The table gives the output crossings and the largest excursion of gp, gn or ct beyond the rails over the four cases (din low and high, either sign) at each corner, from the same CI run.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | limit |
|---|---|---|---|---|---|---|
| cases with an output crossing | 0 of 4 | 0 of 4 | 0 of 4 | 0 of 4 | 0 of 4 | 0 |
| gates beyond the rails (V) | 0.204 | 0.225 | 0.201 | 0.176 | 0.167 | 0.3 |

Every case holds, the negative step with din high at ss_cold among them, which dropped the output before the bias loop's mirrors changed (section 9). In a positive step the carrier stops while pp and pn are pulled below gnd_tx and restarts about 10 ns after the step (section 15). On draws of three mismatch samples that the design was not tuned on (`signoff sim signoff/olexa.toml cmti_tx --corner C --at state=1 --at pol=1 --samples 3 --seed 11`, outside CI, on commit 744abbc) the positive step with din high gives no crossing at tt or ss_hot; at ss_hot the receiver's hold released as late as 176.8 ns after the step in one sample, 7.7 ns before the run's end.

## 17. Limitations

- The trim drift rows are open. At the slow corners, where the rows are run, a part trimmed at one end of the range carries up to about 10 mV of residual offset to the other end over the 20-sample draws run so far (6.3 mV on the draw of the last CI run, 10.1 mV on the draw before it, section 6.3). At the fast corner the path's common drift (section 6.3) adds to the mismatch share, so a part trimmed at -40 C and run at 125 C can have its idle level pass the default threshold; dout then reads carrier with none, and no data is received until en is raised again. The channel must be enabled again after such a change of temperature.
- Distortion exceeds 1.5 ns at 35 mV and ss_hot and at 70 mV and ss_cold in the sweep (section 14), and the 35 mV case at ss_hot gives 2.30 ns with a rising delay of 4.45 ns (extracted core, CI run of commit 6fe1d13). At ss_hot a 35 mV carrier only just reaches the default threshold, so whether it is received depends on where the trim lands within its step, and some parts receive no bit at 35 mV there. The specified carrier is 49 mV.
- Current-factor mismatch is not modelled by the kit for nfet_01v8 (section 6.3).
- Ground steps of 0.1 kV/us upset the output in 10 of the 20 cases over the five corners, among them the positive step with the output low at every corner (section 9). At 100 kV/us the output holds in every case, but the hold still releases a fixed time after the flag, so it relies on the bias loop bringing the centre tap back in time; on one of three mismatch samples at ss_hot the release came 6.8 ns before the end of the bench's upset window (section 9). Between the two, a positive 10 kV/us step with the output low and a 1 kV/us step held for 200 ns upset the output at tt (outside CI, section 9).
- The transmitter's carrier runs above its window at every corner (up to 117 mV at the gates at ff_cold_rhigh), and with it the end-to-end distortion misses its row at tt, ss_cold and ff_cold_rhigh and the model's end-to-end delay misses by 19% at ff_cold and ff_cold_rhigh (sections 10, 15 and 16).
- The transmitter's figures depend on the simulator's time step: at ngspice's default trtol of 7, Gear integration read the carrier a third low and the frequency 7% low. The tx bench runs at 0.25 and the end-to-end decks at 1 (doc/notes/tx-integration-damping.md).
- CI took 131.9 CPU-minutes in the last run (commit 6fe1d13), against a budget of 200. The machine's speed has varied by up to 1.6 times between runs, and at the slowest speed seen this CI would come near the budget (README).
- The clamp and event block (`olexa_cmr`) is simulated as a schematic with estimated wire loads; it is not drawn yet.
- The transmitter (`olexa_tx`) is simulated as a schematic with estimated wire loads; it is not drawn yet.
- The sequencer's power is the flow's estimate with default activity, not a simulated workload, and the routed netlist is checked by the flow's own steps only.
- dp with no carrier falls to 0.95 V at ss_hot (CI), below the 1.0 V target of the plan. On the design before the bias loop's mirrors changed, with dp at 0.91 V, the baseband input kept about 50 mV above its need with the carrier on; that margin was not read again.
