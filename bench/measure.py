#!/usr/bin/env python3
# ----------------------------------------------------------------------
# measure.py  bench waveform measurements
# ----------------------------------------------------------------------
import argparse
import re
import sys

import numpy as np

NS = 1e-9
MV = 1e-3
MA = 1e-3
GHZ = 1e9

# ======================================================================
# Data files
# ======================================================================


class InputError(Exception):
    """Missing, empty or garbled data file (exit 2)."""


class Report:
    def __init__(self):
        self.figures = {}
        self.problems = []

    def add(self, name, value):
        self.figures[name] = value

    def miss(self, name, reason):
        self.problems.append(f"{name} not measured: {reason}")


# ngspice writes a vector from another plot as "ac1.v(xl)"
PLOT_PREFIX = re.compile(r"^[a-z]+\d+\.(?=[vi]\()")


def bare_name(header):
    return PLOT_PREFIX.sub("", header.lower())


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.scale = data[:, 0]
        self.vectors = [(bare_name(names[0]), self.scale)]

        # complex vectors
        # A complex vector is written as two adjacent columns under one
        # name (real, imaginary), so equal neighbours are joined.
        column = 1
        while column < len(names):
            name = names[column]
            if column + 1 < len(names) and names[column + 1] == name:
                values = data[:, column] + 1j * data[:, column + 1]
                column += 2
            else:
                values = data[:, column]
                column += 1
            self.vectors.append((bare_name(name), values))

    def find(self, name):
        name = name.lower()
        return [values for header, values in self.vectors
                if header in (name, f"v({name})")]

    def column(self, name):
        found = self.find(name)
        if not found:
            raise InputError(f"{self.path}: no column {name}")
        if len(found) > 1:
            raise InputError(f"{self.path}: column {name} appears {len(found)} times")
        if np.iscomplexobj(found[0]):
            raise InputError(f"{self.path}: column {name} is complex")
        return found[0]


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})")

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise InputError(f"{path}: empty file")

    # header
    _, names = rows[0]
    if any(is_number(name) for name in names):
        raise InputError(f"{path}: first line is not a header of vector names")

    # values
    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise InputError(f"{path}: line {number} has {len(fields)} fields, "
                             f"the header has {len(names)}")
        if not all(is_number(field) for field in fields):
            raise InputError(f"{path}: line {number} holds a non-numeric value")
        values.append([float(field) for field in fields])
    if len(values) < 2:
        raise InputError(f"{path}: record too short ({len(values)} rows)")

    data = np.array(values)
    if np.any(np.diff(data[:, 0]) < 0):
        raise InputError(f"{path}: scale column {names[0]} goes backwards")
    return Table(path, names, data)


def is_number(text):
    try:
        return bool(np.isfinite(float(text)))
    except ValueError:
        return False


# ======================================================================
# Waveform helpers
# ======================================================================


def crossings(time, signal, level):
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    when = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return when[rising], when[~rising]


def first_rise(time, signal):
    """50 % rise of a logic signal, or None."""
    rises, _ = crossings(time, signal, (signal.min() + signal.max()) / 2)
    return rises[0] if rises.size else None


def time_mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))
    return area / (stop - start)


def logic_high(signal, vdd):
    return signal > vdd / 2


# ======================================================================
# link  delay, pulse width distortion and bit errors
# ======================================================================


def pair_edges(env_edges, env_all, out_edges, bit, record_end):
    """Pair each env edge with the first dout edge of the same direction
    that follows it, before the next env edge of that direction plus one
    bit. Returns the paired dout time (or None) for each env edge."""
    paired = []
    for edge in env_edges:
        following = env_all[env_all > edge]
        limit = (following[0] if following.size else record_end) + bit
        candidates = out_edges[(out_edges > edge) & (out_edges < limit)]
        paired.append(candidates[0] if candidates.size else None)
    return paired


