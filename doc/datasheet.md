# Olexa receive channel datasheet

## 1. Description

Olexa receives on-off-keyed data from DC to 100 Mb/s on a 2.4 GHz carrier through a lumped isolation transformer and gives a CMOS output that drives 1 pF. A replica-biased envelope detector sets its own zero-carrier reference, so the slicing level tracks process, supply and temperature, and a trim sequencer nulls the offset of the whole path after enable. The output holds its state through ground steps of 100 kV/us across the barrier (section 9). The design uses only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 of the SKY130 kit, and the sequencer is built from sky130_fd_sc_hd cells.

The detector, replica and OTA core (`olexa_core`) is drawn and extracted. Each figure below names its source: the extracted core (with the other blocks as schematics with junction areas and estimated wire loads), a schematic, the real-number model or the sequencer's routed layout. Figures marked CI come from the CI run of 2026-12-21 (`.ci/run` on a fresh clone, `signoff run signoff/olexa.toml`); the sweep figures come from `make sweep` of 2026-12-21 on the same design.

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
| en | in | enable, active high; low resets the sequencer and stops every bias current |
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

The table gives the figures at each corner: tt is 1.80 V and 27 C, ss_hot 1.62 V and 125 C with res and cap high, ss_cold 1.62 V and -40 C with res and cap high, ff_cold 1.98 V and -40 C with res and cap low, and ff_cold_rhigh 1.98 V and -40 C with res and cap high. Mismatch figures are the range over 20 fixed-seed samples. The last column gives each figure's source.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | limit | source |
|---|---|---|---|---|---|---|---|
| bit errors, one PRBS7 period | 0 | 0 | 0 | 0 | 0 | 0 | extracted core, CI |
| carrier at the gates (mV) | 49.81 | 49.82 | 49.92 | 49.87 | 49.90 | 47 to 50 | extracted core, CI |
| delay, output rising (ns) | 1.21 | 1.78 | 1.26 | 0.81 | 0.82 | 5 | extracted core, CI |
| delay, output falling (ns) | 1.73 | 2.04 | 2.26 | 1.52 | 2.12 | 5 | extracted core, CI |
| pulse-width distortion (ns) | 0.52 | 0.26 | 1.01 | 0.72 | 1.32 | 1.5 | extracted core, CI |
| bit errors, threshold codes 4 and 8 | 0 | 0 | 0 | 0 | 0 | 0 | extracted core, CI |
| rising delay, codes 4 and 8 (ns) | 1.11 to 1.31 | 1.55 to 2.06 | 1.17 to 1.34 | 0.69 to 0.91 | 0.72 to 0.91 | 5 | extracted core, CI |
| falling delay, codes 4 and 8 (ns) | 1.51 to 2.01 | 1.74 to 2.43 | 2.02 to 2.71 | 1.36 to 1.75 | 1.85 to 2.62 | 5 | extracted core, CI |
| distortion, code 4 (ns) | 0.91 | 0.89 | 1.54 | 1.07 | 1.92 | 1.5 | extracted core, CI |
| distortion, code 8 (ns) | 0.20 | 0.33 | 0.69 | 0.46 | 0.95 | 1.5 | extracted core, CI |
| offset before trim (mV) | -29.3 to 12.4 | -27.4 to 13.7 | -28.2 to 23.9 | -33.4 to 13.2 | not run | ±50 | extracted core, CI, 20 samples |
| residual offset after trim (mV) | -0.91 to 0.84 | -0.90 to 0.68 | -0.83 to 0.94 | -0.88 to 1.44 | not run | ±2 | extracted core, CI, 20 samples |
| replica loop margin (degrees) | 77.3 | 80.1 | 76.3 | 76.5 | 82.3 | ≥ 50 | extracted core, CI |
| DAC reference margin (degrees) | 79.5 | 78.9 | 82.3 | 80.7 | 81.4 | ≥ 50 | schematic (bias block alone), CI |
| enable to ct settled (ns) | 97 | 85 | 197 | 110 | 111 | 300 | extracted core, CI |
| bit errors at 35 mV (stretch) | 0 | 0 | 0 | 0 | 0 | 0 | extracted core, CI |
| supply current (mA) | 1.08 | 0.99 | 0.98 | 1.13 | 1.06 | 3 at tt | extracted core, CI |
| dp with no carrier (V) | 1.19 | 0.90 | 0.97 | 1.44 | 1.29 | none | extracted core, CI |
| model against transistors, worse delay (%) | 5.5 | 3.4 | 5.9 | 4.9 | 5.4 | 15 | model and extracted core, CI |
| model's largest delay, PRBS7 (ns) | 1.78 | 2.08 | 2.40 | 1.60 | 2.14 | 5 | model, CI |
| model's distortion, PRBS7 (ns) | 0.63 | 0.24 | 1.21 | 0.81 | 1.36 | 1.5 | model, CI |
| model bit errors at 200 Mb/s (stretch) | 0 | 0 | 0 | 0 | 0 | 0 | model, CI |

