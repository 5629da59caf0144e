# CI over its CPU budget with the drawn core

**Failure.** The first CI runs with the extracted core under every row took 30 min of wall time and 222, then 214, CPU-minutes on 8 cores, over the 200 allowed. The 22 link runs took 64% of it, the 80 trim samples 24% and the 40 drift samples 11%.

**Cause.** A link run spends almost all of its steps in the 1.27 us of carrier, where breakpoints forced a 20 ps step, and the trim bench's test ramp and the drift bench's third bisection pass added time that no figure needed.

**Fix.** The carrier breakpoints are 25 ps apart (delays and distortion within 1 ps of the 20 ps runs at tt and ff_cold_rhigh, threshold code 4), the link steps at up to 500 ps before the carrier, the trim bench steps at up to 1 ns and ramps its test current twice as fast (residuals within 7 uV, because the mean of the two trips cancels the slicer's delay), and the drift bench checks the draw with one operating point back at the trim temperature and bisects in eleven steps. CI then took 21 min and 153 CPU-minutes.

With the model bench at five corners (about 2 CPU-minutes each), its planted fault rerunning the model's distortion row at five corners, and the sequencer's flow (about 4 CPU-minutes), the CI run of 2026-12-21 (commit 09575f4) took 27 min 36 s and 174 CPU-minutes, so a 2-core machine needs about 90 minutes of the 120 allowed.

## Over budget with the ground-step rows

**Failure.** The CI run of 2026-12-21 on commit ad9f04d took 49 min 47 s of wall time and 318 CPU-minutes on 8 cores, against the 200 CPU-minutes that let a 2-core machine finish within the 120 minutes CI allows.

**Cause.** Two parts. The cmti rows add 44 transistor runs (two states, two signs, two slews, five corners, and the stretch slew at tt), about 45 CPU-minutes, most of it in the 20 runs with the carrier on, which step at about 16 ps for some 250 ns. And every channel run now carries the centre-tap clamp and event detector and the output hold with its data delay: on a 1.5 us link run at tt alone, the clamp block added 11% and the new buffer 10% of the analysis time (78.9 s against 70.0 s and 70.7 s without each), with the same number of time points. The link runs went from about 110 to about 140 CPU-minutes and the trim and drift runs grew alike. KLU (88 s) and a looser reltol (78 s, with 0.8 mV more swing) gave nothing, and breakpoints 40 ps apart left the step count unchanged at 26 ps, which the carrier's truncation error sets.

**Fix.** Only part of one: the trim bench steps at up to 2 ns (codes equal and residuals within 0.2 uV of the 1 ns runs at tt over five samples), and the cmti bench steps at up to 2 ns outside the step and the carrier. The budget is not met. The levers left are fewer devices in the output hold and the event logic, and a shorter pattern for the project's own link rows at threshold codes 4 and 8 and at the offset extremes (12 of the 22 link runs), which would need its own review because those rows read one PRBS7 period today.