def measure_link(table, args):
    report = Report()
    time = table.column("time")
    en = table.column("en")
    env = table.column("env")
    dout = table.column("dout")
    vdd = table.column("vdd")
    bit = args.bit_ns * NS

    en_rise = first_rise(time, en)
    if en_rise is None:
        report.miss("link figures", "en never rises")
        return report

    env_rise, env_fall = crossings(time, env, 0.5)
    out_rise, out_fall = crossings(time, dout - vdd / 2, 0.0)
    starts = env_rise[env_rise > en_rise]
    if not starts.size:
        report.miss("link figures", "no carrier after en rises")
        return report
    t0 = starts[0]
    stop = t0 + args.bits * bit

    # A pattern longer than --bits would leave its tail unjudged.
    late = np.concatenate((env_rise, env_fall))
    late = late[late > stop + bit / 2]
    if late.size:
        raise InputError(f"{table.path}: the envelope has an edge at {late[0] / NS:.3f} ns, "
                         f"past the {args.bits} bits judged")

    # env edges of the PRBS
    # Edges sit on bit boundaries, so half a bit of margin keeps the
    # boundary after the last bit out of the window.
    edge_stop = t0 + (args.bits - 0.5) * bit
    rise_in = env_rise[(env_rise >= t0) & (env_rise < edge_stop)]
    fall_in = env_fall[(env_fall >= t0) & (env_fall < edge_stop)]

    # pairing
    rise_out = pair_edges(rise_in, env_rise, out_rise, bit, time[-1])
    fall_out = pair_edges(fall_in, env_fall, out_fall, bit, time[-1])
    rise_delays = [out - edge for edge, out in zip(rise_in, rise_out) if out is not None]
    fall_delays = [out - edge for edge, out in zip(fall_in, fall_out) if out is not None]
    delays = rise_delays + fall_delays
    median_delay = float(np.median(delays)) if delays else 0.0

    # sampled bits
    centres = t0 + (np.arange(args.bits) + 0.5) * bit
    if centres[-1] + median_delay > time[-1]:
        raise InputError(f"{table.path}: record too short, it ends at "
                         f"{time[-1] / NS:.3f} ns before the last bit is sampled at "
                         f"{(centres[-1] + median_delay) / NS:.3f} ns")
    sent = np.interp(centres, time, env) > 0.5
    received = np.interp(centres + median_delay, time, dout - vdd / 2) > 0.0
    mismatches = int(np.count_nonzero(sent != received))

    # error count
    out_edges = np.concatenate((out_rise, out_fall))
    early = np.count_nonzero((out_edges > en_rise) & (out_edges < t0))
    unpaired_env = sum(out is None for out in rise_out + fall_out)
    chosen = {out for out in rise_out + fall_out if out is not None}
    in_window = out_edges[(out_edges >= t0) & (out_edges < stop)]
    unpaired_out = sum(edge not in chosen for edge in in_window)
    report.add("errors", int(early + mismatches + unpaired_env + unpaired_out))

    # propagation delay
    if rise_delays:
        report.add("tpd_rise_ns", max(rise_delays) / NS)
    else:
        report.miss("tpd_rise_ns", "no paired rising edge")
    if fall_delays:
        report.add("tpd_fall_ns", max(fall_delays) / NS)
    else:
        report.miss("tpd_fall_ns", "no paired falling edge")

    # pulse width distortion
    sequence = sorted(zip(np.concatenate((rise_in, fall_in)), rise_out + fall_out))
    distortion = [abs((out_b - out_a) - (env_b - env_a))
                  for (env_a, out_a), (env_b, out_b) in zip(sequence, sequence[1:])
                  if out_a is not None and out_b is not None]
    if distortion:
        report.add("pwd_ns", max(distortion) / NS)
    else:
        report.miss("pwd_ns", "no pulse with both edges paired")
    return report


# ======================================================================
# trim  offset search, DAC step and residual offset
# ======================================================================