The channel's supply current excludes the sequencer, whose logic is not simulated at transistor level. The routed sequencer draws 68 uA at the slow corner (1.60 V) and 81 uA at the fast corner (1.95 V) at 50 MHz, from the flow's power report (section 11), so the whole receive channel draws about 1.15 mA at tt.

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

The carrier must stay muted until ready, because the search reads the comparator against the replica. The link bench starts it two cycles after ready. The sequencer's self-checking bench drives it with the real-number model (section 10) over offsets across the whole trim range and beyond both ends, all 16 threshold codes, enable dropped at 14 points of the schedule, carrier bursts before ready and carrier bits after it (CI: 0 failures, 59 cycles, no unknown output after reset in Icarus).

### 6.2 Trim DAC

The detector offset has a part that follows the detector's gm times R_L (threshold-voltage mismatch of the pairs) and a part that is flat in millivolts at dp (loads, baseband, slicer). Each step of the 6-bit code therefore has two shares. An NMOS unit sinks current from ct, which returns through the 500 Ohm centre-tap resistor from ctr, so the main pair's gates move against the replica's exactly as a threshold-voltage offset would; two PMOS units into ctr return the same current, so the OTA output current does not change with the code. A PMOS cell of half a unit sources current into dp. At tt the gate share is 0.84 of the step. Every unit takes its current from vref across a poly resistor, so the gate share is a fixed voltage over temperature and follows the detector gain at dp.

The step over the corners, from the trim bench's fit of dp - dn against the code during the search (extracted core, CI), is given below.

| corner | step (mV), 20 samples |
|---|---|
| tt | 1.82 to 1.98 |
| ss_hot | 1.75 to 1.88 |
| ss_cold | 2.34 to 2.62 |
| ff_cold | 2.01 to 2.21 |

The half step is one cell of each share at twice the length and lands at 0.49 to 0.52 of a step at every corner (operating-point design run of the code range on the schematic, outside CI). The largest step error over the code range is 0.09 of a step in the same run.

### 6.3 Trim held across the temperature range

A part trimmed at one end of the temperature range and run at the other keeps its code. The drift bench trims on operating points with the sample's own mismatch, then reads the residual offset with the same code at the far end of the range, and back at the trim temperature the detector output repeats to within 0.1 uV, which shows that both temperatures saw one draw. Its figures (extracted core, CI) are below.

| trim at | read at | residual at the trim temperature (mV) | residual at the far end (mV) | outside 4 mV | shift, mean and spread (mV) |
|---|---|---|---|---|---|
| ss_cold, -40 C | 125 C | -0.83 to 0.95 | -3.10 to 7.18 | 4 of 20 | 0.93, 3.05 |
| ss_hot, 125 C | -40 C | -0.91 to 0.68 | -10.93 to 5.77 | 6 of 20 | -1.30, 4.10 |

The drift is set by the baseband pairs' offset, which is flat but is corrected mostly by the gate share; with the baseband transistors' mismatch removed the spread of the shift falls from 3.0 to 1.1 mV (design runs, doc/notes). The rows that hold the residual within 4 mV at the far end are open after four recorded attempts. Without mismatch the same bench gives the path's common drift from -40 C to 125 C: 1.9 mV at tt, 1.0 mV at ss_cold, 7.2 mV at ff_cold and 5.0 mV at ff_cold_rhigh (design run on the extracted core, outside CI); the ff figure is not traced yet. The seed-1 case that first showed the drift (tt, 1.8 V, `make trim MISMATCH=1 SEED=1`, schematic) finds code 37 at -40 C and 38 at 125 C; held at the other end, the link gives the figures below (`bench/link_held.sp`, outside CI, schematic).

