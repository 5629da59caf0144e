# ----------------------------------------------------------------------
# test_measure.py  known-answer tests of bench measurements
# ----------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "measure.py"
CASES = ROOT / "tests" / "cases"

NS = 1e-9
VDD = 1.8
FIGURE_LINE = re.compile(r"^[a-z][a-z0-9_]* = -?\d+(\.\d+)?$")

# ======================================================================
# Helpers
# ======================================================================


def run_measure(*args):
    result = subprocess.run([sys.executable, str(MEASURE), *map(str, args)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        assert FIGURE_LINE.match(line), f"stray stdout line: {line!r}"
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write_table(path, columns):
    """Write columns the way ngspice wrdata does, complex as two columns."""
    names, values = [], []
    for name, data in columns.items():
        data = np.asarray(data)
        if np.iscomplexobj(data):
            names += [name, name]
            values += [data.real, data.imag]
        else:
            names.append(name)
            values.append(data)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(values), fmt=" % .8e", delimiter="")
    return path


def time_grid(stop, step, breakpoints):
    """Uniform grid joined with every corner of the piecewise-linear
    waveforms, so sampled crossings land exactly."""
    corners = [t for t in breakpoints if 0 <= t <= stop]
    return np.unique(np.concatenate((np.arange(0, stop, step), corners, [stop])))


def logic_pwl(edges, ramp, start_level=0.0, high=VDD):
    """Corner points of a logic waveform from (time, rising) edges."""
    points = [(0.0, start_level)]
    for when, rising in sorted(edges):
        old, new = (0.0, high) if rising else (high, 0.0)
        points += [(when - ramp / 2, old), (when + ramp / 2, new)]
    return points


def evaluate(points, time):
    corners, levels = zip(*points)
    return np.interp(time, corners, levels)


# ======================================================================
# link
# ======================================================================

BIT_NS = 10.0
T0_NS = 50.0
EN_NS = 20.0


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return bits


BITS = prbs7(127)


def env_edges(bits):
    """(time, rising) of every carrier envelope edge, carrier off around."""
    levels = [0] + bits + [0]
    return [((T0_NS + k * BIT_NS) * NS, bool(levels[k + 1]))
            for k in range(len(bits) + 1) if levels[k + 1] != levels[k]]


def link_record(path, rise_ns=2.0, fall_ns=2.0, shift=None, drop=(), extra=(),
                stop_bits=None, en=True):
    """Write a link record. shift maps an env edge index to extra delay in
    ns, drop lists env edges without an output edge, extra adds output
    edges as (time ns, rising)."""
    shift = shift or {}
    inputs = env_edges(BITS)
    outputs = [(when + ((rise_ns if rising else fall_ns) + shift.get(index, 0.0)) * NS, rising)
               for index, (when, rising) in enumerate(inputs) if index not in drop]
    outputs += [(when * NS, rising) for when, rising in extra]

    env_points = logic_pwl(inputs, 0.3 * NS, high=1.0)
    dout_points = logic_pwl(outputs, 0.1 * NS)
    en_points = logic_pwl([(EN_NS * NS, True)] if en else [], 0.1 * NS)
    stop = (T0_NS + ((stop_bits or len(BITS)) + 2) * BIT_NS) * NS
    corners = [t for t, _ in env_points + dout_points + en_points]
    time = time_grid(stop, 0.05 * NS, corners)
    return write_table(path, {
        "time":    time,
        "v(en)":   evaluate(en_points, time),
        "v(env)":  evaluate(env_points, time),
        "v(dout)": evaluate(dout_points, time),
        "v(vdd)":  np.full_like(time, VDD),
    })


def find_pattern(pattern, start=20):
    """Index of the middle bit of the first match after start."""
    for k in range(start, len(BITS) - len(pattern)):
        if BITS[k:k + len(pattern)] == pattern:
            return k + len(pattern) // 2
    raise AssertionError(f"no {pattern} in the sequence")


def edge_index(bit, rising):
    """Index in env_edges of the edge at the start of a bit."""
    for index, (when, edge_rising) in enumerate(env_edges(BITS)):
        if abs(when - (T0_NS + bit * BIT_NS) * NS) < 1e-15 and edge_rising == rising:
            return index
    raise AssertionError("no such edge")


def test_prbs_pattern():
    assert len(BITS) == 127 and sum(BITS) == 64 and BITS[0] == 1


@pytest.mark.parametrize("rise, fall", [(3.0, 2.0), (2.0, 3.5)])
def test_link_delays_by_direction(tmp_path, rise, fall):
    code, figures, _ = run_measure("link", link_record(tmp_path / "link.dat", rise, fall))
    assert code == 0
    assert figures["errors"] == 0
    assert figures["tpd_rise_ns"] == pytest.approx(rise, abs=1e-4)
    assert figures["tpd_fall_ns"] == pytest.approx(fall, abs=1e-4)
    assert figures["pwd_ns"] == pytest.approx(abs(rise - fall), abs=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_link_worst_single_edge(tmp_path, rising):
    slow = edge_index(find_pattern([0, 1, 0] if rising else [1, 0, 1], start=60), rising)
    path = link_record(tmp_path / "link.dat", 2.0, 2.0, shift={slow: 0.8})
    code, figures, _ = run_measure("link", path)
    assert code == 0
    assert figures["tpd_rise_ns"] == pytest.approx(2.8 if rising else 2.0, abs=1e-4)
    assert figures["tpd_fall_ns"] == pytest.approx(2.0 if rising else 2.8, abs=1e-4)
    assert figures["pwd_ns"] == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("pulse", ["low", "high"])
def test_link_widest_pulse(tmp_path, pulse):
    # shifting a whole pulse of one level distorts its neighbours of the other
    if pulse == "low":
        first = edge_index(find_pattern([1, 0, 1], start=60), False)
    else:
        first = edge_index(find_pattern([0, 1, 0], start=60), True)
    path = link_record(tmp_path / "link.dat", 2.0, 2.3, shift={first: 1.0, first + 1: 1.0})
    code, figures, _ = run_measure("link", path)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["pwd_ns"] == pytest.approx(1.3, abs=1e-4)


def test_link_glitch(tmp_path):
    quiet = find_pattern([0, 0, 0])
    start = T0_NS + quiet * BIT_NS + 3.0
    path = link_record(tmp_path / "link.dat", extra=[(start, True), (start + 1.0, False)])
    code, figures, _ = run_measure("link", path)
    assert code == 0
    assert figures["errors"] == 2
    assert figures["tpd_rise_ns"] == pytest.approx(2.0, abs=1e-4)


def test_link_missing_bit(tmp_path):
    lonely = edge_index(find_pattern([0, 1, 0]), True)
    path = link_record(tmp_path / "link.dat", drop=(lonely, lonely + 1))
    code, figures, _ = run_measure("link", path)
    assert code == 0
    assert figures["errors"] == 1


def test_link_edge_before_carrier(tmp_path):
    path = link_record(tmp_path / "link.dat", extra=[(30.0, True), (32.0, False)])
    code, figures, _ = run_measure("link", path)
    assert code == 0
    assert figures["errors"] == 2


def test_link_dead_output(tmp_path):
    edges = env_edges(BITS)
    path = link_record(tmp_path / "link.dat", drop=range(len(edges)))
    code, figures, stderr = run_measure("link", path)
    in_window = sum(when < (T0_NS + 126.5 * BIT_NS) * NS for when, _ in edges)
    assert code == 1
    assert set(figures) == {"errors"}
    assert figures["errors"] == sum(BITS) + in_window
    assert "tpd_rise_ns" in stderr


def test_link_without_enable(tmp_path):
    code, figures, stderr = run_measure("link", link_record(tmp_path / "link.dat", en=False))
    assert code == 1 and not figures and "en never rises" in stderr


@pytest.mark.parametrize("bits, code", [(127, 0), (126, 0), (125, 2), (100, 2)])
def test_link_bits_against_pattern(tmp_path, bits, code):
    # The pattern ends ...1010, so judging 126 bits still holds every edge
    # but the last fall at the pattern's end; fewer bits leave edges out.
    code_found, figures, stderr = run_measure("link", "--bits", bits,
                                              link_record(tmp_path / "link.dat"))
    assert code_found == code, stderr
    if code:
        assert not figures and "past the" in stderr
    else:
        assert figures["errors"] == 0


def test_link_record_too_short(tmp_path):
    path = link_record(tmp_path / "link.dat", stop_bits=100)
    code, figures, stderr = run_measure("link", path)
    assert code == 2 and not figures and "too short" in stderr


# ======================================================================
# trim
# ======================================================================

CLOCK_NS = 20.0
SEARCH_NS = EN_NS + 0.05 + 16 * CLOCK_NS
STEP_MV = 0.5


def sar_states(target):
    """Successive approximation in half steps, reset state first."""
    states, accepted = [64], 0
    for bit in range(6, -1, -1):
        trial = accepted | (1 << bit)
        states.append(trial)
        if trial / 2 <= target:
            accepted = trial
    states.append(accepted)
    return states


def trim_record(path, offset_mv, lsb_mv, residual_mv, hysteresis_mv=0.2,
                ready=True, sweep=True, drop=None):
    states = sar_states(32 - offset_mv / lsb_mv)
    final = states[-1]

    def level(state):
        return offset_mv + lsb_mv * (state / 2 - 32)

    # state changes, the last trial settles one clock before ready
    changes = [(SEARCH_NS + k * CLOCK_NS) * NS for k in range(len(states) - 1)]
    ready_at = changes[-1] + CLOCK_NS * NS
    sweep_at = ready_at + 40 * NS
    stop = sweep_at + 550 * NS
    time = np.arange(0, stop, 0.05 * NS)

    # search waveform, 2 ns settling once the last logic line has moved
    state = np.full(time.size, states[0])
    differential = np.zeros(time.size)
    differential[time >= EN_NS * NS] = level(states[0])
    for when, new in zip(changes, states[1:]):
        when += 0.7 * NS
        after = time >= when
        state[after] = new
        previous = level(state[np.flatnonzero(after)[0] - 1])
        settle = np.exp(-(time[after] - when) / (2 * NS))
        differential[after] = level(new) + (previous - level(new)) * settle
    before = (time > EN_NS * NS) & (time < SEARCH_NS * NS)
    differential[before] += 0.5 * np.sin(2 * np.pi * time[before] / (20 * NS))

    # test current, 0 to -4 to +4 to -4 steps
    corners = np.array([0, sweep_at, sweep_at + 100 * NS, sweep_at + 300 * NS,
                        sweep_at + 500 * NS, stop])
    itest = np.interp(time, corners, [0, 0, -4, 4, -4, -4]) if sweep else np.zeros(time.size)
    differential = differential + STEP_MV * itest

    # comparator with hysteresis, high while dp - dn is below threshold
    threshold = level(final) + residual_mv
    cmp = np.zeros(time.size)
    high = differential[0] < threshold
    for index, value in enumerate(differential):
        if high and value > threshold + hysteresis_mv:
            high = False
        elif not high and value < threshold - hysteresis_mv:
            high = True
        cmp[index] = VDD if high else 0.0

    # logic lines, each bit a little late so codes glitch between samples
    columns = {}
    for bit in range(7):
        line = np.full(time.size, states[0])
        for when, new in zip(changes, states[1:]):
            line[time >= when + 0.1 * bit * NS] = new
        if bit == 0:
            columns["half"] = VDD * (line & 1)
        else:
            columns[f"code{bit - 1}"] = VDD * ((line >> bit) & 1)

    dn = np.full(time.size, 0.9)
    table = {
        "time":  time,
        "en":    np.interp(time, [0, EN_NS * NS, (EN_NS + 0.1) * NS, stop], [0, 0, VDD, VDD]),
        "dp":    dn + differential * 1e-3,
        "dn":    dn,
        "cmp":   cmp,
        "itest": itest,
        **columns,
        "ready": np.where((time >= ready_at) & ready, VDD, 0.0),
        "vdd":   np.full(time.size, VDD),
    }
    if drop:
        del table[drop]
    write_table(path, table)


def test_sar_states():
    assert sar_states(18.8)[-1] == 37
    assert sar_states(44.2)[-1] == 88
    assert sar_states(45.2)[-1] == 90


@pytest.mark.parametrize("offset, lsb, residual, final_code", [
    (6.6, 0.5, 0.3, 18),
    (-6.1, 0.5, -0.4, 44),
    (6.6, -0.5, 0.3, 45),
])
def test_trim_known_answers(tmp_path, offset, lsb, residual, final_code):
    path = tmp_path / "trim.dat"
    trim_record(path, offset, lsb, residual)
    code, figures, stderr = run_measure("trim", path)
    assert code == 0, stderr
    assert figures["det_offset_mv"] == pytest.approx(offset, abs=0.002)
    assert figures["code"] == final_code
    assert figures["lsb_mv"] == pytest.approx(lsb, rel=1e-3)
    assert figures["residual_mv"] == pytest.approx(residual, abs=0.005)


def test_trim_without_ready(tmp_path):
    path = tmp_path / "trim.dat"
    trim_record(path, 6.6, 0.5, 0.3, ready=False)
    code, figures, stderr = run_measure("trim", path)
    assert code == 1
    assert "code" not in figures and "ready" in stderr
    assert figures["lsb_mv"] == pytest.approx(0.5, rel=1e-3)


def test_trim_without_sweep(tmp_path):
    path = tmp_path / "trim.dat"
    trim_record(path, 6.6, 0.5, 0.3, sweep=False)
    code, figures, stderr = run_measure("trim", path)
    assert code == 1
    assert "residual_mv" not in figures and "itest" in stderr
    assert figures["code"] == 18


# ======================================================================
# tian
# ======================================================================


def probe_runs(frequency, loop):
    """Probe readings of a cut with reverse transmission whose Tian loop
    gain is loop, from a nodal solution of the probed two-port."""
    y_dd, y_ll, y_ld = 1e-3, 2e-4, 3e-4
    runs = {"v1": [], "i1": [], "v2": [], "i2": []}
    for gain in loop:
        y_dl = gain * (y_dd + y_ll) - y_ld
        # unknowns v(xd), v(xl), current from xd through vtian to xl
        matrix = np.array([[y_dd, y_dl, 1], [y_ld, y_ll, -1], [1, -1, 0]], complex)
        first = np.linalg.solve(matrix, [0, 0, 1])
        second = np.linalg.solve(matrix, [0, 1, 0])
        runs["v1"].append(first[1])
        runs["i1"].append(first[2])
        runs["v2"].append(second[1])
        runs["i2"].append(second[2])
    return {name: np.array(values) for name, values in runs.items()}


def tian_record(path, loop, frequency, runs=2):
    readings = probe_runs(frequency, loop)
    table = {
        "frequency":    frequency,
        "ac1.v(xl)":    readings["v1"],
        "ac1.i(vtian)": readings["i1"],
        "v(xl)":        readings["v2"],
        "i(vtian)":     readings["i2"],
    }
    if runs == 1:
        del table["v(xl)"], table["i(vtian)"]
    return write_table(path, table)


FREQUENCY = np.logspace(0, 10, 201)


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def test_tian_single_pole(tmp_path):
    gain, pole = 200.0, 1e3
    code, figures, _ = run_measure("tian", tian_record(tmp_path / "t.dat", single_pole(gain, pole),
                                                       FREQUENCY))
    ugf = pole * np.sqrt(gain ** 2 - 1)
    assert code == 0
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(ugf, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(ugf / pole)), abs=0.2)


def test_tian_first_crossing(tmp_path):
    gain, pole = 200.0, 1e3
    ugf = pole * np.sqrt(gain ** 2 - 1)
    resonance = 1000 * ugf
    peak = 5 / (1 + 50j * (FREQUENCY / resonance - resonance / FREQUENCY))
    path = tian_record(tmp_path / "t.dat", single_pole(gain, pole) + peak, FREQUENCY)
    code, figures, _ = run_measure("tian", path)
    assert code == 0
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(ugf, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(ugf / pole)), abs=0.5)