def measure_trim(table, args):
    report = Report()
    time = table.column("time")
    en = table.column("en")
    dp = table.column("dp")
    dn = table.column("dn")
    cmp = table.column("cmp")
    itest = table.column("itest")
    vdd = table.column("vdd")
    code_bits = [table.column(f"code{index}") for index in range(6)]
    half = logic_high(table.column("half"), vdd).astype(int)
    ready = logic_high(table.column("ready"), vdd)
    clock = args.clock_ns * NS

    code = sum(logic_high(line, vdd).astype(int) << index
               for index, line in enumerate(code_bits))
    differential = (dp - dn) / MV

    en_rise = first_rise(time, en)
    if en_rise is None:
        report.miss("trim figures", "en never rises")
        return report
    search_start = en_rise + args.wait_cycles * clock

    # detector offset before the search
    window_start = search_start - 60 * NS
    if window_start < time[0] or search_start > time[-1]:
        raise InputError(f"{table.path}: record too short, it does not span the "
                         f"60 ns before the search start at {search_start / NS:.3f} ns")
    report.add("det_offset_mv", time_mean(time, differential, window_start, search_start))

    # final code
    after_en = time >= en_rise
    ready_samples = np.flatnonzero(ready & after_en)
    if ready_samples.size:
        ends = np.flatnonzero(np.diff(ready_samples) > 1)
        last_ready = ready_samples[ends[0]] if ends.size else ready_samples[-1]
        report.add("code", int(code[last_ready]))
    else:
        report.miss("code", "ready never rises after en")

    # reference before the test current
    moving = np.flatnonzero((np.abs(itest) > 1e-6 * np.abs(itest).max()) & after_en)
    reference = max(moving[0] - 1, 0) if moving.size else None

    # DAC step
    # Logic lines cross vdd/2 at slightly different times and leave
    # one-sample codes, so a state held under half a clock is skipped.
    state = 2 * code + half
    last_sample = reference if reference is not None else len(time) - 1
    boundaries = np.flatnonzero(state[1:] != state[:-1]) + 1
    firsts = np.concatenate(([0], boundaries))
    lasts = np.concatenate((boundaries - 1, [len(time) - 1]))
    points = []
    for first, last in zip(firsts, lasts):
        if time[last] < en_rise or last >= last_sample:
            continue
        if time[last + 1] - time[first] >= clock / 2:
            points.append(last)
    points.append(last_sample)
    steps = code[points] + 0.5 * half[points]
    if len(set(code[points])) >= 3:
        slope, _ = np.polyfit(steps, differential[points], 1)
        report.add("lsb_mv", slope)
    else:
        report.miss("lsb_mv", f"only {len(set(code[points]))} distinct codes")

    # residual offset
    if reference is None:
        report.miss("residual_mv", "itest never leaves 0")
        return report
    sweep = slice(reference, None)
    lowest = reference + int(np.argmin(itest[sweep]))
    highest = lowest + int(np.argmax(itest[lowest:]))
    cmp_rise, cmp_fall = crossings(time, cmp - vdd / 2, 0.0)
    up = cmp_fall[(cmp_fall > time[lowest]) & (cmp_fall <= time[highest])]
    down = cmp_rise[cmp_rise > time[highest]]
    if not up.size or not down.size:
        side = "rising" if not up.size else "falling"
        report.miss("residual_mv", f"cmp does not trip while itest is {side}")
        return report
    start_level = differential[reference]
    shifts = [np.interp(trip, time, differential) - start_level for trip in (up[0], down[0])]
    report.add("residual_mv", float(np.mean(shifts)))
    return report


