# Olexa receive channel

Olexa is the receive channel of a digital isolator for an industrial gate-driver controller, designed on SKY130 (sky130A). It receives on-off-keyed data from DC to 100 Mb/s on a 2.4 GHz carrier across a lumped isolation transformer and drives a CMOS output into 1 pF, from -40 to 125 C on a 1.62 to 1.98 V supply.

The envelope detector is an NMOS source-coupled pair near weak inversion with a cascode and a poly load. A matched replica pair, which never sees the carrier, is held at a copy of the bench bias current by a five-transistor OTA that drives the coupler's centre tap, and the replica gates hang behind 500 Ohm from it, so the replica output is a zero-carrier reference that tracks process, supply and temperature. Two resistively loaded stages amplify main minus replica, and a continuous-time comparator with a 6-bit trim DAC and a separate 4-bit threshold DAC slices it. Each trim step has a gate share, a floating current from the replica gates to the centre tap through the 500 Ohm that moves the main pair's gates against the replica's and so follows the detector gain, and a smaller share into the detector output. After enable, with the carrier muted, a SystemVerilog sequencer finds the trim code, loads the threshold and raises ready 59 clock cycles after enable.

A ground step between the transmitter and the receiver drives the barrier's C dV/dt into the centre tap. Because the OTA drives the centre tap, that current moves the main and replica gates together. Source-follower clamps keep the centre tap and the gates inside the oxide window, and copies of the clamps flag a fast step, which closes a latch in the output path for the step and about 100 ns after it; the comparator's output reaches that latch through a 0.3 ns delay, so the latch closes first. The detector, replica and OTA core is drawn and extracted; the clamp and event block (`olexa_cmr`) is a schematic for now.

```
 carrier ─50Ω─┐ coupler ┌─gp─► main pair ─dp──► baseband ──► slicer ──► delay ─► latch ─► buffer ─► dout (1 pF)
 (bench,      │ k 0.6   ├─ct◄─┬── OTA ◄── tap ◄─ dn ◄─ replica pair     ▲ trim and   ▲ hold     ▲ ready
  on gnd_tx)  │ Q 10    └─gn─►│   └─500Ω─ctr (replica gates)            │ threshold  │
                              └─ clamps, event (olexa_cmr) ─── event ─────────────────┘
                                        trim sequencer ◄─ cmp, clk, en, thr[3:0];  vref ─► DAC step reference
```

## 1. Results

The table lists every row of the specification and the project's own rows, from the CI run of 2026-12-22 (`.ci/run` on a fresh clone of commit 530038d, `signoff run` on both configurations); the later run of commit 6fe1d13, whose changes after 530038d are in documents and comments only, gave every row's figure to the last digit printed. The bias loop changed in this run's design: the OTA's tail and cascode-bias mirrors are 0.5 um long and its mirror load wider, the core is redrawn for them, and the clamp gates of `olexa_cmr` sit on diodes of the clamps' own kind (doc/notes/bias-loop-fast-hot.md). Every receiver figure therefore moved a little, and the replica now runs within 6% of twice the bench bias copy at the five corners (8 to 12% above it before). Every transistor figure comes from the extracted core (`olexa_core`, drawn) with the other blocks as schematics with estimated wire loads and junction areas, the clamp and event block `olexa_cmr` among them, and the transmitter `olexa_tx` is a schematic; the model rows come from the real-number model with the parameters of that corner's block runs, and the flow rows from the sequencer's routed layout. The worst value over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_cold_rhigh) is given, and over 20 fixed-seed mismatch samples where the row asks for them. The rows named ff_hot run at ff, 125 C, 1.98 V with resistors and capacitors low, the crossing where the bias loop once settled in 394 ns. The specification's link rows run one PRBS7 period; the project's link rows at threshold codes 4 and 8 and at the offset extremes run a 29-bit pattern that keeps PRBS7's longest runs with an isolated bit after each, and gave every delay and distortion within 3 ps of PRBS7 (doc/notes/ci-cpu-budget.md). Sign-off's own table marks these rows "on the schematic" because the other blocks stay schematics; each run's `cells.spice` holds the core's extraction.

