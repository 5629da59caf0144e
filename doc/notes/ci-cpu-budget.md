# CI over its CPU budget with the drawn core

**Failure.** The first CI runs with the extracted core under every row took 30 min of wall time and 222, then 214, CPU-minutes on 8 cores, over the 200 allowed. The 22 link runs took 64% of it, the 80 trim samples 24% and the 40 drift samples 11%.

**Cause.** A link run spends almost all of its steps in the 1.27 us of carrier, where breakpoints forced a 20 ps step, and the trim bench's test ramp and the drift bench's third bisection pass added time that no figure needed.

**Fix.** The carrier breakpoints are 25 ps apart (delays and distortion within 1 ps of the 20 ps runs at tt and ff_cold_rhigh, threshold code 4), the link steps at up to 500 ps before the carrier, the trim bench steps at up to 1 ns and ramps its test current twice as fast (residuals within 7 uV, because the mean of the two trips cancels the slicer's delay), and the drift bench checks the draw with one operating point back at the trim temperature and bisects in eleven steps. CI then took 21 min and 153 CPU-minutes.

With the model bench at five corners (about 2 CPU-minutes each), its planted fault rerunning the model's distortion row at five corners, and the sequencer's flow (about 4 CPU-minutes), the CI run of 2026-12-21 (commit 09575f4) took 27 min 36 s and 174 CPU-minutes, so a 2-core machine needs about 90 minutes of the 120 allowed.

## Over budget with the ground-step rows

**Failure.** The CI run of 2026-12-21 on commit ad9f04d took 49 min 47 s of wall time and 318 CPU-minutes on 8 cores, against the 200 CPU-minutes that let a 2-core machine finish within the 120 minutes CI allows.

**Cause.** Two parts. The cmti rows add 44 transistor runs (two states, two signs, two slews, five corners, and the stretch slew at tt), about 45 CPU-minutes, most of it in the 20 runs with the carrier on, which step at about 16 ps for some 250 ns. And every channel run now carries the centre-tap clamp and event detector and the output hold with its data delay: on a 1.5 us link run at tt alone, the clamp block added 11% and the new buffer 10% of the analysis time (78.9 s against 70.0 s and 70.7 s without each), with the same number of time points. The link runs went from about 110 to about 140 CPU-minutes and the trim and drift runs grew alike. KLU (88 s) and a looser reltol (78 s, with 0.8 mV more swing) gave nothing, and breakpoints 40 ps apart left the step count unchanged at 26 ps, which the carrier's truncation error sets.

**Fix.** Only part of one: the trim bench steps at up to 2 ns (codes equal and residuals within 0.2 uV of the 1 ns runs at tt over five samples), and the cmti bench steps at up to 2 ns outside the step and the carrier. The budget is not met. The levers left are fewer devices in the output hold and the event logic, and a shorter pattern for the project's own link rows at threshold codes 4 and 8 and at the offset extremes (12 of the 22 link runs), which would need its own review because those rows read one PRBS7 period today.

## Measured by group on a quiet machine

**Failure.** The plan's budget asks for at most 140 CPU-minutes before the transmitter and the band rows, so that the whole of CI stays under 200 with them and a 2-core machine finishes within its 120 minutes. The earlier readings (220 and 318 CPU-minutes) were taken with other runs on the machine.

**Measurement.** `bash .ci/run` ran in a fresh clone with nothing else on the 8-core machine, under `/usr/bin/time` for the user and system time of the whole run, children included. A script outside the repository read every process's CPU time from `/proc` every half second and summed it by the run folder each simulator worked in; what it missed (at most half a second a process) and every process outside a run folder (pytest, sign-off itself, the build) is in the last group. The table gives the CPU-minutes of each group of the plan's budget, before the levers (commit 5a935de, the landed design) and after them (commit 46f16d9).

| group | runs | before | after | budget |
|---|---|---|---|---|
| link, the specification's rows (PRBS7 and 35 mV at five corners) | 10 | 29.5 | 27.4 | 40 |
| link, the project's rows (codes 4 and 8, the offset extremes) | 12 | 34.0 | 9.2 | 12 |
| cmti, 0.1 and 100 kV/us and the stretch row | 44 | 27.8 | 30.7 | 22 |
| trim (80 samples) | 80 | 15.2 | 13.5 | |
| drift (40 samples) | 40 | 10.8 | 10.9 | |
| trim and drift together | 120 | 26.0 | 24.5 | 30 |
| model bench | 5 | 9.1 | 8.0 | |
| planted faults | | 8.7 | 8.1 | |
| flow, core layout, DRC and LVS | | 2.0 | 1.8 | |
| unit tests, sign-off, build and the rest | | 6.0 | 5.3 | |
| model, faults, flow and the rest together | | 25.8 | 23.2 | 36 |
| whole run | | 143.1 | 114.8 | 140 |

The whole run took 23 min 24 s of wall time before and 19 min 57 s after. A second run after the last code change (commit f10135c), whose figures all equal those of commit 46f16d9, took 122.9 CPU-minutes and 21 min 9 s, with 30.6 for the specification's link rows, 9.7 for the project's, 31.0 for cmti, 27.2 for trim and drift and 24.3 for the rest. One link run at tt spends 50,000 of its 54,000 time steps after the carrier's first breakpoint at 1225 ns, at a median of 14 ps, so a link run's time follows its carrier time; the cmti runs with the carrier on step at about 16 ps for the same reason.

The same deck at the same corner took up to 30% more or less CPU time in the second run than in the first (a cmti run without carrier 10.3 s and then 17.0 s, the 35 mV link run at tt 205 s and then 178 s), so a group's figure carries about ±10%. The cmti group shows it: every cmti run is 25 ns shorter after the levers, yet the group read 30.7 against 27.8 CPU-minutes. Run one after the other at tt, with the carrier on and a positive step, the old and new cmti decks took 64.6 and 61.2 s at 100 kV/us and 90.7 and 84.6 s at 0.1 kV/us (user and system of `signoff sim` on one core), 5 to 7% less.

**Levers.** Each was tried on recorded runs against the runs above.

| lever | result | kept |
|---|---|---|
| the project's link rows on a 29-bit pattern (below) | 12 runs in 10.7 CPU-minutes against 34.0; errors equal, every delay and distortion within 3 ps of PRBS7, carrier at the gates within 0.07 mV | yes |
| cmti window cut from 200 to 175 ns after the ramp | every figure equal at ss_hot and ss_cold; the longest hold releases 154 ns after the ramp (ss_hot), leaving 20.7 ns, which the project row cmti_window holds at 10 ns or more | yes |
| `set xtrtol=7` in the trim bench (no carrier) | 80 samples: codes equal, residuals within 7 uV and offsets before trim within 18 uV; on a second draw (`--seed 7`, 20 samples at ss_cold) residuals within 7 uV and offsets within 36 uV; 13.5 CPU-minutes against 15.2 | yes |
| `set xtrtol=7` in the cmti runs without carrier | eight runs at tt and ss_cold: 88 s against 84 s, no gain, because the step's breakpoints set the time step | no |
| `.option bypass=1` in the trim bench | 40 samples at tt and ss_cold took longer (562 s against 423 s with xtrtol alone) and moved a residual by 0.41 mV | no |
| `.option bypass=1` in the link bench | tt and ff_cold_rhigh: 274 s against 326 s, but at ff_cold_rhigh the distortion moved by -138 ps, the falling delay by -114 ps, the carrier at the gates by -1.7 mV and the detector swing by -8.7%, far beyond the tolerances; the cause inside ngspice was not traced | no |
| NumPy's BLAS on one thread in every script that make starts | pytest took 33 CPU-s against 96 s at the same wall time, and each measurement script likewise | yes |
| fewer transistors in the static trim, threshold, hold and event cells | not tried, because the budget is met without it and the two-segment trim and the common-mode band replace those cells | no |

**The short pattern.** Over one PRBS7 period the channel's delay depends on the run before an edge by a few picoseconds only. At ff_cold_rhigh and threshold code 4 (the worst distortion) a falling edge after one bit of carrier comes 26 ps earlier than after two or more bits, and runs of two to seven bits agree within 3 ps; the rising edges after one bit of silence come 6 ps early, and after two to six bits or the long idle before the pattern they agree within 0.3 ps. The same holds at every corner and code of the project's rows, with a spread of at most 29 ps over all edges. The detector and the bias loop therefore remember about two bits. The worst distortion pairs the longest falling delay, after a long run, with the shortest rising delay, after a single bit. The pattern 1111111 0 1 000000 1 0 11 00 111 000 1 0 opens with the longest run of ones as PRBS7 does, follows it with an isolated zero and one, holds the longest run of zeros followed by an isolated one and zero, and has runs of two and three of each. It is written by `bench/prbs7.py --pattern` into `bench/link_short_envelope.inc`, and the link_short bench runs it with the link bench's channel and measurements. The specification's rows, the 35 mV stretch row among them, keep one PRBS7 period.

**Fix.** CI now takes 115 to 123 CPU-minutes and 20 to 21 minutes of wall time on 8 cores, which leaves at least 77 CPU-minutes for the transmitter and the band rows under 200. The cmti group stays over its line of 22 by the measurement above; the whole run is 17 to 25 CPU-minutes under its 140.

## Over budget with the transmitter

**Failure.** The CI run of commit 02bf024, the first with the transmitter, took 215.7 CPU-minutes and 36 min 19 s on 8 cores in a fresh clone with nothing else running, against the 200 of the plan's budget. By the CPU figure alone a 2-core machine needs at least 108 of its 120 minutes.

**Measurement.** The same sampler as above read every process's CPU time by run folder. The table gives each group in CPU-minutes, against the run of commit f10135c. That run's last 24.3 CPU-minutes are split into the model bench, the faults and the rest as in the run of commit 46f16d9, which ran the same simulations.

| group | runs | f10135c | 02bf024 | budget |
|---|---|---|---|---|
| link, the specification's rows | 10 | 30.6 | 32.7 | 40 |
| link, the project's rows | 12 | 9.7 | 10.6 | 12 |
| cmti | 44 | 31.0 | 32.2 | 22 |
| trim and drift | 120 | 27.2 | 26.6 | 30 |
| link_e2e | 5 | | 46.1 | |
| cmti_tx | 20 | | 22.2 | |
| tx | 5 | | 5.9 | |
| model bench (with its transmitter part) | 5 | 8.0 | 16.8 | |
| planted faults (the model fault reruns the model bench) | | 8.1 | 14.7 | |
| flow, layout, unit tests and the rest | | 8.2 | 8.0 | |
| transmitter's share (link_e2e, cmti_tx, tx, and the model's growth in its bench and fault) | | | 89.6 | 40 |
| whole run | | 122.9 | 215.7 | 200 |