def test_tian_low_gain(tmp_path):
    path = tian_record(tmp_path / "t.dat", single_pole(0.5, 1e3), FREQUENCY)
    code, figures, stderr = run_measure("tian", path)
    assert code == 1
    assert figures == {"dc_gain_db": pytest.approx(-6.0206, abs=0.001)}
    assert "ugf_mhz" in stderr


def test_tian_one_run(tmp_path):
    path = tian_record(tmp_path / "t.dat", single_pole(200.0, 1e3), FREQUENCY, runs=1)
    code, figures, _ = run_measure("tian", path)
    assert code == 2 and not figures


def deck_parameters(deck):
    values = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                values[name] = float(value.replace("n", "e-9").replace("p", "e-12")
                                     .replace("k", "e3"))
    return values


def test_tian_two_pole_deck(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the Tian deck"
    deck = CASES / "tian_two_pole.sp"
    shutil.copy(deck, tmp_path)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    code, figures, stderr = run_measure("tian", tmp_path / "tian.dat")
    assert code == 0, stderr

    # analytic loop
    p = deck_parameters(deck)
    gain = p["gain"] * p["rload"] / (p["rout"] + p["rload"])
    poles = [1 / (2 * np.pi * p["rpole1"] * p["cpole1"]), 1 / (2 * np.pi * p["rpole2"] * p["cpole2"])]
    magnitude = lambda f: gain / np.sqrt((1 + (f / poles[0]) ** 2) * (1 + (f / poles[1]) ** 2))
    low, high = poles[0], 1e10
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - np.degrees(np.arctan(low / poles[0]) + np.arctan(low / poles[1]))

    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.2)
    assert figures["ugf_mhz"] * 1e6 == pytest.approx(low, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)


