.. ----------------------------------------------------------------------
.. design_review.rst  review findings and their coverage
.. ----------------------------------------------------------------------

===========================
Olexa design review record
===========================

1. Scope
========

The architecture was reviewed before design by readers who had only the
specification and the plan. Their findings (R1 to R10) and the cases of a
second reading of the plan (C1 to C3) are listed below with the fix taken
in this design and the bench, test or run that covers each. The first cut
as built was then read and run again (D1 to D6, section 3), and revision
D of the plan was reviewed before its work began (E1 to E6, section 4),
and the ground-step work as built was reviewed again (F1 to F9, section 5).
Figures in section 2 come from the first cut's schematic with estimated
wire loads; figures in sections 3 and 4 come from the drawn and extracted
core. Where a run is not part of CI, the run is named.

2. Findings
===========

The table gives each finding, its severity, the fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed 12 mV threshold on a detector swing of 24 to 120 mV, with a
       detector pole of 0.6 to 0.9 ns, gives up to 2.0 ns of pulse-width
       distortion at ff, -40 C, and at inversion coefficient 1 the ss_hot
       swing falls below the threshold.
     - blocks pwd, link_errors
     - Detector at L = 0.15 um near IC 0.25, with a cascode that hides the
       pair's drains from dp, so the dp pole is R_L times about 60 fF. The
       swing at 49.5 mV is 33 mV at tt, 25 mV at ss_hot, 53 mV at ss_cold
       and 47 mV at ff_cold (design run of the core, coupler and baseband
       load with ideal bias currents, outside CI).
     - pwd, tpd_rise, tpd_fall and link_errors at four corners (link bench).
       The crossing run at ff, -40 C, 1.98 V, res and cap high (``make sim``,
       outside CI) first failed with 22 errors; after the centre-tap fix it
       gave 0 errors, 2.10 ns falling delay and 1.33 ns of distortion.
   * - R2
     - A model with one baseband pole and a fixed delay comes out 25 to 40%
       short on the falling delay at ss_cold.
     - blocks model_delay
     - The model carries the detector's pole (with the coupler's envelope
       response), fitted separately on the rising and falling edge of a
       carrier step, one baseband pole, and slices at the detector-referred
       trip level found on operating points at the same code. At ss_cold
       the model's falling delay is 5% long, not short.
     - model_delay at five corners (model bench, CI), with model_tpd and
       model_pwd on the model's own PRBS7 period; ``tests/test_model_bench.py``
       checks each fit against a known answer.
   * - R3
     - A DAC step of I_lsb times R_L alone moves from 1.78 to 2.41 mV over
       the corners and breaks the residual budget.
     - blocks offset_residual
     - I_dac is vref over 24 load segments, held by the DAC reference loop,
       and the step is set against R_L in parallel with the divider. The
       cascode removes the pair's output resistance, which had made the step
       1.33 mV. Measured step 1.84 to 2.18 mV over 80 samples.
     - offset_residual, offset_before_trim and dac_reference_phase_margin
       (trim and dacref benches); trim.lsb_mv at every corner and sample.
   * - R4
     - A test current that only raises dp misses half the samples, and
       det_offset needs code 32 before the search.
     - blocks offset_residual, offset_before_trim
     - The sequencer resets to 32 with the half step off. The test current
       ramps from -4 to +4 steps and back, and the residual is the mean of
       the two trips read as the shift of v(dp) - v(dn).
     - trim bench; ``tests/test_measure.py`` checks trips and residuals of
       either sign against known answers.
   * - R5
     - The loop has dn's own pole, the divider tap and the OTA mirror; at
       150 MHz unity gain the margin is 30 to 42 degrees, and a bench without
       the baseband input reads 6 degrees high.
     - blocks loop_phase_margin
     - The divider taps carry MIM pairs that keep them flat, the cascode
       moves dn's pole up, and the coupler's common mode is kept off the
       replica by a 10k and 0.5 pF filter outside the loop. The loop bench
       loads dp and dn with the baseband and ends the primary in 50 Ohm.
       The centre tap has 2 pF and 1 kOhm from the OTA output. Unity gain
       lies at 29 to 41 MHz with 92 to 100 degrees of margin.
     - loop_phase_margin and loop_settling at four corners.
   * - R6
     - The divider current through R_L made D 0.64 V and dp 0.91 V at
       ss_hot.
     - costs margin
     - Dividers of 40 R_L (200 kOhm) draw 6 uA. D is still 0.72 V at ss_hot
       because the replica runs at twice ib_ref into R_L that is 15% high:
       dp is 0.90 V at ss_hot and 0.98 V at ss_cold, below the plan's 1.0 V.
       The baseband input keeps about 50 mV above its 0.85 V need with the
       carrier on, and every link row holds there.
     - dp_v, dn_v, ct_v and tap_v printed by the link bench at every corner.
   * - R7
     - Two resistively loaded stages give a gain near 16, not enough to
       drop the comparator from the budget.
     - costs margin
     - Two stages of about 3.6 and a preamplifier with a mirror load and two
       inverters; the comparator's offset is trimmed with the rest.
     - offset_residual (the trim nulls the whole path).
   * - R8
     - ready rose on the edge that loaded the code, so dout could pulse
       before any carrier; with thr = 0 the idle output is undefined.
     - breaks the fail-safe output
     - Code, threshold and half step load at cycle 54 and ready rises at
       cycle 56. The datasheet gives thr = 1 as the least usable code.
     - link_errors (counts every dout edge before the first carrier);
       logic bench checks the order and the loaded values.
   * - R9
     - A link run with the carrier from the start needs about 138,500 steps.
     - costs margin
     - The carrier starts two cycles after ready, the link steps at up to
       500 ps before the carrier and at 25 ps with it, and the model bench
       takes its reference delays from a 16-bit transistor run. On the
       extracted core a link run takes about 4 CPU-minutes and the model
       bench about 2 at each corner; all of CI took 27 min 36 s and 174
       CPU-minutes on 8 cores in the run of 2026-12-21.
     - CI wall and CPU time in the README (doc/notes, CI CPU budget).
   * - R10
     - At 35 mV the ss_hot swing is below the 12 mV threshold.
     - stretch only
     - None taken, as a stretch row. Without mismatch 35 mV is received
       at every corner in CI, but at ss_hot the carrier only just reaches
       the threshold, so whether it is received depends on where the trim
       lands within its step, and some parts receive no bit there.
     - stretch_35mv printed.
   * - C1
     - A part trimmed at -40 C and warmed to 125 C keeps a code that no
       longer matches its offset, which may cancel or double the threshold.
     - breaks the threshold
     - None yet; the case holds. Ten mismatch seeds of the trim bench at tt
       and 1.8 V, each run at -40 C and at 125 C (outside CI, ``make trim
       MISMATCH=1 SEED=1..10 TEMP=-40`` and ``TEMP=125``), moved
       det_offset by -4.4 to +10.9 mV and the found code by up to 5 steps.
       The largest offsets shrink by about half when hot (seed 1: -23.2 to
       -12.3 mV), as the case predicts from gm/I, so a cold trim can leave
       10 mV of error against the 12 mV default threshold.
     - Superseded by D1: the drift bench and its rows (section 3).
   * - C2
     - The threshold added to the trim code saturates near the top of the
       code range, so the threshold is cut silently.
     - breaks the threshold
     - The threshold has its own 4-bit current cells on dp, driven by
       tcode, outside the 6-bit trim code, so it never saturates. The trim
       spans -64 to +62 mV about code 32.
     - logic bench (tcode loaded with thr, code unchanged), and the
       project's row link_offset_extremes: the link at tt with -50 and +50 mV
       of offset added at dp, 0 errors each.
   * - C3
     - A divider of 8 R_L takes 0.16 V of D and leaves about 14 mV of swing
       at ss_hot.
     - costs margin
     - Dividers of 40 R_L with MIM bypass pairs, and the cascode. The swing
       at ss_hot is 25 mV at 49.5 mV input (the design run named under R1),
       so the 12 mV default threshold sits at about half the swing.
     - link rows at ss_hot.