**Cause.** A link_e2e run takes 9.2 CPU-minutes against 3.3 for a link run. It has 70,553 time points against 54,115 at tt, and each point costs about twice as much, with the transmitter's 100 devices and its stiff oscillator beside the receiver. The cmti_tx runs with din high carry the transmitter's carrier for about 200 ns each. The model bench now runs the transmitter's block and the whole link on the short pattern, about 100 s more a corner, and its planted fault repeats that at every corner.

A profile of the first 100 ns of the pattern at tt (ngspice `rusage`, outside CI) separates the two. The link run took 30,931 Newton iterations and 22.9 s of matrix load, the link_e2e run 38,520 iterations and 55.6 s, so each iteration costs about twice as much with the transmitter. Without the amplitude detector and its integrator (27 devices) the load fell to 45.9 s for 41,894 iterations. A capacitor on the limiter's node, or the pair's sources grounded, changed neither the iterations nor the time.

A second quiet run in a fresh clone (commit ee67bf4, the cmti decks sharing an include, every figure equal) took 181.6 CPU-minutes and 31 min 17 s. The same simulations thus read 181.6 and 215.7, so the budget is met or missed by the machine's spread, and a 2-core machine would need 91 to 108 minutes of its 120 by CPU alone.

**Fix.** Not yet. The levers seen, none tried on a recorded run: the model's end-to-end reference on the held-code receiver from the enabled operating point, as its other block runs do, which would skip the trim of 1.2 us and save about 50 s a run (8 CPU-minutes with the fault); and the transmitter's time-step cost in the link runs, whose cause inside ngspice is not traced. The link_e2e bench must trim first, because the receiver trims with the transmitter silent, so its carrier time cannot be cut.