# ======================================================================
# settle
# ======================================================================


def settle_record(path, final, tau_ns=20.0, bump=None, drop=None):
    time = np.arange(0, 600e-9, 0.1e-9)
    en = np.interp(time, [0, 10e-9, 10.2e-9, 1], [0, 0, VDD, VDD])
    running = np.clip(time - 10.1e-9, 0, None)
    ct = final * (1 - np.exp(-running / (tau_ns * NS)))
    if bump:
        ct += final * np.interp(time, [200e-9, 205e-9, 210e-9], [0, bump, 0], left=0, right=0)
    table = {"time": time, "en": en, "ct": ct}
    if drop:
        del table[drop]
    return write_table(path, table)


@pytest.mark.parametrize("final", [0.6, -0.45])
def test_settle_exponential(tmp_path, final):
    code, figures, _ = run_measure("settle", settle_record(tmp_path / "s.dat", final))
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(20.0 * np.log(100), abs=0.02)


def test_settle_late_excursion(tmp_path):
    # deviation falls from 5 % to 0 over 205 to 210 ns, through 1 % at 209 ns
    path = settle_record(tmp_path / "s.dat", 0.6, tau_ns=10.0, bump=0.05)
    code, figures, _ = run_measure("settle", path)
    assert code == 0
    assert figures["settle_ns"] == pytest.approx(209.0 - 10.1, abs=0.01)