# ======================================================================
# tian  loop gain from the two probe runs
# ======================================================================


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T of the cut at vtian (xd driving, xl loop input), from
    run 1 (vtian ac 1) and run 2 (itian ac 1 into xl), after M. Tian,
    V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001.

    With y the admittance parameters of the rest of the circuit at the
    cut (currents into it), Tian's loop gain is
        T = (y_dl + y_ld) / (y_dd + y_ll).
    For this probe, with S the sum of all four,
        v1 = -(y_dd + y_ld) / S     i1 = (y_dl y_ld - y_dd y_ll) / S
        v2 = 1 / S                  i2 = -(y_dd + y_dl) / S
    so x = 2 (i1 v2 - v1 i2) - v1 - i2 = (y_dl + y_ld) / S and
    T = x / (1 - x). T is positive at DC for negative feedback."""
    cross = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    return cross / (1 - cross)


def measure_tian(table, args):
    report = Report()
    frequency = table.scale
    voltages = table.find(args.node)
    currents = table.find(f"i({args.source})") + table.find(f"{args.source}#branch")
    for label, found in ((f"v({args.node})", voltages), (f"i({args.source})", currents)):
        if len(found) != 2 or not all(np.iscomplexobj(values) for values in found):
            raise InputError(f"{table.path}: expected complex {label} of two runs, "
                             f"found {len(found)} vectors")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{table.path}: frequency column is not positive and rising")

    loop = tian_loop_gain(voltages[0], currents[0], voltages[1], currents[1])
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    report.add("dc_gain_db", 20 * np.log10(magnitude[0]))

    # unity-gain crossing
    below = np.flatnonzero((magnitude[1:] <= 1) & (magnitude[:-1] > 1))
    if not below.size:
        report.miss("ugf_mhz and pm_deg", "|T| never falls through 1")
        return report
    k = below[0]
    log_f = np.log10(frequency[k:k + 2])
    log_m = np.log10(magnitude[k:k + 2])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    ugf = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    report.add("ugf_mhz", ugf / 1e6)
    report.add("pm_deg", 180 + phase_at_ugf)
    return report


# ======================================================================
# settle  settling of ct after enable
# ======================================================================


def measure_settle(table, args):
    report = Report()
    time = table.column("time")
    en = table.column("en")
    ct = table.column("ct")

    en_rise = first_rise(time, en)
    if en_rise is None:
        report.miss("settle_ns", "en never rises")
        return report
    final = ct[-1]
    if abs(final) < 10 * MV:
        report.miss("settle_ns", f"final ct of {final / MV:.3f} mV is under 10 mV")
        return report

    excess = np.abs(ct - final) - 0.01 * abs(final)
    outside = np.flatnonzero(excess > 0)
    if not outside.size:
        report.miss("settle_ns", "ct never leaves the 1 % band")
        return report
    last = outside[-1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    report.add("settle_ns", (settled - en_rise) / NS)
    return report


# ======================================================================
# cmti  upsets, hold time and gate excursion under a ground step
# ======================================================================

STEP_BAND = 1 * MV
UPSET_WINDOW = 175 * NS


def first_time(time, distance, inside):
    """Interpolated time at which distance first falls within the step
    band (inside) or first leaves it, or None."""
    past = distance <= STEP_BAND if inside else distance > STEP_BAND
    found = np.flatnonzero(past)
    if not found.size:
        return None
    index = found[0]
    if index == 0:
        return time[0]
    before, after = distance[index - 1], distance[index]
    fraction = (STEP_BAND - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def high_time(time, signal, start):
    """Time that signal spends above 0 from start to the record's end."""
    rises, falls = crossings(time, signal, 0.0)
    points = np.unique(np.concatenate(([start], time[time > start],
                                       rises[rises > start], falls[falls > start])))
    middles = (points[1:] + points[:-1]) / 2
    return float(np.sum(np.diff(points)[np.interp(middles, time, signal) > 0]))


def measure_cmti(table, args):
    report = Report()
    time = table.column("time")
    ground = table.column("gnd_tx")
    dout = table.column("dout")
    ready = table.column("ready")
    hold = table.column("hold")
    gates = [table.column(name) for name in ("gp", "gn", "ct")]
    vdd = table.column("vdd")

    # step edges
    start = first_time(time, np.abs(ground - ground[0]), inside=False)
    if start is None:
        raise InputError(f"{table.path}: gnd_tx never moves by more than 1 mV")
    moving = time >= start
    end = first_time(time[moving], np.abs(ground[moving] - ground[-1]), inside=True)
    end = max(end, start)
    window_end = end + UPSET_WINDOW
    if time[-1] < window_end:
        raise InputError(f"{table.path}: record too short, it ends at {time[-1] / NS:.3f} ns "
                         f"before {window_end / NS:.3f} ns, {UPSET_WINDOW / NS:g} ns after the step")

    # output upsets
    # A fall of ready after its first rise counts as one upset wherever
    # it lies, inside the window or not.
    rises, falls = crossings(time, dout - vdd / 2, 0.0)
    edges = np.concatenate((rises, falls))
    upsets = int(np.count_nonzero((edges >= start) & (edges <= window_end)))
    ready_high = logic_high(ready, vdd)
    if ready_high.any():
        first_high = np.flatnonzero(ready_high)[0]
        report.add("upsets", upsets + int(not ready_high[first_high:].all()))
    else:
        report.miss("upsets", "ready never rises")

    # hold and gate excursion after the step
    report.add("hold_ns", high_time(time, hold - vdd / 2, start) / NS)
    excess = [np.maximum(gate[moving] - vdd[moving], -gate[moving]) for gate in gates]
    report.add("gate_over_v", max(float(np.max(excess)), 0.0))

    # window margin
    # The window must outlast the hold's last release, so that an output
    # that goes wrong when the latch opens is counted. A hold that never
    # releases counts as released at the record's end.
    _, hold_falls = crossings(time, hold - vdd / 2, 0.0)
    hold_falls = hold_falls[hold_falls > start]
    if logic_high(hold, vdd)[time <= window_end][-1]:
        late = hold_falls[hold_falls > window_end]
        release = late[0] if late.size else time[-1]
    else:
        early = hold_falls[hold_falls <= window_end]
        release = max(early[-1], end) if early.size else end
    report.add("window_margin_ns", (window_end - release) / NS)
    return report