## With the transmitter redesigned

**Measurement.** The CI runs of commits 744abbc, 73f56da and d7e66a9 (the same simulations, every figure equal) took 144.4 CPU-minutes in 23 min 4 s, 128.8 in 20 min 14 s and 128.2 in 20 min 12 s on 8 cores, each in a fresh clone; three short simulations of other work ran within the first 8 minutes of the first, nothing else during the others. The same sampler read the groups from a few seconds (the later runs) or about 3 minutes (the first) into the run, so the unit tests and the build fall in the rest.

| group | runs | 02bf024 | 744abbc | 73f56da | d7e66a9 |
|---|---|---|---|---|---|
| link, the specification's rows | 10 | 32.7 | 24.3 | 19.0 | 20.0 |
| link, the project's rows | 12 | 10.6 | 8.2 | 6.3 | 7.4 |
| cmti | 44 | 32.2 | 18.1 | 19.0 | 17.5 |
| trim and drift | 120 | 26.6 | 16.1 | 16.3 | 17.5 |
| link_e2e | 5 | 46.1 | 23.2 | 20.8 | 19.6 |
| cmti_tx | 20 | 22.2 | 12.7 | 13.3 | 13.0 |
| tx | 5 | 5.9 | 12.1 | 11.1 | 10.1 |
| model bench (with its transmitter part in 02bf024) | 5 | 16.8 | 5.9 | 5.2 | 5.2 |
| model_e2e bench | 5 | | 11.7 | 6.2 | 6.2 |
| planted faults | | 14.7 | 5.2 | 5.7 | 5.8 |
| flow, layout, unit tests and the rest | | 8.0 | 7.0 | 5.8 | 5.8 |
| whole run | | 215.7 | 144.4 | 128.8 | 128.2 |