def test_settle_small_final_value(tmp_path):
    code, figures, stderr = run_measure("settle", settle_record(tmp_path / "s.dat", 0.008))
    assert code == 1 and not figures and "10 mV" in stderr


# ======================================================================
# cmti
# ======================================================================

STEP_NS = 300.0
READY_NS = 100.0
QUIET_V = 0.6


def pulse(when_ns, peak, width_ns=1.0, base=QUIET_V):
    return [((when_ns - width_ns) * NS, base), (when_ns * NS, peak), ((when_ns + width_ns) * NS, base)]


def level_pwl(base, events):
    return [(0.0, base)] + sorted(point for event in events for point in event)


def cmti_record(path, amplitude=1000.0, ramp_ns=10.0, after_ns=220.0, dout_ns=None,
                ready_fall_ns=None, hold_ns=(), gp=(), gn=(), ct=(), vdd=VDD, drop=None):
    """Write a cmti record around a linear ramp of gnd_tx. Times given
    as offsets are from the ramp's end; hold_ns lists (start, stop)
    pulses in absolute ns, gp, gn and ct lists pulse() events."""
    end_ns = STEP_NS + ramp_ns
    if dout_ns is None:
        dout_ns = [STEP_NS - 5.0, STEP_NS + 3.0, end_ns + 170.0, end_ns + 180.0]
    dout_edges = [(when * NS, index % 2 == 0) for index, when in enumerate(dout_ns)]
    ready_edges = [(READY_NS * NS, True)]
    if ready_fall_ns is not None:
        ready_edges.append(((end_ns + ready_fall_ns) * NS, False))
    hold_edges = [(when * NS, rising) for pair in hold_ns for when, rising in zip(pair, (True, False))]

    stop = (end_ns + after_ns) * NS
    waves = {
        "v(gnd_tx)": [(0.0, 0.0), (STEP_NS * NS, 0.0), (end_ns * NS, amplitude)],
        "v(dout)":   logic_pwl(dout_edges, 0.1 * NS, high=vdd),
        "v(ready)":  logic_pwl(ready_edges, 0.1 * NS, high=vdd),
        "hold":      logic_pwl(hold_edges, 0.1 * NS, high=vdd),
        "v(gp)":     level_pwl(QUIET_V, gp),
        "v(gn)":     level_pwl(QUIET_V, gn),
        "v(ct)":     level_pwl(QUIET_V, ct),
    }
    time = time_grid(stop, 0.5 * NS, [when for points in waves.values() for when, _ in points])
    table = {"time": time, **{name: evaluate(points, time) for name, points in waves.items()},
             "v(vdd)": np.full_like(time, vdd)}
    if drop:
        del table[drop]
    return write_table(path, table)