3. Review of the first cut as built
===================================

The table gives each finding on the first cut, its severity, the fix taken
and the row or run that covers it. Rows named here are in the channel's
configuration and run on the extracted core in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The trim held the code found at enable while the detector offset
       follows gm/I. Seed 1 at tt found code 43 at -40 C and 38 at 125 C;
       the 125 C code held at -40 C gave 5.01 ns falling delay and 4.22 ns
       of distortion.
     - blocks tpd_fall, pwd in use
     - Every code bit sinks NMOS units from ct, which return through the
       centre-tap resistor from ctr, and sources half-length PMOS cells
       into dp. The gate share is 0.84 of the step at tt and moves the main
       pair's gates against the replica's, so it follows gm times R_L as a
       threshold-voltage offset does. PMOS units into ctr return the sink
       current, so the OTA output current does not change with the code.
       The step is 1.75 to 2.62 mV over the four trimmed corners and 80 samples (CI run of 2026-12-21). The seed-1 case on the final design
       (``make trim MISMATCH=1 SEED=1`` and the held-code link bench
       ``bench/link_held.sp`` at tt and 1.8 V, schematic, outside CI) now
       finds code 37 at -40 C and 38 at 125 C. The 125 C code held at
       -40 C gives 0 errors, 1.03 ns rising and 1.58 ns falling delay and
       0.55 ns of distortion (own trim 0.75 ns); the -40 C code held at
       125 C gives 0 errors, 1.26 and 1.61 ns and 0.36 ns (own trim
       0.15 ns).
     - trim_drift_cold, trim_drift_hot (drift bench, 20 samples); the link
       at threshold codes 4 and 8 at every corner; trim.lsb_mv at every
       corner and sample. The drift rows are open after four recorded
       attempts (doc/notes, trim drift): the baseband pairs' offset is
       flat but is trimmed mostly by the gate share.
   * - D2
     - The kit's mismatch gives nfet_01v8 a threshold-voltage term only, so
       current-factor mismatch is absent from every sample.
     - caveat
     - Stated in the datasheet. The drift bench prints the shift of the
       residual between the two temperatures (drift.shift_mv) for each
       sample; its value without mismatch is the common drift of the path
       (1.9 mV at tt, 1.0 mV at ss_cold, 7.2 mV at ff_cold and 5.0 mV at
       ff_cold_rhigh from -40 C to 125 C, design run outside CI; the ff
       figure is not traced yet).
     - Datasheet, drift bench.
   * - D3
     - At ff, -40 C, 1.98 V with res and cap high the first cut gave 22
       errors before the centre-tap fix, and the case was only a recorded
       run.
     - blocks link_errors at a crossing
     - ff_cold_rhigh is a fifth corner of the channel's configuration. On
       the extracted core it first gave 1.66 ns of distortion at the
       default threshold; removing the dp divider's MIM pair and halving
       the centre-tap resistor brought it to 1.32 ns at the default threshold in the CI run of 2026-12-21.
     - Every row of the channel's configuration at ff_cold_rhigh.
   * - D4
     - Distortion rises steeply as the threshold nears the idle level and
       as the swing grows, and the rows test one amplitude and one
       threshold.
     - costs margin
     - Link rows at threshold codes 4 and 8. Code 4 is the hard case at the
       cold corners, where the swing is largest (doc/notes, threshold code
       4 distortion, with its five attempts).
     - link_drifted_errors, link_drifted_tpd_rise, link_drifted_tpd_fall,
       link_drifted_pwd at five corners. Delay and distortion against
       carrier amplitude from 35 to 70 mV at ss_cold and ss_hot are
       recorded by ``make sweep`` (``doc/sweep/amplitude.csv``, outside CI).
   * - D5
     - A coarse gate trim searched before the code would need more than 64
       cycles, and a gate current returned through the OTA would move dp
       and dn by about 29 mV.
     - would block trim_cycles
     - No search bits added (59 cycles). The gate share floats from ct to
       ctr with its relief into ctr, so the OTA carries only the mismatch
       of the two.
     - trim_cycles; dp_v, dn_v and ct_v printed by the link bench.
   * - D6
     - Four times the pair area halves the drift only to 6.7 mV at 3 sigma,
       triples the gate charge on ct and lowers the cascode-source pole.
     - costs margin
     - Pairs unchanged. The loads are four segments, two in parallel by two
       in series, at four times the area and the same value.
     - Drift rows; ff_cold_rhigh corner.