| run | code | errors | rising delay (ns) | falling delay (ns) | distortion (ns) |
|---|---|---|---|---|---|
| -40 C, own trim | 37 | 0 | 0.96 | 1.71 | 0.75 |
| -40 C, 125 C code held | 38 | 0 | 1.03 | 1.58 | 0.55 |
| 125 C, own trim | 38 | 0 | 1.34 | 1.48 | 0.15 |
| 125 C, -40 C code held | 37 | 0 | 1.26 | 1.61 | 0.36 |

The kit models mismatch of nfet_01v8 as a threshold-voltage term only. Current-factor mismatch is therefore in no sample, and the drift figures cover the threshold-voltage part of the offset and the resistors' mismatch alone.

## 7. Threshold

The threshold code thr[3:0] drives its own current cells on dp, outside the 6-bit trim code, so a trim code near either end never cuts the threshold. One step is 2 mV referred to the detector output (1.94 to 1.99 mV over the five corners, model bench levels run, CI); the default is 6 (12 mV). With thr = 0 the idle output is undefined, so 1 is the least usable code. The link is run at codes 4 and 8 as well, which stand for a trim drift of 4 mV either way (section 5). Distortion follows the threshold's share of the detector swing, so it rises as the threshold nears the idle level and as the carrier grows (section 14, amplitude curve).

## 8. Output

dout is the comparator output gated by ready, through a tapered inverter chain that drives 1 pF. dout stays low from enable until ready whatever the comparator does, which the sequencer's bench checks against carrier bursts during the search, and any dout edge between enable and the first carrier counts as an error in the link bench. The comparator's output passes a 0.3 ns delay and a latch before the ready gate; the latch is transparent except while a ground step is flagged (section 9).

## 9. Common-mode transient immunity

A step of the transmitter's ground against the receiver's drives the barrier capacitance's C dV/dt (0.25 pF in the coupler model) through the secondary into the centre tap: 25 uA at 0.1 kV/us and 25 mA at 100 kV/us. The OTA of the bias loop drives the centre tap, so that current returns to it and moves the main and replica gates together rather than against each other. Two source-follower clamps in `olexa_cmr` keep the centre tap and the gates within 0.3 V of the rails at 25 mA, and small copies of them flag a step once the centre tap passes either clamp's onset (about 0.1 V and 1.1 V). The flag closes the output latch within a few hundred picoseconds, ahead of the comparator's own response, which reaches the latch 0.3 ns late. The output then stays at its last value for the step and about 100 ns after the flag falls, while the bias loop brings the centre tap back. A data edge that arrives during a step or the hold is delayed to the end of the hold; in a gate driver the ground step follows the data edge by the driver's own delay, so a held edge costs nothing in use.

The cmti bench trims the receiver as the link bench does, holds the carrier on (output high) or off (output low) from before the step, and ramps the transmitter's ground at the given slew by 1 kV or for 100 ns, whichever is shorter. It counts dout crossings from the step to 200 ns after it, plus one if ready falls, and reads the largest excursion of gp, gn and ct beyond the rails. The table gives its figures at 100 kV/us and 0.1 kV/us (extracted core, `olexa_cmr` schematic, CI).

CMTI_TABLE

The channel holds its output through every fast step at every corner. Slow steps of the positive sign with the output low are still read as carrier: the centre tap ramps at about 6 mV/ns until the loop answers, and the replica gates, behind 500 Ohm and their own gate capacitance, lag it by about 0.25 ns, which is 1 to 2 mV at the gates, against a threshold there of about 1 mV. `make cmti` finds the highest slew without an upset for each state and sign by climbing a grid from 0.01 kV/us to the first upset and bisecting that interval:

CMTI_SEARCH

## 10. Real-number model

The SystemVerilog model (`model/`, one block a file) follows the signal path at the detector-referred level, in millivolts at dp - dn:

| block | equation | parameters |
|---|---|---|
| detector (`olexa_detector_model`) | swing follows GAIN · vin² through one pole, TAU_RISE while rising and TAU_FALL while falling | DET_GAIN, DET_TAU_RISE_NS, DET_TAU_FALL_NS |
| baseband (`olexa_baseband_model`) | one pole on the detector swing, the stage gain divided out | BB_TAU_NS |
| slicer (`olexa_slicer_model`) | trip level OFFSET + STEP · (code - 32 + half/2) + THRESHOLD_STEP · tcode; output after DELAY_RISE or DELAY_FALL | OFFSET_MV, STEP_MV, THRESHOLD_STEP_MV, DELAY_RISE_NS, DELAY_FALL_NS |
| channel (`olexa_rx_model`) | dout = cmp · ready; dp_shift_mv stands for a test current into dp | none |