@pytest.mark.parametrize("amplitude, ramp_ns", [(1000.0, 10.0), (-1000.0, 10.0),
                                                (1.0, 100.0), (-1.0, 100.0)])
@pytest.mark.parametrize("ready_fall_ns, upsets", [(None, 2), (210.0, 3)])
def test_cmti_upsets(tmp_path, amplitude, ramp_ns, ready_fall_ns, upsets):
    # dout crosses at 5 ns before the ramp (outside), 3 ns into it, 170 ns
    # after its end (both inside) and 180 ns after its end (outside)
    path = cmti_record(tmp_path / "cmti.dat", amplitude, ramp_ns, ready_fall_ns=ready_fall_ns)
    code, figures, stderr = run_measure("cmti", path)
    assert code == 0, stderr
    assert figures == {"upsets": upsets, "hold_ns": 0, "gate_over_v": 0, "window_margin_ns": 175}


def test_cmti_edges_at_window_ends(tmp_path):
    # 1 mV of a 1 V ramp over 100 ns is 0.1 ns, so these edges sit 0.05 ns
    # outside the window at each end
    dout_ns = [STEP_NS + 0.05, STEP_NS + 99.9 + 175.05]
    path = cmti_record(tmp_path / "cmti.dat", 1.0, 100.0, dout_ns=dout_ns)
    assert run_measure("cmti", path)[1]["upsets"] == 0
    dout_ns = [STEP_NS + 0.15, STEP_NS + 99.9 + 174.95]
    path = cmti_record(tmp_path / "cmti.dat", 1.0, 100.0, dout_ns=dout_ns)
    assert run_measure("cmti", path)[1]["upsets"] == 2


def test_cmti_hold_time(tmp_path):
    # before the step (ignored), across its start (5 ns counted), after it (37.5 ns)
    hold_ns = [(200.0, 220.0), (STEP_NS - 10.0, STEP_NS + 5.0), (STEP_NS + 20.0, STEP_NS + 57.5)]
    code, figures, stderr = run_measure("cmti", cmti_record(tmp_path / "cmti.dat", hold_ns=hold_ns))
    assert code == 0, stderr
    assert figures["hold_ns"] == pytest.approx(42.5, abs=0.01)