4. Review of revision D
=======================

Revision D goes beyond the specification on three points that a gate
driver needs: holding the output through ground steps across the barrier,
a trim that holds across the temperature range, and the matching
transmitter. The table gives each finding of its review, the fix taken so
far and the row or run that covers it, or the work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the replica's gates taken from a low-passed common mode of gp
       and gn, the gate share's current through 500 Ohm moves main and
       replica gates together, the search runs to a rail and idle reads
       as carrier from ready.
     - blocks offset_residual, link_errors
     - The replica gates stay on their own node (ctr). The OTA now drives
       the centre tap (ct) and ctr hangs behind the 500 Ohm resistor with
       the replica's own gate capacitance; the gate share is a floating
       current from ctr to ct through that resistor, so it still sets the
       main gates below the replica's by the same voltage.
     - offset_residual, offset_before_trim and the link rows at every
       corner; the trim bench's codes (CI).
   * - E2
     - 25 mA into ct moves it at 10 mV/ps, no return holds it to a
       millivolt, and a replica that follows the gates lags a 47 mV step by
       more than the 0.5 mV budget.
     - blocks the CMTI rows and the oxide window
     - Source-follower clamps at ct (olexa_cmr) keep ct and the gates
       inside the oxide window at 25 mA. Copies of the clamp followers
       raise an event once ct passes a clamp's onset; the event closes a
       latch in the output path within about 0.15 ns, ahead of the
       detector's own response, which reaches the latch through a 0.3 ns
       delay. The output stays held for about 100 ns after the event ends
       (doc/notes, clamp and hold).
     - cmti_upsets and cmti_oxide at 100 kV/us, both states and signs,
       every corner; cmti_200 (stretch, tt).
   * - E3
     - A current-limited oscillator at 40 to 70 mV on the gates runs at a
       start margin of 0.75 to 1.31, so its amplitude follows the margin
       and its envelope grows too slowly for a 1.0 ns start.
     - blocks the transmitter's rows
     - Built in olexa_tx: a kick at each rising edge, an amplitude loop
       held between bursts, and a floor current. The start is within
       0.56 ns at every corner (CI run of commit 744abbc, at a converged
       step, T5). The window's upper edge is still missed, because the
       loop has not reached its balance within a 200 ns burst at tt and
       the fast corners (T2).
     - tx_start and tx_vin_min (met); tx_vin_max, link_e2e_pwd and
       model_e2e_delay (pending).
   * - E4
     - A shorting switch between dp and dn is about 10 kOhm at ss_hot, so
       about half the detector offset reaches a path search.
     - blocks trim_drift_hot
     - Not built yet. The two-segment trim will open a series switch from
       dn to the first baseband stage and close a shunt from dp for the
       path search.
     - trim_drift_cold, trim_drift_hot and the trim bench, with the
       two-segment trim.
   * - E5
     - A path trim at the baseband output or in the preamplifier is
       referred to dp through the baseband gain, which falls by a third
       over the range, and drifts worse than the present trim.
     - blocks trim_drift_cold
     - Not built yet. The path segment will be a floating current through
       a poly resistor in series with the first stage's inn gate.
     - trim_drift rows and the drift without mismatch at every corner,
       with the two-segment trim.
   * - E6
     - Any current into ct returned through the 500 Ohm resistor to the
       OTA, and i times 500 Ohm is read as carrier: 10 V/us held for
       200 ns sent a low output high, 0.1 kV/us upset both states.
     - blocks the CMTI rows at slow steps
     - The OTA drives ct, so current at ct returns to the OTA and moves
       main and replica gates together (doc/notes, centre-tap drive). Slow
       steps are then held at tt except the positive 0.1 kV/us step with
       the output low, where ct ramps at about 6 mV/ns until the loop
       answers and the replica lags it by the resistor times its gate
       capacitance (about 0.25 ns), 1 to 2 mV at the gates. The return
       amplifier of the plan and two further remedies were tried and
       recorded, and the case stays open.
     - cmti_upsets at 0.1 kV/us, both states and signs, every corner
       (open, in signoff/pending with its best figure).