The detector's pole carries the coupler's envelope response too, because the block run drives the detector through the coupler. The model bench (`bench/model.py`) takes every parameter from block runs at the corner it is given, through sign-off's header and netlist, on the extracted core. A run on operating points finds the trim code as the sequencer does and reads the trip level, the trim step (codes 24 to 40) and the threshold step (code 6). A carrier step of 25 ns into the channel held at that code gives the detector's gain and its two time constants, fitted to dp - dn after a mean over one carrier period. The baseband and the slicer with its buffer, driven with the recorded dp and dn, give the baseband pole and the slicer's delay from the crossing of its own trip level to dout at half supply. A 16-bit pattern (runs of seven, three, two and one of either level) through the whole channel with its cosimulated sequencer gives the reference delays, and the model with the sequencer's RTL then runs the same bits, one PRBS7 period at 100 Mb/s and one at 200 Mb/s.

The parameters that the CI run took at each corner are given below.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|---|
| trim code found on operating points / by the sequencer | 33 / 33 | 32 / 32 | 31 / 31 | 34 / 34 | 33 / 33 |
| carrier at the gates (mV) | 49.53 | 49.46 | 49.53 | 49.66 | 49.65 |
| detector swing (mV) | 35.6 | 26.8 | 58.5 | 49.4 | 64.1 |
| DET_GAIN (mV per mV²) | 0.0145 | 0.0109 | 0.0238 | 0.0200 | 0.0260 |
| DET_TAU_RISE_NS | 0.84 | 1.00 | 0.76 | 0.66 | 0.88 |
| DET_TAU_FALL_NS | 0.83 | 0.98 | 0.72 | 0.65 | 0.85 |
| baseband gain | 15.0 | 12.6 | 15.4 | 14.1 | 17.1 |
| BB_TAU_NS | 0.126 | 0.172 | 0.134 | 0.094 | 0.113 |
| OFFSET_MV (trip level at code 32) | -2.28 | -1.10 | 0.12 | -5.65 | -4.37 |
| STEP_MV | 1.87 | 1.79 | 2.41 | 2.05 | 2.56 |
| THRESHOLD_STEP_MV | 1.96 | 1.99 | 1.98 | 1.95 | 1.94 |
| DELAY_RISE_NS | 0.60 | 1.02 | 0.86 | 0.47 | 0.45 |
| DELAY_FALL_NS | 0.81 | 1.13 | 1.08 | 0.58 | 0.57 |

The model's agreement with the transistors, and its own figures, are given below (CI).

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | limit |
|---|---|---|---|---|---|---|
| transistors, 16 bits, rising / falling delay (ns) | 1.21 / 1.72 | 1.78 / 2.04 | 1.26 / 2.26 | 0.81 / 1.52 | 0.82 / 2.11 | 5 |
| model, 16 bits, rising / falling delay (ns) | 1.14 / 1.78 | 1.84 / 2.08 | 1.19 / 2.40 | 0.79 / 1.60 | 0.78 / 2.14 | none |
| delay error, worse edge (%) | 5.5 | 3.4 | 5.9 | 4.9 | 5.4 | 15 |
| model, PRBS7 at 100 Mb/s, largest delay (ns) | 1.78 | 2.08 | 2.40 | 1.60 | 2.14 | 5 |
| model, PRBS7 at 100 Mb/s, distortion (ns) | 0.63 | 0.24 | 1.21 | 0.81 | 1.36 | 1.5 |
| model, PRBS7 at 200 Mb/s, bit errors | 0 | 0 | 0 | 0 | 0 | 0 (stretch) |

The model's falling delay at ss_cold, the case where a model without the detector's pole came out 25 to 40% short, is within 6% (2.40 against 2.26 ns) of the transistors. The planted slip in the slicer's tail mirror (a tenth of its current) moves the slicer's falling delay from 0.81 to 2.50 ns at tt, and the model's distortion with it, from 0.63 to 1.97 ns, past the 1.5 ns row; the model followed the faulted transistors within 3.5% (design run, outside CI).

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