The receiver's link, cmti, trim and drift runs did not change, yet took 102.1, 66.7, 60.6 and 62.4 CPU-minutes in the four runs: the machine ran 1.5 to 1.7 times faster than in the run of 02bf024. At that run's speed the last CI would take about 210 CPU-minutes, and at the speed of the run of ee67bf4 (181.6 CPU-minutes for the simulations that took 215.7 in 02bf024) about 180.

**Changes.** The tx bench runs at trtol 0.25, because at the default of 7 it read the carrier a third low (doc/notes/tx-integration-damping.md); it costs about twice as much. The model's transmitter part is a bench of its own (model_e2e), so the planted fault on the model's distortion row reruns only the receiver's model bench, and its transistor reference is the transmitter's own run into the held channel, which skips a second run with the trim. KLU in place of the default solver took a link_e2e run at tt from 315 to 296 s with every figure within 1 ps, and without the breakpoint source the run took the same 70,560 steps; neither is used. In a link_e2e run 70% of the time is device evaluation (208 of 295 s), so its cost follows the steps and the transistor count.

**What the budget means now.** A fourth run, of commit ba01f18 with the same figures, took 128.0 CPU-minutes in 19 min 56 s, the receiver's four groups 62.2 and the transmitter's 48.8. All four runs meet 200 CPU-minutes as measured. In the run of d7e66a9 the transmitter's runs took 48.9 CPU-minutes against the 40 set aside for them, and on the machine at its slowest the whole run would be over the budget. The levers left are those of the plan: fewer devices in the static cells that every step evaluates (the two-segment trim replaces the trim cells), and a transmitter with fewer devices on its carrier path.

## The startup bench on the whole channel

**Change.** The startup bench runs the whole channel, with the slicer's cells on ct and its codes held as the sequencer holds them, for 2 us at six points (the five corners and ff, 125 C, 1.98 V), where it ran the core with two diodes in place of the slicer for 0.8 us at five. The six runs took 2.9 CPU-minutes run on their own (`signoff sim signoff/olexa.toml startup` on commit 530038d, 174 s user and 2 s system).

**Runs.** The CI runs of commits 9bbac42 and 530038d took 143.5 CPU-minutes in 22 min 9 s and 137.3 in 21 min 11 s on 8 cores, each in a fresh clone with nothing else running. A run of commit 6fe1d13, the same simulations with every row's worst figure equal, took 131.9 CPU-minutes in 20 min 34 s. Groups were not sampled in these runs, so the transmitter's share is not read again.