@pytest.mark.parametrize("hold_ns, margin_ns", [
    ([(STEP_NS + 20.0, STEP_NS + 130.0), (STEP_NS + 140.0, STEP_NS + 150.0)], 35.0),
    ([(STEP_NS + 20.0, STEP_NS + 30.0), (STEP_NS + 40.0, STEP_NS + 160.0)], 25.0),
    ([(STEP_NS - 10.0, STEP_NS + 5.0)], 175.0),
    ([(STEP_NS + 20.0, STEP_NS + 188.0)], -3.0),
    ([(STEP_NS + 20.0, STEP_NS + 300.0)], -45.0),
])
def test_cmti_window_margin(tmp_path, hold_ns, margin_ns):
    # The ramp ends at 10 ns and the record at 230 ns from STEP_NS, so the
    # window closes at 185 ns. The margin runs back from there to the last
    # release or the ramp's end, whichever is later, and to the record's
    # end for a hold that never releases.
    code, figures, stderr = run_measure("cmti", cmti_record(tmp_path / "cmti.dat", hold_ns=hold_ns))
    assert code == 0, stderr
    assert figures["window_margin_ns"] == pytest.approx(margin_ns, abs=0.01)


@pytest.mark.parametrize("vdd, over, under", [(VDD, 0.3, 0.5), (1.62, 0.6, 0.2)])
@pytest.mark.parametrize("gp_first", [True, False])
def test_cmti_gate_excursion(tmp_path, vdd, over, under, gp_first):
    # gn's larger dip comes before the step and is ignored
    gp_ns, ct_ns = (320.0, 400.0) if gp_first else (400.0, 320.0)
    path = cmti_record(tmp_path / "cmti.dat", vdd=vdd, gp=[pulse(gp_ns, vdd + over)],
                       gn=[pulse(150.0, -0.9)], ct=[pulse(ct_ns, -under)])
    code, figures, stderr = run_measure("cmti", path)
    assert code == 0, stderr
    assert figures["gate_over_v"] == pytest.approx(max(over, under), abs=1e-6)


def test_cmti_ready_never_rises(tmp_path):
    path = cmti_record(tmp_path / "cmti.dat")
    text = path.read_text().splitlines()
    column = text[0].split().index("v(ready)")
    rows = [" ".join(fields[:column] + ["0"] + fields[column + 1:])
            for fields in (line.split() for line in text[1:])]
    path.write_text("\n".join([text[0]] + rows) + "\n")
    code, figures, stderr = run_measure("cmti", path)
    assert code == 1 and "upsets" not in figures and "ready" in stderr
    assert set(figures) == {"hold_ns", "gate_over_v", "window_margin_ns"}


def test_cmti_ground_still(tmp_path):
    code, figures, stderr = run_measure("cmti", cmti_record(tmp_path / "cmti.dat", amplitude=0.0009))
    assert code == 2 and not figures and "gnd_tx" in stderr


@pytest.mark.parametrize("amplitude", [1000.0, -1000.0])
def test_cmti_record_too_short(tmp_path, amplitude):
    path = cmti_record(tmp_path / "cmti.dat", amplitude, after_ns=150.0, dout_ns=[])
    code, figures, stderr = run_measure("cmti", path)
    assert code == 2 and not figures and "too short" in stderr


@pytest.mark.parametrize("column", ["gnd_tx", "dout", "ready", "hold", "gp", "gn", "ct", "vdd"])
def test_cmti_missing_column(tmp_path, column):
    header = column if column == "hold" else f"v({column})"
    code, figures, stderr = run_measure("cmti", cmti_record(tmp_path / "cmti.dat", drop=header))
    assert code == 2 and not figures and f"no column {column}" in stderr


def test_cmti_garbled_line(tmp_path):
    path = cmti_record(tmp_path / "cmti.dat")
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e-07", "e-0.7", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, stderr = run_measure("cmti", path)
    assert code == 2 and not figures and "line 701" in stderr


# ======================================================================
# tx
# ======================================================================

TX_BURSTS_NS = [(10.0, 30.0), (40.0, 50.0), (60.0, 70.0), (80.0, 90.0), (100.0, 110.0)]
TX_END_NS = 120.0
CARRIER_HZ = 2.4e9
IDD_WINDOW = ["--idd-from-ns", 35, "--idd-to-ns", 75]


def per_burst(value, count):
    return list(value) if np.iterable(value) else [value] * count