Detector-output noise is an estimate from a `.noise` run: ngspice has no periodic noise analysis, and its devices are silent in a transient, so no link run contains it. The noise bench holds the channel at code 32 with the default threshold, with the coupler's primary in its 50 Ohm source, and integrates the noise at dp - dn from 1 MHz to 5 GHz (`signoff sim signoff/olexa.toml noise --corner tt,ss_hot,ss_cold,ff_cold,ff_cold_rhigh`, extracted core, 2026-12-21; no row reads it, so CI does not run it). The estimate is 1.21 mV rms at tt, 1.39 at ss_hot, 1.30 at ss_cold, 1.15 at ff_cold and 1.32 at ff_cold_rhigh, against the 12 mV default threshold and 24 to 64 mV of swing.

## 13. Drawn core

The core is drawn by `layout/olexa_core.py` (klayout.db) and signed off by its own configuration, which runs DRC in KLayout and Magic, LVS by netgen and capacitance extraction, and the replica loop's phase margin on the extracted core at tt, ss_hot and ff_cold.

The core's sign-off run in CI gave the figures below. The channel's runs, on the same extraction with the fingers joined, gave loop margins within 0.1 degree of these.

| item | value |
|---|---|
| size | 86.75 um by 93.43 um (8105 um2 by LVS) |
| DRC, KLayout and Magic | clean |
| LVS, netgen | match |
| wiring capacitance added by the extraction | 594 fF |
| replica loop margin on Magic's extraction, tt, ss_hot, ff_cold (degrees) | 77.3, 80.0, 76.5 |
| planted layout fault (main drains strapped to the replica's drain line) | caught by LVS |

The four detector devices are split into 5 um fingers in two rows of common-centroid units with dummies at both ends, with their cascodes beside them. The two loads and the reference segments are one interdigitated array of identical segments, and the OTA input pair is interdigitated. The channel's configuration simulates Magic's extraction with each transistor's fingers joined into one device (`layout/merge_fingers.py`), which keeps every wiring capacitor and runs 2.5 times faster.

![Drawn core](olexa_core_layout.png)

## 14. Curves

The curves from the CI run are drawn by `doc/plots.py` from its data files, on the extracted core.

![PRBS7 at tt](link_tt.png)

![Trim search and test ramp at tt](trim_tt.png)

![Replica loop gain at the five corners](loop_gain.png)

![Centre tap after enable at the five corners](startup.png)

![Model against the transistors at tt and ss_cold](model_agreement.png)

The sweep curves are drawn by `doc/sweep_plots.py` from `doc/sweep/temperature.csv` and `doc/sweep/amplitude.csv`, written by `make sweep` (`python3 bench/sweep.py -j 8`, 28 points, extracted core, 16 min on 8 cores). Every point received its PRBS7 period without error. Over temperature at 49 mV the worst delay is 1.91 ns at tt and 2.28 ns at ss and 1.62 V, the distortion at most 1.01 ns, and the supply current 0.98 to 1.12 mA. Against carrier amplitude the distortion stays within 1.5 ns from 42 to 63 mV at ss_cold and ss_hot; at 35 mV and ss_hot, where the 13.8 mV swing barely clears the 12 mV threshold, it reaches 2.22 ns with a 3.58 ns rising delay, and at 70 mV and ss_cold it reaches 1.73 ns.

![Link over temperature](sweep_temperature.png)

![Link over carrier amplitude](sweep_amplitude.png)

## 15. Limitations

- The trim drift rows are open: a part trimmed at one end of the range can carry up to about 11 mV of residual offset to the other end (section 6.3). Re-enable after a large temperature change.
- At threshold code 4 the distortion is over 1.5 ns at ss_cold and ff_cold_rhigh (section 5); codes 6 and 8 hold at every corner.
- Distortion exceeds 1.5 ns at 35 mV and ss_hot and at 70 mV and ss_cold (section 14); the specified carrier is 49 mV.
- Current-factor mismatch is not modelled by the kit for nfet_01v8 (section 6.3).
- Ground steps of about 0.1 kV/us with a positive sign and the output low upset the output, and at ss_hot the same slew of negative sign upsets a high output (section 9). Fast steps are held.
- The clamp and event block (`olexa_cmr`) is simulated as a schematic with estimated wire loads; it is not drawn yet.
- The sequencer's power is the flow's estimate with default activity, not a simulated workload, and the routed netlist is checked by the flow's own steps only.
- dp with no carrier falls to about 0.9 V at ss_hot, below the 1.0 V target of the plan; the baseband input keeps about 50 mV above its need with the carrier on.