CI took 20 min 34 s of wall time and 131.9 CPU-minutes (user and system of the whole run, children included) on 8 cores, read by `/usr/bin/time` on `bash .ci/run` in a fresh clone of commit 6fe1d13 with nothing else running; the run of commit 530038d, the same simulations, took 21 min 11 s and 137.3 CPU-minutes. A run of commit 9bbac42, the same design without the switch that holds vcl at vss while disabled, took 22 min 9 s and 143.5 CPU-minutes; its figures differ from these by at most 0.07 mV of carrier at the gates, 3 ps of delay or distortion and 0.8 ns of settling, except the two drift rows (below). The plan's budget is 200 CPU-minutes, so that a 2-core machine finishes within the 120 minutes that CI allows. The startup bench now runs the whole channel for 2 us at six points (the five corners and ff_hot) where it ran the core with stand-ins for 0.8 us at five; its six runs took 2.9 CPU-minutes when run on their own (`signoff sim` on commit 530038d, outside CI). The machine's speed varies between runs by up to 1.6 times (doc/notes/ci-cpu-budget.md), so a run at the slowest speed seen would come near the budget. The CPU was not sampled by group in this run, so the transmitter's share against its 40 CPU-minutes is not read again (48.8 in the run of commit ba01f18). The budget by group, the figures measured before and the levers taken and left are in doc/notes/ci-cpu-budget.md.

The table below gives each row's worst figure and its status. The transmitter's rows follow the receiver's; the ground-step rows with the transmitter are over its 20 cases at 100 kV/us.