def tx_record(path, amplitude_mv=30.0, start_ns=0.8, stop_ns=1.1, bursts=TX_BURSTS_NS):
    """Write a tx record. amplitude_mv, start_ns and stop_ns take one value
    for every burst or a list with one per burst. The envelope ramps from
    0 at the din rise through 50 % at start_ns. After the din fall it drops
    to 20 % and then ramps slowly through 10 % at stop_ns, so the peaks on
    either side of each crossing lie on one straight line."""
    count = len(bursts)
    amplitudes = per_burst(amplitude_mv, count)
    starts = per_burst(start_ns, count)
    stops = per_burst(stop_ns, count)
    edges = [(when * NS, rising) for burst in bursts for when, rising in zip(burst, (True, False))]
    din_points = logic_pwl(edges, 0.1 * NS)
    time = time_grid(TX_END_NS * NS, 0.01 * NS, [when for when, _ in din_points])

    # carrier envelope, each burst up to the next rise
    envelope = np.zeros_like(time)
    ends = [rise for rise, _ in bursts[1:]] + [TX_END_NS]
    for (rise, fall), end, amplitude, start, stop in zip(bursts, ends, amplitudes, starts, stops):
        corners = [rise, rise + 2 * start, fall + stop - 0.9, fall + stop - 0.4, fall + stop + 0.4]
        shape = np.interp(time, np.array(corners) * NS, [0.0, 1.0, 1.0, 0.2, 0.0])
        inside = (time >= rise * NS) & (time < end * NS)
        envelope[inside] = amplitude * 1e-3 * shape[inside]

    din = evaluate(din_points, time)
    table = {
        "time":   time,
        "v(din)": din,
        "v(vdd)": np.full_like(time, VDD),
        "vgd":    envelope * np.sin(2 * np.pi * CARRIER_HZ * time),
        "itx":    0.4e-3 + 1.6e-3 * din / VDD,
    }
    return write_table(path, table)


@pytest.fixture(scope="module")
def tx_default(tmp_path_factory):
    return tx_record(tmp_path_factory.mktemp("tx") / "tx.dat")


