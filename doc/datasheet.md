# Olexa receive channel datasheet

## 1. Description

Olexa receives on-off-keyed data from DC to 100 Mb/s on a 2.4 GHz carrier through a lumped isolation transformer and gives a CMOS output that drives 1 pF. A replica-biased envelope detector sets its own zero-carrier reference, so the slicing level tracks process, supply and temperature, and a trim sequencer nulls the offset of the whole path after enable. The design uses only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 of the SKY130 kit.

The detector, replica and OTA core (`olexa_core`) is drawn and extracted. Every transistor figure below comes from the CI run of 2026-12-21 with the extracted core and the other blocks as schematics with junction areas and estimated wire loads, unless another run is named.

## 2. Block diagram

The signal path is on the top line and the bias loop below it.

```
 carrier ─50Ω─┐ coupler ┌─gp─► main pair ─dp──► baseband ──► slicer ──► buffer ─► dout (1 pF)
 (bench)      │ k 0.6   ├─ct◄─500Ω─ctr─┐  dn──►  2 stages     ▲ trim DAC, dp share ▲ ready
              │ Q 10    └─gn─►  ▲      │  ▲                   │ threshold cells    │
                                │   OTA ◄┴─ replica pair ─dn  trim sequencer ◄─ cmp, clk, en, thr[3:0]
              trim DAC, gate share (sinks from ct, relief into ctr)   vref ─► DAC step reference
```

## 3. Pins

The top level `olexa_rx` has the pins below.

| pin | direction | function |
|---|---|---|
| gp, gn | in | coupler secondary, detector gates |
| ct | out | coupler centre tap, gate bias of the main pair |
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

The table gives the figures of the CI run at each corner: tt is 1.80 V and 27 C, ss_hot 1.62 V and 125 C with res and cap high, ss_cold 1.62 V and -40 C with res and cap high, ff_cold 1.98 V and -40 C with res and cap low, and ff_cold_rhigh 1.98 V and -40 C with res and cap high. Mismatch figures are the range over 20 fixed-seed samples. Every figure comes from runs with the extracted core, except the DAC reference margin, whose bench holds the bias block alone.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_cold_rhigh | limit |
|---|---|---|---|---|---|---|
| bit errors, one PRBS7 period | 0 | 0 | 0 | 0 | 0 | 0 |
| carrier at the gates (mV) | 49.81 | 49.82 | 49.92 | 49.87 | 49.90 | 47 to 50 |
| delay, output rising (ns) | 1.21 | 1.78 | 1.26 | 0.81 | 0.82 | 5 |
| delay, output falling (ns) | 1.73 | 2.03 | 2.26 | 1.52 | 2.12 | 5 |
| pulse-width distortion (ns) | 0.52 | 0.26 | 1.01 | 0.72 | 1.32 | 1.5 |
| bit errors, threshold codes 4 and 8 | 0 | 0 | 0 | 0 | 0 | 0 |
| rising delay, codes 4 and 8 (ns) | 1.11 to 1.31 | 1.55 to 2.06 | 1.17 to 1.34 | 0.69 to 0.91 | 0.72 to 0.91 | 5 |
| falling delay, codes 4 and 8 (ns) | 1.51 to 2.01 | 1.74 to 2.43 | 2.02 to 2.71 | 1.36 to 1.75 | 1.85 to 2.62 | 5 |
| distortion, code 4 (ns) | 0.91 | 0.89 | 1.54 | 1.07 | 1.92 | 1.5 |
| distortion, code 8 (ns) | 0.20 | 0.33 | 0.69 | 0.46 | 0.95 | 1.5 |
| offset before trim (mV) | -29.3 to 12.4 | -27.4 to 13.7 | -28.2 to 23.9 | -33.4 to 13.2 | not run | ±50 |
| residual offset after trim (mV) | -0.91 to 0.84 | -0.90 to 0.68 | -0.83 to 0.94 | -0.88 to 1.44 | not run | ±2 |
| replica loop margin (degrees) | 77.3 | 80.1 | 76.3 | 76.5 | 82.3 | ≥ 50 |
| DAC reference margin (degrees) | 79.5 | 78.9 | 82.3 | 80.7 | 81.4 | ≥ 50 |
| enable to ct settled (ns) | 97 | 85 | 197 | 110 | 111 | 300 |
| bit errors at 35 mV (stretch) | 0 | 0 | 0 | 0 | 0 | 0 |
| replica loop unity gain (MHz) | 33.8 | 31.7 | 26.7 | 36.2 | 42.3 | none |
| supply current (mA) | 1.08 | 0.99 | 0.98 | 1.13 | 1.06 | 3 at tt |
| dp with no carrier (V) | 1.19 | 0.90 | 0.97 | 1.44 | 1.29 | none |