# ======================================================================
# tx  carrier start and stop, amplitude, frequency, supply current
# ======================================================================

# A settled amplitude under 1 mV is taken as no carrier, so that
# numerical noise cannot set the 50 % and 10 % levels of a dead burst.
CARRIER_FLOOR = 1 * MV


def envelope_peaks(time, signal):
    """Time and size of the largest |signal| in each half-cycle between
    zero crossings."""
    magnitude = np.abs(signal)
    positive = signal > 0
    starts = np.concatenate(([0], np.flatnonzero(positive[1:] != positive[:-1]) + 1))
    ends = np.append(starts[1:], signal.size)
    index = np.array([start + np.argmax(magnitude[start:end]) for start, end in zip(starts, ends)])
    return time[index], magnitude[index]


# A quenched tank has no zero crossings for a long stretch, so the next
# peak after the last large one can lie tens of ns away. The line to it
# is cut at one carrier period, or a collapsed envelope would read late.
LONGEST_GAP = 0.42 * NS


def level_time(times, values, level, index, longest=np.inf):
    """Time at which the line from peak index - 1 to peak index crosses
    level, with the second peak brought to within longest of the first."""
    span = min(times[index] - times[index - 1], longest)
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return times[index - 1] + fraction * span


def bursts_of(time, din, vdd):
    """Rising and falling crossings of din through vdd / 2, and the
    bursts (rise, fall) that they pair into."""
    rises, falls = crossings(time, din - vdd / 2, 0.0)
    bursts = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    return rises, falls, bursts


def measure_tx(table, args):
    report = Report()
    time = table.column("time")
    din = table.column("din")
    vdd = table.column("vdd")
    vgd = table.column("vgd")
    itx = table.column("itx")
    settle = args.settle_ns * NS
    window = args.settled_window_ns * NS
    vin_from = args.from_ns * NS
    idd_from = args.idd_from_ns * NS
    idd_to = args.idd_to_ns * NS

    if not time[0] <= idd_from < idd_to <= time[-1]:
        raise InputError(f"{table.path}: the idd window from {args.idd_from_ns:g} to "
                         f"{args.idd_to_ns:g} ns is empty or outside the record, "
                         f"{time[0] / NS:.3f} to {time[-1] / NS:.3f} ns")

    # bursts
    rises, falls, bursts = bursts_of(time, din, vdd)
    if not bursts:
        raise InputError(f"{table.path}: din has no burst with both edges")
    peak_time, peak = envelope_peaks(time, vgd)

    # start and stop of each burst
    starts, stops, settled_levels, missing = [], [], [], set()
    for rise, fall in bursts:
        label = f"the burst at {rise / NS:.3f} ns"
        later = rises[rises > fall]
        limit = later[0] if later.size else np.inf

        recent = (peak_time >= max(rise, fall - window)) & (peak_time <= fall)
        settled = float(np.mean(peak[recent])) if recent.any() else 0.0
        settled_levels.append(settled)
        if settled < CARRIER_FLOOR:
            for name in ("start_ns", "stop_ns"):
                report.miss(name, f"no carrier in the settled window of {label}")
                missing.add(name)
            continue

        # A quiet stretch without zero crossings holds no peak, so the
        # envelope at the din rise is taken as the last peak before it.
        inside = (peak_time >= rise) & (peak_time < limit)
        earlier = peak[peak_time < rise]
        times = np.concatenate(([rise], peak_time[inside]))
        values = np.concatenate(([earlier[-1] if earlier.size else 0.0], peak[inside]))

        reached = np.flatnonzero((values >= settled / 2) & (times <= fall))
        if not reached.size:
            report.miss("start_ns", f"the envelope never reaches 50 % in {label}")
            missing.add("start_ns")
        elif reached[0] == 0:
            report.miss("start_ns", f"the envelope is above 50 % already at the din rise of {label}")
            missing.add("start_ns")
        else:
            starts.append(level_time(times, values, settled / 2, reached[0]) - rise)

        last = np.flatnonzero(values >= settled / 10)[-1]
        if last == values.size - 1:
            end = f"the din rise at {limit / NS:.3f} ns" if later.size else "the record's end"
            report.miss("stop_ns", f"the envelope of {label} is above 10 % until {end}")
            missing.add("stop_ns")
        else:
            stops.append(level_time(times, values, settled / 10, last + 1, LONGEST_GAP) - fall)

    if "start_ns" not in missing:
        report.add("start_ns", max(starts) / NS)
    if "stop_ns" not in missing:
        report.add("stop_ns", max(stops) / NS)

    # carrier amplitude over the settled parts
    judged = [(rise, fall) for rise, fall in bursts if fall >= vin_from]
    parts = [peak[(peak_time >= max(rise + settle, vin_from)) & (peak_time <= fall)]
             for rise, fall in judged]
    empty = [rise for (rise, _), part in zip(judged, parts) if not part.size]
    if not judged:
        report.miss("vin_min_mv and vin_max_mv", f"no burst ends after {args.from_ns:g} ns")
    else:
        if empty:
            report.miss("vin_min_mv", f"no carrier peak in the settled part of the burst "
                                      f"at {empty[0] / NS:.3f} ns")
        else:
            report.add("vin_min_mv", min(part.min() for part in parts) / MV)
        if len(empty) < len(parts):
            report.add("vin_max_mv", max(part.max() for part in parts if part.size) / MV)
        else:
            report.miss("vin_max_mv", "no carrier peak in any settled part")

    # carrier frequency in the second half of the longest burst
    longest = max(range(len(bursts)), key=lambda index: bursts[index][1] - bursts[index][0])
    rise, fall = bursts[longest]
    upward, _ = crossings(time, vgd, 0.0)
    upward = upward[(upward >= (rise + fall) / 2) & (upward <= fall)]
    if settled_levels[longest] < CARRIER_FLOOR or upward.size < 2:
        report.miss("freq_ghz", f"no carrier in the longest burst, at {rise / NS:.3f} ns")
    else:
        report.add("freq_ghz", (upward.size - 1) / (upward[-1] - upward[0]) / GHZ)

    report.add("idd_ma", time_mean(time, itx, idd_from, idd_to) / MA)
    return report