def test_tx_known_answers(tx_default):
    # din is high for 20 of the 40 ns in the idd window
    code, figures, stderr = run_measure("tx", *IDD_WINDOW, tx_default)
    assert code == 0, stderr
    assert figures["start_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["stop_ns"] == pytest.approx(1.1, abs=0.02)
    assert figures["vin_min_mv"] == pytest.approx(30.0, rel=0.005)
    assert figures["vin_max_mv"] == pytest.approx(30.0, rel=0.005)
    assert figures["freq_ghz"] == pytest.approx(2.4, rel=0.005)
    assert figures["idd_ma"] == pytest.approx(1.2, abs=1e-4)


def test_tx_worst_burst(tmp_path):
    path = tx_record(tmp_path / "tx.dat", start_ns=[0.8, 0.8, 0.8, 1.4, 0.8],
                     stop_ns=[1.1, 1.6, 1.1, 1.1, 1.1])
    code, figures, stderr = run_measure("tx", *IDD_WINDOW, path)
    assert code == 0, stderr
    assert figures["start_ns"] == pytest.approx(1.4, abs=0.02)
    assert figures["stop_ns"] == pytest.approx(1.6, abs=0.02)


@pytest.mark.parametrize("amplitudes", [[24.0, 36.0, 30.0, 30.0, 30.0],
                                        [30.0, 30.0, 30.0, 36.0, 24.0]])
def test_tx_amplitude_by_burst(tmp_path, amplitudes):
    # the levels of each burst follow its own settled amplitude
    path = tx_record(tmp_path / "tx.dat", amplitude_mv=amplitudes)
    code, figures, stderr = run_measure("tx", *IDD_WINDOW, path)
    assert code == 0, stderr
    assert figures["vin_min_mv"] == pytest.approx(24.0, rel=0.005)
    assert figures["vin_max_mv"] == pytest.approx(36.0, rel=0.005)
    assert figures["start_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["stop_ns"] == pytest.approx(1.1, abs=0.02)


def test_tx_amplitude_from(tmp_path):
    # the long burst ends at 30 ns
    path = tx_record(tmp_path / "tx.dat", amplitude_mv=[20.0, 30.0, 30.0, 30.0, 30.0])
    for from_ns, vin_min in [(0.0, 20.0), (35.0, 30.0)]:
        code, figures, stderr = run_measure("tx", *IDD_WINDOW, "--from-ns", from_ns, path)
        assert code == 0, stderr
        assert figures["vin_min_mv"] == pytest.approx(vin_min, rel=0.005)


@pytest.mark.parametrize("residue_mv", [0.0, 0.01])
def test_tx_burst_without_carrier(tmp_path, residue_mv):
    # a residue under the 1 mV floor must not set the start and stop levels
    path = tx_record(tmp_path / "tx.dat", amplitude_mv=[30.0, 30.0, residue_mv, 30.0, 30.0])
    code, figures, stderr = run_measure("tx", *IDD_WINDOW, path)
    assert code == 1
    assert "start_ns" not in figures and "stop_ns" not in figures
    assert "start_ns" in stderr and "stop_ns" in stderr and "60.000 ns" in stderr
    if residue_mv:
        assert figures["vin_min_mv"] == pytest.approx(residue_mv, rel=0.005)
    else:
        assert "vin_min_mv" not in figures and "vin_min_mv" in stderr
    assert figures["vin_max_mv"] == pytest.approx(30.0, rel=0.005)


def test_tx_carrier_stays_on(tmp_path):
    path = tx_record(tmp_path / "tx.dat", stop_ns=[1.1, 1.1, 12.0, 1.1, 1.1])
    code, figures, stderr = run_measure("tx", *IDD_WINDOW, path)
    assert code == 1
    # the next burst then starts with its envelope already high
    assert "stop_ns" not in figures and "din rise at 80.000 ns" in stderr
    assert "start_ns" not in figures and "din rise of the burst at 80.000 ns" in stderr


def test_tx_stop_before_a_quiet_stretch(tmp_path):
    # The carrier ends abruptly at 0.5 ns after the fall and the next peak
    # lies at the next burst, so the 10 % crossing must sit within a carrier
    # period of the last large peak, not on the line to the far one.
    path = tmp_path / "tx.dat"
    tx_record(path)
    table = np.loadtxt(path, skiprows=1)
    time, vgd = table[:, 0], table[:, 3]
    for _, fall in TX_BURSTS_NS:
        quiet = (time > (fall + 0.5) * NS) & (time < (fall + 6) * NS)
        # a residue that never crosses zero and grows to 1 uV, so the one
        # half-cycle of the stretch has its peak at its far end
        vgd[quiet] = 1e-6 * (time[quiet] - (fall + 0.5) * NS) / (5.5 * NS)
    header = open(path).readline()
    np.savetxt(path, table, header=header.strip(), comments="")
    code, figures, stderr = run_measure("tx", *IDD_WINDOW, path)
    assert code == 0, stderr
    assert figures["stop_ns"] < 0.5 + 0.42


def test_tx_incomplete_burst(tmp_path):
    path = tx_record(tmp_path / "tx.dat", bursts=[(10.0, 130.0)])
    code, figures, stderr = run_measure("tx", *IDD_WINDOW, path)
    assert code == 2 and not figures and "no burst" in stderr


def test_tx_idd_window_outside(tx_default):
    code, figures, stderr = run_measure("tx", "--idd-from-ns", 100, "--idd-to-ns", 130, tx_default)
    assert code == 2 and not figures and "idd window" in stderr


def test_tx_missing_column(tmp_path, tx_default):
    lines = [line.split() for line in tx_default.read_text().splitlines()]
    drop = lines[0].index("vgd")
    path = tmp_path / "tx.dat"
    path.write_text("".join(" ".join(fields[:drop] + fields[drop + 1:]) + "\n" for fields in lines))
    code, figures, stderr = run_measure("tx", *IDD_WINDOW, path)
    assert code == 2 and not figures and "no column vgd" in stderr


# ======================================================================
# Bad input
# ======================================================================

COMMANDS = ["link", "trim", "tian", "settle", "cmti", "tx"]
OPTIONS = {"tx": IDD_WINDOW}


@pytest.mark.parametrize("command", COMMANDS)
def test_missing_file(tmp_path, command):
    code, figures, stderr = run_measure(command, *OPTIONS.get(command, []), tmp_path / "absent.dat")
    assert code == 2 and not figures and "absent.dat" in stderr


@pytest.mark.parametrize("command", COMMANDS)
def test_empty_file(tmp_path, command):
    path = tmp_path / "empty.dat"
    path.write_text("\n")
    code, figures, stderr = run_measure(command, *OPTIONS.get(command, []), path)
    assert code == 2 and not figures and "empty" in stderr


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("case", ["measure_short_line.dat", "measure_bad_value.dat"])
def test_garbled_line(command, case):
    code, figures, stderr = run_measure(command, *OPTIONS.get(command, []), CASES / case)
    assert code == 2 and not figures and "line 5" in stderr


@pytest.mark.parametrize("command", COMMANDS)
def test_single_row(tmp_path, command):
    path = tmp_path / "row.dat"
    path.write_text(" time en ct\n 0 0 0\n")
    code, figures, stderr = run_measure(command, *OPTIONS.get(command, []), path)
    assert code == 2 and not figures and "too short" in stderr


def test_missing_column_link(tmp_path):
    path = link_record(tmp_path / "link.dat")
    lines = path.read_text().splitlines()
    kept = [" ".join(line.split()[:3] + line.split()[4:]) for line in lines]
    path.write_text("\n".join(kept) + "\n")
    code, figures, stderr = run_measure("link", path)
    assert code == 2 and not figures and "dout" in stderr


def test_missing_column_trim(tmp_path):
    path = tmp_path / "trim.dat"
    trim_record(path, 6.6, 0.5, 0.3, drop="code3")
    code, figures, stderr = run_measure("trim", path)
    assert code == 2 and not figures and "code3" in stderr


def test_missing_column_tian(tmp_path):
    path = tian_record(tmp_path / "t.dat", single_pole(200.0, 1e3), FREQUENCY)
    text = path.read_text().replace("i(vtian)", "i(vother)")
    path.write_text(text)
    code, figures, stderr = run_measure("tian", path)
    assert code == 2 and not figures and "vtian" in stderr


def test_missing_column_settle(tmp_path):
    code, figures, stderr = run_measure("settle", settle_record(tmp_path / "s.dat", 0.6, drop="ct"))
    assert code == 2 and not figures and "ct" in stderr