4.1 Ground-step cases rerun
---------------------------

The cases that showed E2 and E6 on the landed design were run again on
the new design at tt, 1.8 V and 27 C on the extracted core, with the cmti
bench (which ramps by 1 kV or for 100 ns, whichever is shorter, where the
first runs held slow steps for 200 ns); the 200 ns cases were run with
``python3 bench/sim.py cmti --param step_max=200n`` and the bench's
own measurement, outside CI. The table gives each case, what the landed
design did and what the new design does.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Landed design
     - New design
   * - 100 kV/us, 1 kV, output low, either sign
     - ct at +2.80 or -1.45 V, gp at 2.87 V; dout high from 0.6 ns for
       81 ns
     - no crossing; gp, gn and ct within 0.16 V of the rails; output held
       about 113 ns (CI)
   * - 100 kV/us, 1 kV, output high, negative step
     - dout drops
     - no crossing, held about 113 ns (CI); at ss_cold the same case drops
       for 42 ns when the hold releases (open)
   * - 10 kV/us, output low
     - upset either sign
     - negative step held for 203 ns with no crossing; positive step
       flagged 0.6 ns into the ramp and still upset (two crossings),
       because the replica's lag has already flipped the comparator
       (``signoff sim signoff/olexa.toml cmti --corner tt --at state=0
       --at pol=1 --at slew_kvus=10``, outside CI)
   * - 30 kV/us, output low
     - upset
     - held for 137 ns with no crossing, either sign (outside CI)
   * - 1 kV/us for 200 ns, both states
     - both upset
     - still upset in all four cases (two crossings each, four for the
       high output and a negative step), with no event: the centre tap
       moves too little for the event followers and too fast for the
       replica to follow. ``make cmti`` at tt finds the first upset of
       the low output between 0.059 and 0.064 kV/us for a positive step
       and between 0.21 and 0.23 kV/us for a negative one, and of the high
       output near 0.1 kV/us for either sign (section 9 of the datasheet)
   * - 0.1 kV/us, both states
     - both upset
     - output low, positive step: upset (two crossings, CI, and again for
       200 ns); the other three cases hold, for 100 ns (CI) and for 200 ns
   * - 10 V/us for 200 ns, output low
     - the low output goes high
     - no crossing, 0.01 kV/us for 200 ns, positive step; for 100 ns
       it holds for both signs (``make cmti`` at tt)