| row | figure | worst | limit | status |
|---|---|---|---|---|
| link_tt | bit errors, tt | 0 | 0 | met, extracted core |
| link_errors | bit errors | 0 | 0 | met, extracted core |
| link_input | carrier at the gates (mV peak) | 49.79 to 49.86 | 47 to 50 | met, extracted core |
| tpd_rise | delay, output rising (ns) | 2.69 (ss_hot) | 5 | met, extracted core |
| tpd_fall | delay, output falling (ns) | 2.97 (ss_cold) | 5 | met, extracted core |
| pwd | pulse-width distortion (ns) | 0.88 (ff_cold_rhigh) | 1.5 | met, extracted core |
| offset_residual | residual after trim (mV) | -1.17 to 1.06 | ±2 | met, extracted core |
| offset_before_trim | main minus replica (mV) | -29.9 to 15.4 | ±50 | met, extracted core |
| trim_cycles | enable to ready (cycles) | 59 | 64 | met, RTL |
| loop_phase_margin | replica loop (degrees) | 55.1 (ss_cold) | ≥ 50 | met, extracted core |
| dac_reference_phase_margin | DAC reference loop (degrees) | 78.9 (ss_hot) | ≥ 50 | met, schematic |
| loop_settling | enable to ct within 1% (ns) | 203 (ss_cold) | 300 | met, extracted core |
| supply_current | tt, 100 Mb/s (mA) | 1.10 | 3 | met, extracted core |
| model_delay | model against transistors, worse delay (%) | 6.74 (ff_cold_rhigh) | 15 | met, model and extracted core |
| logic_bench | failed checks | 0 | 0 | met, RTL |
| logic_reset | unknown outputs after reset | 0 | 0 | met, RTL |
| flow_setup | setup slack, slow and fast corners, 5% derate (ns) | 13.90 (slow) | ≥ 0 | met, routed sequencer |
| flow_hold | hold slack, slow and fast corners, 5% derate (ns) | 0.20 (fast) | ≥ 0 | met, routed sequencer |
| flow_violations | routing and antenna violations | 0 | 0 | met, routed sequencer |
| stretch_35mv | bit errors at 35 mV (stretch) | 0 | 0 | met, extracted core |
| stretch_200mbps | model at 200 Mb/s (stretch) | 0 | 0 | met, model |
| model_tpd | model's largest delay over PRBS7 (ns) | 3.02 (ss_cold) | 5 | met, model |
| model_pwd | model's distortion over PRBS7 (ns) | 0.98 (ff_cold_rhigh) | 1.5 | met, model |
| link_offset_extremes | bit errors with ±50 mV offset at dp, tt, 29-bit pattern | 0 | 0 | met, extracted core |
| link_drifted_errors | bit errors at threshold codes 4 and 8, 29-bit pattern | 0 | 0 | met, extracted core |
| link_drifted_tpd_rise | rising delay at codes 4 and 8 (ns) | 3.01 (ss_hot) | 5 | met, extracted core |
| link_drifted_tpd_fall | falling delay at codes 4 and 8 (ns) | 3.27 (ss_hot) | 5 | met, extracted core |
| link_drifted_pwd | distortion at codes 4 and 8 (ns) | 1.18 (ff_cold_rhigh) | 1.5 | met, extracted core |
| loop_settling_ff_hot | enable to ct within 1%, ff_hot (ns) | 162 | 300 | met, extracted core |
| replica_current | replica current over twice ib_ref | 1.006 to 1.058 | 0.9 to 1.1 | met, extracted core |
| replica_current_ff_hot | replica current over twice ib_ref, ff_hot | 1.080 | 0.9 to 1.1 | met, extracted core |
| trim_drift_cold | residual at 125 C after a trim at ss_cold (mV) | -4.21 to 5.38 | ±4 | pending: baseband offset drift |
| trim_drift_hot | residual at -40 C after a trim at ss_hot (mV) | -6.34 to 4.57 | ±4 | pending: baseband offset drift |
| cmti_upsets | output crossings in a ground step, 0.1 and 100 kV/us | 4 (10 of 40 cases) | 0 | pending: 10 slow steps; every fast step holds |
| cmti_oxide | gp, gn, ct beyond the rails in the step (V) | 0.276 (ss_hot) | 0.3 | met, extracted core |
| cmti_window | window left after the hold's last release (ns) | 17.0 (ss_hot) | ≥ 10 | met, extracted core |
| cmti_200 | output crossings at 200 kV/us, tt (stretch) | 0 | 0 | met, extracted core |
| tx_start | transmitter start, din to half the settled carrier (ns) | 0.56 (ss_cold) | 1.5 | met, schematic of olexa_tx |
| tx_vin_min | smallest settled carrier at the gates (mV) | 54.5 (ss_hot) | ≥ 40 | met, schematic of olexa_tx |
| tx_vin_max | largest settled carrier at the gates (mV) | 117.4 (ff_cold_rhigh) | 70 | pending: amplitude loop not settled within the burst |
| tx_idd | transmitter current, 100 Mb/s, half ones (mA) | 0.66 (ss_hot) | 1.5 | met, schematic of olexa_tx |
| link_e2e_errors | bit errors, din to dout, PRBS7 | 0 | 0 | met, schematic of olexa_tx and extracted core |
| link_e2e_tpd_rise | rising delay, din to dout (ns) | 3.07 (ss_hot) | 5 | met, schematic of olexa_tx and extracted core |
| link_e2e_tpd_fall | falling delay, din to dout (ns) | 4.37 (ss_cold) | 5 | met, schematic of olexa_tx and extracted core |
| link_e2e_pwd | distortion, din to dout (ns) | 1.76 (ff_cold_rhigh) | 1.5 | pending: carrier above the tested range |
| cmti_tx_upsets | output crossings, transmitter in place, 100 kV/us | 0 | 0 | met, schematic of olexa_tx and extracted core |
| cmti_tx_oxide | gp, gn, ct beyond the rails, transmitter in place (V) | 0.225 (ss_hot) | 0.3 | met, schematic of olexa_tx and extracted core |
| model_e2e_delay | model against transistors end to end, worse delay (%) | 19.4 (ff_cold_rhigh) | 15 | pending: carrier above the tested range at the fast corners |