Detector-output noise is an estimate from a `.noise` run (`make noise`, tt, design run on the first cut's schematic, outside CI): 1.5 mV rms at dp - dn from 1 MHz to 5 GHz, against the 12 mV default threshold. ngspice's devices are silent in a transient, so no link run contains it. The estimate has not been repeated on the extracted core.

The supply current excludes the sequencer, whose logic is not simulated at transistor level; its share will be taken from the flow's power report once the flow is run.

## 6. Operation

### 6.1 Enable and trim

While en is low, every bias current is off, ct is held at vss, the trim code is 32 with the half step off, and dout and ready are low. After en rises the sequencer synchronises it through two flops and then runs the schedule below, counted in clock cycles from the synchronised enable (cycle 0 is the third rising clock edge after en).

| cycle | event |
|---|---|
| 0 to 15 | bias loop and DAC reference settle, code 32 |
| 16 to 51 | successive approximation, six cycles a bit, comparator sampled through two flops |
| 52 | last bit decided |
| 54 | trim code, threshold code and half step loaded |
| 56 | ready rises (59 cycles after en) |

The carrier must stay muted until ready, because the search reads the comparator against the replica. The link bench starts it two cycles after ready.

### 6.2 Trim DAC

The detector offset has a part that follows the detector's gm times R_L (threshold-voltage mismatch of the pairs) and a part that is flat in millivolts at dp (loads, baseband, slicer). Each step of the 6-bit code therefore has two shares. An NMOS unit sinks current from ct, which returns through the 500 Ohm centre-tap resistor from ctr, so the main pair's gates move against the replica's exactly as a threshold-voltage offset would; two PMOS units into ctr return the same current, so the OTA output current does not change with the code. A PMOS cell of half a unit sources current into dp. At tt the gate share is 0.84 of the step. Every unit takes its current from vref across a poly resistor, so the gate share is a fixed voltage over temperature and follows the detector gain at dp.

The step over the corners, from the trim bench's fit of dp - dn against the code during the search, is given below.

| corner | step (mV), 20 samples |
|---|---|
| tt | 1.82 to 1.98 |
| ss_hot | 1.75 to 1.88 |
| ss_cold | 2.34 to 2.62 |
| ff_cold | 2.01 to 2.21 |

The half step is one cell of each share at twice the length and lands at 0.49 to 0.52 of a step at every corner (operating-point design run of the code range, outside CI). The largest step error over the code range is 0.09 of a step in the same run.

A part trimmed at one end of the temperature range and run at the other keeps its code. The drift bench trims on operating points with the sample's own mismatch, then reads the residual offset with the same code at the far end of the range, and back at the trim temperature the detector output repeats to within 0.1 uV, which shows that both temperatures saw one draw. Its figures from the CI run are below.

| trim at | read at | residual at the trim temperature (mV) | residual at the far end (mV) | outside 4 mV | shift, mean and spread (mV) |
|---|---|---|---|---|---|
| ss_cold, -40 C | 125 C | -0.83 to 0.95 | -3.10 to 7.18 | 4 of 20 | 0.93, 3.05 |
| ss_hot, 125 C | -40 C | -0.91 to 0.68 | -10.93 to 5.77 | 6 of 20 | -1.30, 4.10 |

The drift is set by the baseband pairs' offset, which is flat but is corrected mostly by the gate share; with the baseband transistors' mismatch removed the spread of the shift falls from 3.0 to 1.1 mV (design runs, doc/notes). The rows that hold the residual within 4 mV at the far end are open. Without mismatch the same bench gives the path's common drift from -40 C to 125 C: 1.9 mV at tt, 1.0 mV at ss_cold, 7.2 mV at ff_cold and 5.0 mV at ff_cold_rhigh (design run outside CI); the ff figure is not traced yet. The seed-1 case that first showed the drift (tt, 1.8 V, `make trim MISMATCH=1 SEED=1`, schematic) now finds code 37 at -40 C and 38 at 125 C; held at the other end, the link gives the figures below (`bench/link_held.sp`, outside CI, schematic).

| run | code | errors | rising delay (ns) | falling delay (ns) | distortion (ns) |
|---|---|---|---|---|---|
| -40 C, own trim | 37 | 0 | 0.96 | 1.71 | 0.75 |
| -40 C, 125 C code held | 38 | 0 | 1.03 | 1.58 | 0.55 |
| 125 C, own trim | 38 | 0 | 1.34 | 1.48 | 0.15 |
| 125 C, -40 C code held | 37 | 0 | 1.26 | 1.61 | 0.36 |

The kit models mismatch of nfet_01v8 as a threshold-voltage term only. Current-factor mismatch is therefore in no sample, and the drift figures cover the threshold-voltage part of the offset and the resistors' mismatch alone.

### 6.3 Threshold

The threshold code thr[3:0] drives its own current cells on dp, outside the 6-bit trim code, so a trim code near either end never cuts the threshold. One step is 2 mV referred to the detector output; the default is 6 (12 mV). With thr = 0 the idle output is undefined, so 1 is the least usable code. The link is run at codes 4 and 8 as well, which stand for a trim drift of 4 mV either way (section 5).

### 6.4 Output

dout is the comparator output gated by ready, through a tapered inverter chain that drives 1 pF. Any dout edge between enable and the first carrier counts as an error in the link bench.

## 7. Drawn core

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

## 8. Curves

The curves below are drawn by `doc/plots.py` from the data files of the CI run, on the extracted core.

![PRBS7 at tt](link_tt.png)

![Trim search and test ramp at tt](trim_tt.png)

![Replica loop gain at the five corners](loop_gain.png)

![Centre tap after enable at the five corners](startup.png)

## 9. Limitations

- The trim drift rows are open: a part trimmed at one end of the range can carry up to about 11 mV of residual offset to the other end (section 6.2). Re-enable after a large temperature change.
- At threshold code 4 the distortion is over 1.5 ns at ss_cold and ff_cold_rhigh (section 5); codes 6 and 8 hold at every corner.
- The real-number model and the logic's OpenROAD flow are not built, so the model agreement and slack rows are open, and `make sweep` is not built.
- Current-factor mismatch is not modelled by the kit for nfet_01v8 (section 6.2).
- dp with no carrier falls to about 0.9 V at ss_hot, below the 1.0 V target of the plan; the baseband input keeps about 50 mV above its need with the carrier on.