5. Review of the ground-step work as built
==========================================

The landed ground-step work (the OTA on the centre tap, the clamps, the
event and the output hold) was read and run again at 1, 3, 10 and 30
kV/us, and CI was timed in a fresh clone. Revision E of the plan carries
the fixes. Only F3 is closed so far. The others name the work that will
cover them, the common-mode band of revision E (a return beside the OTA,
an event on the return's current and the hold released on the centre
tap's own level), and stay listed in ``signoff/pending`` where a row
misses today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Nothing holds ct between the current that the OTA carries and the
       current that raises the event. At tt a 1 kV/us step (250 uA) moves
       ct from 0.61 V to 0.19 V or 1.03 V with no event and upsets all
       four cases; the first upset lies at 0.035 to 0.21 kV/us.
     - blocks the CMTI goal
     - Not built yet. A return beside the OTA holds ct in a linear range,
       and an event on a scaled copy of the return's current overlaps it
       at every corner.
     - cmti_upsets at 0.1 kV/us at every corner (pending today); the
       cmti_band rows at 1 and 10 kV/us and the make cmti curves at five
       corners, with the common-mode band.
   * - F2
     - The hold releases a fixed time after the event. At ss_cold a
       negative 100 kV/us step with the output high drops dout for 42 ns
       once the hold releases, before ct is back from the lower clamp.
     - blocks cmti_upsets at 100 kV/us
     - Not built yet. The hold will release once the return's current is
       below threshold and ct is within 1 mV of its level frozen at the
       event, plus the detector's settling.
     - cmti_upsets at 100 kV/us at every corner, with the common-mode
       band. The case holds since B1 (CI run of 2026-12-22, commit
       530038d), because ct is back before the fixed release.
   * - F3
     - CI took 220 CPU-minutes in a fresh clone with other runs on the
       machine, so a 2-core machine would need more than the 120 minutes
       CI allows, before the transmitter's runs.
     - blocks landing on a 2-core machine
     - The project's own link rows run a 29-bit pattern that keeps the
       longest runs of PRBS7 with an isolated bit after each (figures
       within 3 ps of PRBS7 on all twelve runs); the cmti window is cut
       to 175 ns with its margin printed and held by the cmti_window row;
       the trim bench keeps trtol at 7; measurement scripts run NumPy on
       one thread. The quiet fresh-clone run of the landed design took
       143 CPU-minutes, and the same run after the levers 115 (doc/notes,
       CI CPU budget).
     - The CPU-minutes and wall time of each CI run, stated in the
       README against the budget: 114.8 CPU-minutes and 20 minutes on 8
       cores (CI run of 2026-12-21, fresh clone of commit 46f16d9), and
       122.9 CPU-minutes and 21 minutes for the same simulations on
       commit f10135c.
   * - F4
     - cmti_oxide is met by one millivolt (0.299 V against 0.3 V at
       ss_cold, output low, negative 100 kV/us step).
     - costs margin
     - Not built yet. The budget asks for 50 mV of margin at 100 kV/us.
     - cmti_oxide at every corner, with 50 mV of margin, with the
       common-mode band. Since B1 the worst is 0.276 V at ss_hot.
   * - F5
     - A return referenced to ct's slow average holds ct to that average,
       so start-up at ss_cold would take about 600 us, and after a
       10 kV/us step the return parks ct where the average drifted.
     - would block loop_settling and cmti_band
     - Part of the design to come: the average is shorted to ct and the
       return is off from enable until ready, and the averaging resistor
       opens while the event or the hold is asserted.
     - loop_settling; cmti_band at 10 kV/us, with the common-mode band.
   * - F6
     - The step's current crosses the secondary halves, so the main gates
       sit I times 1.9 Ohm above ct where the replica never sees it, and
       a voltage window on ct fires too late to overlap the linear range.
     - would block the overlap
     - Part of the design to come: the event fires on the return's
       current at 50 to 100 uA, and both the replica's lag and ct's slope
       are reduced.
     - cmti_band at 1 kV/us and cmti_upsets at 0.1 kV/us, with the
       common-mode band.
   * - F7
     - A class-AB follower pair cannot sink from ct, whose gate would sit
       near -0.2 V, and needs 0.58 mA for 30 Ohm.
     - would block positive steps
     - Part of the design to come: a flipped voltage follower with a
       sourcing device; supply budget at tt 2.0 mA.
     - supply_current; cmti_band with positive steps, with the
       common-mode band.
   * - F8
     - The gate share sets ctr up to 4.5 mV from ct, so a hold that waits
       for ct and the replica to agree within 1 to 2 mV never releases.
     - would freeze the output
     - Part of the design to come: the release is read on ct against its
       frozen level, not on ctr.
     - cmti_mismatch at 100 kV/us on four mismatch samples at tt, with the
       common-mode band; cmti_window today fails a hold that never
       releases.
   * - F9
     - ct held 5 mV high raises both pairs' current by about 1.15, so dp
       and dn fall 80 to 110 mV and the first baseband stage's tail leaves
       saturation at ss_hot.
     - costs margin
     - Part of the design to come: the linear range keeps dp and dn within
       40 mV of their level.
     - cmti_upsets at 0.1 kV/us with the output high at ss_hot, with the
       common-mode band.


6. Findings of the transmitter work
===================================

The transmitter of revision D, section 9, was built and run at the five
corners with the tx, link_e2e and cmti_tx benches (schematic of olexa_tx,
extracted receiver core). Nothing here was reviewed by a second reader.
The table gives what the runs showed against the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The complementary pair with an NMOS tail leaves 30 mV for the tail
       at ss, -40 C, 1.62 V, where the PMOS pair holds the tank at 0.75 V,
       and the oscillator never sustains.
     - blocks the transmitter at ss_cold
     - An NMOS pair with grounded sources, fed by PMOS sources from above.
     - tx rows at ss_cold.
   * - T2
     - The tank resistance is 400 Ohm with the coupled secondary, not 754
       Ohm, and at 45 mV a side the pair is barely nonlinear: the carrier
       moves 0.55 mV at the gates per uA, and the current for 55 mV spans
       330 to 515 uA over the corners (read at trtol 7, T5).
     - blocks the carrier window
     - Open. Read again at a converged step (T5), the loop still has not
       reached its balance at the end of a 200 ns burst at tt and the fast
       corners, and faster loops take the current below what sustains
       the carrier at ss_hot. A lower precharge (465 uA) takes the first
       burst after arming down. A detector with more gain near balance
       and a precharge that tracks the need are the next steps.
     - tx_vin_max, link_e2e_pwd, model_e2e_delay (pending).
   * - T3
     - With the transmitter on the primary, a negative 100 kV/us step
       swung gp and gn up to 1.45 V below vss for about 2 ns while ct
       stayed within 0.21 V, because the step's current drove the NMOS
       pair, which then oscillated against the quench. The bench
       carrier, whose primary is held to gnd_tx, stays within 0.3 V.
     - oxide limit
     - A limiter under the pair lets the current lift pp and pn
       instead; first saturated near 2 mA (0.32 V at ss_cold), now near
       1.2 mA (24 um). The quench was doubled to 160 um, because with the
       limiter the 80 um switch no longer held the pair at ss_cold and
       the tank ran with din low.
     - cmti_tx_oxide.
   * - T4
     - In a positive 100 kV/us step the barrier current pulls pp and pn
       below gnd_tx, the pair cuts off and the carrier stops. It restarts
       only from what is left in the tank (from noise in silicon). In the
       CI run of commit 02bf024 it restarted within the window at ss_hot
       only, and at the other four corners dout falls when the
       receiver's hold releases.
     - drops the output in a fast step
     - A restart: two NMOS sensors with their gates on gnd_tx conduct
       only while pp or pn lies a threshold below gnd_tx; their current
       raises rs, which falls through a 2.5 uA sink about 10 ns after
       the tank is back, and k1, now a NAND of dq and rsb, fires the
       kick again. With it, the positive step with din high gave 0
       crossings at tt, ss_cold, ff_cold and ff_cold_rhigh (`signoff sim
       signoff/olexa.toml cmti_tx --corner C --at state=1 --at pol=1`,
       one run each), where each gave 1 before, and with T7 mended no
       positive step upsets the output at any corner (CI run of commit
       744abbc).
     - cmti_tx_upsets.
   * - T5
     - The tx bench ran at ngspice's default trtol of 7, where Gear's
       truncation control damps the tank: at tt it read the carrier at
       67 to 81 mV and 2.46 GHz against 82 to 114 mV and 2.65 GHz with
       the step held to 5 ps. Every transmitter figure before this
       entry, the thirteen amplitude attempts among them, was read so,
       and the tank was sized for 2.4 GHz on that reading.
     - figures wrong by a third
     - The tx bench runs at trtol 0.25 (within 1% of the 5 ps run), the
       model's transmitter run at 1 as the end-to-end run; the tank MIM
       is 15.5 by 15.5 um (doc/notes/tx-integration-damping.md).
     - tx rows.
   * - T6
     - At a converged step the quench acted 0.9 ns late at ss_cold: its
       160 um gate came from an inverter of 8 and 4 um, and the switch
       conducts only with its gate near the rail. Stop 1.80 ns, and the
       end-to-end distortion there 2.03 ns at the 506 uA precharge.
     - costs distortion
     - The inverter is 24 and 12 um: stop 1.61 ns, distortion 1.63 ns.
     - link_e2e_pwd (pending).
   * - T7
     - With the restart, the positive step with din high still dropped
       dout at ss_hot: the carrier came back at 57 mV and the loop took
       it to 14 mV by the hold's release, because the loop's balance at
       ss_hot lay below what the receiver reads.
     - drops the output in a fast step
     - The replica offset is 72% larger (10 um): no crossing at ss_hot
       (CI run of commit 744abbc). Freezing the loop through a restart
       and a stiffer centre divider did not help
       (doc/notes/transmitter-amplitude.md).
     - cmti_tx_upsets.


7. Finding of the bias loop at the fast, hot crossing
=====================================================

The table gives the one finding, from a run of the startup bench with the
channel connected as ``olexa_rx`` connects it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - ff, 125 C, 1.98 V: clamp gates fixed from vdd leaked 21 uA into
       ct, and a 0.15 um tail mirror ran 100 uA; settling 394 ns.
     - blocks loop_settling
     - Clamp gates on diodes; OTA mirrors 0.5 um.
     - loop_settling_ff_hot, replica_current rows.