The channel's configuration ended SIGNOFF OPEN and the core's own configuration SIGNOFF PASS (DRC clean in KLayout and Magic, LVS matched, the loop row met on Magic's extraction, the planted layout fault caught). All three planted faults of the channel were caught: the DAC reference compensation slip fails its phase margin row, the slicer tail mirror slip fails the model's distortion row, and ready on the load edge fails the sequencer's bench. The open items, with their reasons, best figures and recorded attempts, are in `signoff/pending`: the two trim drift rows, the ground steps of 0.1 kV/us that still upset the output (10 of the 20 cases, one of them at tt), the transmitter's carrier above its window with the two end-to-end rows that stand on it, and the drawing of `olexa_cmr` and `olexa_tx`. Every 100 kV/us step now holds, with the bench carrier and with the transmitter, the negative step with the output high at ss_cold among them. The distortion at threshold code 4 at ff_cold_rhigh fell from 1.51 to 1.18 ns with the same change; its cause in the bias loop was not traced. The drift rows' samples are another draw of the baseband's mismatch than before: the drift deck expands `olexa_cmr` ahead of the baseband, so its added device shifts the draws that follow (2 and 4 samples outside 4 mV now, 5 and 6 in the run of commit 9bbac42, 3 and 8 in the run of commit ba01f18), and the rows say nothing new about the design. The datasheet is `doc/datasheet.md`, the review record `doc/design_review.rst`, and each design failure met so far has a note in `doc/notes/`.

The bias loop's settling and replica current were also run outside CI at 17 crossings of tt, ss and ff with -40 and 125 C and 1.62 and 1.98 V, passives against transistors among them (startup bench through `bench/sim.py`, extracted core, commit 73925cf): ct settles in 162 to 203 ns and the replica current is 1.006 to 1.080 of twice ib_ref. On draws of mismatch samples that the design was not tuned on (outside CI, commit 9bbac42), five samples at ff_hot (`signoff sim signoff/olexa.toml startup --corner ff_cold --at temp=125 --samples 5 --seed 7`) settle in 160 to 165 ns with the replica current 1.046 to 1.109 of twice ib_ref, one sample past the 1.1 of the nominal row; five at ss_cold settle in 202 to 210 ns. Three samples (`--seed 11`) of the positive 100 kV/us step with the output low at ff_cold hold the output (hold 85.5 to 90.6 ns), and three of the same step with the output high at ss_hot hold it too, but one of them releases its hold 6.8 ns before the end of the 175 ns upset window, under the 10 ns that the nominal cmti_window row asks for, as a sample of the transmitter's bench did before this change. An earlier draw (`--seed 7`, design before this change) gave a residual of -1.07 to 1.53 mV at ss_cold.

The sequencer draws 68 uA at the slow corner and 81 uA at the fast corner at 50 MHz (the flow's power report with default activity), beside the channel's 1.10 mA at tt. `make sweep` (outside CI) recorded 28 points on the extracted core of the design before the OTA drove the centre tap (commit 09575f4), every one without bit errors; its tables are in `doc/sweep/` and were not run again on this design.

## 2. Use

Two commands serve a new user:

```
make sim CORNER=ss TEMP=125 VDD=1.62     # one PRBS7 period at that corner, prints the link figures
make test                                # the CI check: build, unit tests, signoff run on each configuration
```

`make sim` also takes `RES` and `CAP` (low, typical, high), `SEED`, and `MISMATCH=1` for a mismatch sample; a process corner other than tt, ss, ff, sf or fs stops with the list of corners. These design runs simulate the core's extraction (`build/extracted/olexa_core_merged.spice`, rebuilt first when the layout has changed) with the other blocks as schematics, and `SCHEMATIC=1` keeps the core's schematic. The first printed line names the core netlist, and a port list that differs from the schematic's stops the run. `make loop`, `make startup`, `make dacref` and `make noise` take the extraction when it has been built. `make trim` runs the trim bench the same way and prints the found code, the DAC step and the residual offset, with the sequencer cosimulated through ngspice's d_cosim and Verilator. `make logic` runs the sequencer's self-checking bench around the real-number model in Icarus, and `make noise` gives the detector-output noise estimate from a `.noise` run. `make layout` draws the core into `build/gds/olexa_core.gds` and runs its sign-off (DRC, LVS, extraction and the loop row on the extracted core).

Four targets run on the extracted core through the sign-off command's design mode:

```
make model CORNER=ss TEMP=125 VDD=1.62   # block runs, 16 bits on transistors, the model; prints its figures
make cmti CORNER=ss TEMP=125 VDD=1.62    # highest ground slew without an upset, output low and high, each sign
make flow                                # the sequencer through the OpenROAD flow, prints slack and violations
make sweep                               # temperature and carrier amplitude sweeps into doc/sweep/ (about 2 CPU-hours)
```

`make model` and `make cmti` take tt, ss (resistors and capacitors high) or ff (low) and stop with that list for any other corner. `make cmti` climbs a grid of slews from 0.01 to 500 kV/us (about three to a decade) until the first upset, bisects that interval in four steps on a log scale, and runs its four curves at once (`CMTI_JOBS`). `make sweep` takes `SWEEP_JOBS` (default: every core) and records a failed point in its row. A trim code held from another temperature is run with `python3 bench/sim.py link_held --temp -40 --mismatch --seed 1 --param hold=38` (the held-code link bench), and `signoff sim signoff/olexa.toml drift --corner ss_cold` runs the drift bench.

## 3. Tools

The project needs ngspice 45 with d_cosim and `ngspice vlnggen`, Verilator, Icarus Verilog, Magic and netgen, KLayout's Python module in `$PYTHON_EXE`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, Python 3 with NumPy and pytest, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project uses as it is installed and never changes. `signoff run` judges every row of `signoff/olexa.limits.toml` and the project's rows at every corner of `signoff/olexa.toml`, and the drawn core in `signoff/olexa_core.toml`; only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `doc/plots.py` and `doc/sweep_plots.py` draw the datasheet curves and need matplotlib; `doc/layout_png.py` draws the core's picture with `$PYTHON_EXE`.

## 4. Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file: `olexa_core`, `olexa_bias`, `olexa_bb`, `olexa_slicer`, `olexa_cmr` (centre-tap clamp and step event), `olexa_buf` (output hold and driver), the transmitter `olexa_tx`, the top levels `olexa_rx` and `olexa_link` (transmitter, coupler and receiver), the `coupler` model, and `olexa_trim` (the cosimulated sequencer with its bridges) |
| `layout/` | the core's klayout.db drawing script, the device primitives shared by the drawn blocks, and the finger merge of its extraction |
| `rtl/` | the trim sequencer and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model of the channel and the transmitter, one block a file |
| `flow/` | the sequencer's OpenROAD flow settings, constraints, hooks and report reader |
| `bench/` | ngspice decks (link on PRBS7, link on the 29-bit pattern of the project's rows, trim, drift, loop, dacref, startup, noise, cmti, the held-code link, tx, link_e2e and cmti_tx with the transmitter), the link decks' shared channel, the shared stimulus, the measurement script, the model bench and its decks, the logic bench, the flow bench, the sweep, the stimulus generator, the corner runner and the cmti slew search |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the finger merge, the cosimulation, the planted faults, the cmti slew search and the choice of core netlist; `tests/cases/` holds inputs written for them |
| `doc/` | datasheet, review record, notes, plots and the sweep tables (`doc/sweep/`, generated by `bench/sweep.py`) |