# ======================================================================
# Command line
# ======================================================================


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return np.format_float_positional(float(value), precision=6, unique=False,
                                      fractional=False, trim="-")


def build_parser():
    parser = argparse.ArgumentParser(prog="measure.py", description="Bench waveform measurements.")
    commands = parser.add_subparsers(dest="command", required=True)

    link = commands.add_parser("link", help="delay, pulse width distortion, bit errors")
    link.add_argument("file")
    link.add_argument("--bit-ns", type=float, default=10.0)
    link.add_argument("--bits", type=int, default=127)
    link.set_defaults(measure=measure_link)

    trim = commands.add_parser("trim", help="offset search, DAC step, residual offset")
    trim.add_argument("file")
    trim.add_argument("--clock-ns", type=float, default=20.0)
    trim.add_argument("--wait-cycles", type=int, default=16)
    trim.set_defaults(measure=measure_trim)

    tian = commands.add_parser("tian", help="loop gain, unity-gain frequency, phase margin")
    tian.add_argument("file")
    tian.add_argument("--node", default="xl")
    tian.add_argument("--source", default="vtian")
    tian.set_defaults(measure=measure_tian)

    settle = commands.add_parser("settle", help="settling time of ct")
    settle.add_argument("file")
    settle.set_defaults(measure=measure_settle)

    cmti = commands.add_parser("cmti", help="upsets, hold time, gate excursion under a ground step")
    cmti.add_argument("file")
    cmti.set_defaults(measure=measure_cmti)

    tx = commands.add_parser("tx", help="carrier start and stop, amplitude, frequency, supply current")
    tx.add_argument("file")
    tx.add_argument("--settle-ns", type=float, default=3.0)
    tx.add_argument("--settled-window-ns", type=float, default=2.0)
    tx.add_argument("--from-ns", type=float, default=0.0)
    tx.add_argument("--idd-from-ns", type=float, required=True)
    tx.add_argument("--idd-to-ns", type=float, required=True)
    tx.set_defaults(measure=measure_tx)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        table = read_table(args.file)
        report = args.measure(table, args)
    except InputError as error:
        print(f"measure.py {args.command}: {error}", file=sys.stderr)
        return 2

    for name, value in report.figures.items():
        print(f"{name} = {format_value(value)}")
    for problem in report.problems:
        print(f"measure.py {args.command}: {problem}", file=sys.stderr)
    return 1 if report.problems else 0


if __name__ == "__main__":
    sys.exit(main())
