# Olexa receive channel

Olexa is the receive channel of a digital isolator for an industrial gate-driver controller, designed on SKY130 (sky130A). It receives on-off-keyed data from DC to 100 Mb/s on a 2.4 GHz carrier across a lumped isolation transformer and drives a CMOS output into 1 pF, from -40 to 125 C on a 1.62 to 1.98 V supply.

The envelope detector is an NMOS source-coupled pair near weak inversion with a cascode and a poly load. A matched replica pair, which never sees the carrier, is held at a copy of the bench bias current by a five-transistor OTA that drives the coupler's centre tap, so the replica output is a zero-carrier reference that tracks process, supply and temperature. Two resistively loaded stages amplify main minus replica, and a continuous-time comparator with a 6-bit trim DAC and a separate 4-bit threshold DAC slices it. Each trim step has a gate share, which moves the main pair's gates against the replica's through the centre-tap resistor and so follows the detector gain, and a smaller share into the detector output. After enable, with the carrier muted, a SystemVerilog sequencer finds the trim code, loads the threshold and raises ready 59 clock cycles after enable. The detector, replica and OTA core is drawn and extracted.

```
 carrier ─50Ω─┐ coupler ┌─gp─► main pair ─dp──► baseband ──► slicer ──► buffer ─► dout (1 pF)
 (bench)      │ k 0.6   ├─ct◄─500Ω─ctr─┐  dn──►  2 stages     ▲ trim and     ▲ ready
              │ Q 10    └─gn─►        │   ▲                   │ threshold DAC│
                                OTA ◄─┴─ replica pair ─dn    trim sequencer ◄─ cmp, clk, en, thr[3:0]
                                 ▲ ib_ref (reference branch)        vref ─► DAC step reference
```

## 1. Results

The table lists every row of the specification and the project's own rows, from the CI run of @@CIDATE@@ (`.ci/run` on a fresh clone, `signoff run` on both configurations). Every transistor figure comes from the extracted core (`olexa_core`, drawn) with the other blocks as schematics with estimated wire loads and junction areas. The worst value over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_cold_rhigh) is given, and over 20 fixed-seed mismatch samples where the row asks for them. CI took @@WALL@@ of wall time and @@CPU@@ of CPU time on 8 cores.

@@RESULTS@@

The open items, with their reasons and best figures, are in `signoff/pending`: the real-number model, the logic's OpenROAD flow, the temperature sweep, the circuit fault that moves a model figure, the two trim drift rows and the distortion at threshold code 4 at two corners. The datasheet is `doc/datasheet.md`, the review record `doc/design_review.rst`, and each design failure met so far has a note in `doc/notes/`.

## 2. Use

Two commands serve a new user:

```
make sim CORNER=ss TEMP=125 VDD=1.62     # one PRBS7 period at that corner, prints the link figures
make test                                # the CI check: build, unit tests, signoff run on each configuration
```

`make sim` also takes `RES` and `CAP` (low, typical, high), `SEED`, and `MISMATCH=1` for a mismatch sample; a process corner other than tt, ss, ff, sf or fs stops with the list of corners. These design runs use the schematics of every block, the core included. `make trim` runs the trim bench the same way and prints the found code, the DAC step and the residual offset, with the sequencer cosimulated through ngspice's d_cosim and Verilator. `make logic` runs the sequencer's self-checking bench in Icarus, and `make noise` gives the detector-output noise estimate from a `.noise` run. `make layout` draws the core into `build/gds/olexa_core.gds` and runs its sign-off (DRC, LVS, extraction and the loop row on the extracted core).

A trim code held from another temperature is run with `python3 bench/sim.py link_held --temp -40 --mismatch --seed 1 --param hold=38` (the held-code link bench), and `signoff sim signoff/olexa.toml drift --corner ss_cold` runs the drift bench.

## 3. Tools

The project needs ngspice 45 with d_cosim and `ngspice vlnggen`, Verilator, Icarus Verilog, Magic and netgen, KLayout's Python module in `$PYTHON_EXE`, Python 3 with NumPy and pytest, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project uses as it is installed and never changes. `signoff run` judges every row of `signoff/olexa.limits.toml` and the project's rows at every corner of `signoff/olexa.toml`, and the drawn core in `signoff/olexa_core.toml`; only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `doc/plots.py` draws the datasheet curves and needs matplotlib; `doc/layout_png.py` draws the core's picture with `$PYTHON_EXE`.

## 4. Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file: `olexa_core`, `olexa_bias`, `olexa_bb`, `olexa_slicer`, `olexa_buf`, the top level `olexa_rx`, the `coupler` model, and `olexa_trim` (the cosimulated sequencer with its bridges) |
| `layout/` | the core's klayout.db drawing script and the finger merge of its extraction |
| `rtl/` | the trim sequencer and its d_cosim wrapper |
| `bench/` | ngspice decks (link, trim, drift, loop, dacref, startup, noise, the held-code link), the shared stimulus, the measurement script, the logic bench, the stimulus generator and the corner runner |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the finger merge, the cosimulation and the planted faults; `tests/cases/` holds inputs written for them |
| `doc/` | datasheet, review record, notes and plots |
