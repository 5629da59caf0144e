#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py  real-number model against the transistors
# ----------------------------------------------------------------------
import math
import os
import pathlib
import re
import subprocess
import sys
import types

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import prbs7  # noqa: E402

NS = 1e-9
MV = 1e-3
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

# ======================================================================
# Stimulus
# ======================================================================

# runs of seven, three, two and one of either level, both edges of each
PATTERN = "1111111010011000"
START_NS = 1230.0
BIT_NS = 10.0
EDGE_NS = 0.3
THRESHOLD = 6
CARRIER_HZ = 2.4e9

# carrier step of the detector run
STEP_ON_NS = 10.0
STEP_OFF_NS = 35.0
GRID_S = 5e-12

# transmitter burst fit
TX_SETTLE_NS = 3.0
# The start at ss_hot grows over several ns, so the fit reads 6 ns past
# each edge and allows time constants to 10 ns.
TX_WINDOW_NS = (-0.5, 6.0)
TX_DELAY_MAX_NS = 3.0
TX_TAU_NS = (0.005, 10.0)
# The loop integrates from 4 ns after a rising din edge (the blanking RC
# of olexa_tx) and settles in tens to hundreds of ns of that time.
TX_BLANK_NS = 4.0
TX_LOOP_NS = (2.0, 2000.0)
# The kick sets part of the carrier within a half cycle, and the
# envelope grows from there; its share is fitted on this grid.
TX_KICKS = tuple(np.linspace(0.0, 0.9, 10))
# The kick can overshoot the settled carrier by about a fifth, which one
# pole does not follow, so the misfit allowed is 30% of the carrier.
TX_FIT_RMS = 0.3
TX_FIT_PEAKS = 5

MODEL_SOURCES = ["model/olexa_detector_model.sv", "model/olexa_baseband_model.sv",
                 "model/olexa_slicer_model.sv", "model/olexa_rx_model.sv",
                 "model/olexa_tx_model.sv", "rtl/olexa_trim.sv", "bench/model/olexa_model_tb.sv"]


class BenchError(Exception):
    pass


# ======================================================================
# Waveform fits
# ======================================================================


def resample(time, values, step=GRID_S):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def carrier_mean(values, step=GRID_S):
    """Centred mean over one carrier period, which removes the ripple
    without moving an edge."""
    count = max(1, int(round(1.0 / CARRIER_HZ / step)))
    kernel = np.ones(count) / count
    padded = np.concatenate((np.full(count, values[0]), values, np.full(count, values[-1])))
    return np.convolve(padded, kernel, "same")[count:-count]


def one_pole(target, tau_rise, tau_fall=None, step=GRID_S):
    """First-order response with one time constant while rising and
    another while falling, starting at the first target value."""
    tau_fall = tau_rise if tau_fall is None else tau_fall
    keep_rise = math.exp(-step / tau_rise)
    keep_fall = math.exp(-step / tau_fall)
    response = np.empty_like(target)
    state = target[0]
    for index, value in enumerate(target):
        keep = keep_rise if value > state else keep_fall
        state = value + (state - value) * keep
        response[index] = state
    return response


def golden(cost, low, high, count=40):
    """Minimum of a one-dimensional cost on [low, high]."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    cost_c, cost_d = cost(c), cost(d)
    for _ in range(count):
        if cost_c < cost_d:
            b, d, cost_d = d, c, cost_c
            c = b - ratio * (b - a)
            cost_c = cost(c)
        else:
            a, c, cost_c = c, d, cost_d
            d = a + ratio * (b - a)
            cost_d = cost(d)
    return (a + b) / 2


def window(grid, start, stop):
    inside = (grid >= start) & (grid < stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"record holds too little of {start / NS:g} to {stop / NS:g} ns")
    return inside


def fit_pole(target, measured, rising, falling):
    """Time constants of one_pole(target) that best follow the measured
    response on the rising and the falling window."""
    def rms(tau_r, tau_f, inside):
        error = one_pole(target, tau_r, tau_f) - measured
        return float(np.sqrt(np.mean(error[inside] ** 2)))

    tau_rise = golden(lambda tau: rms(tau, tau, rising), 0.01 * NS, 5 * NS)
    tau_fall = golden(lambda tau: rms(tau_rise, tau, falling), 0.01 * NS, 5 * NS)
    return tau_rise, tau_fall


def step_levels(grid, values, on_ns, off_ns):
    """Level before the step and settled level before it ends."""
    before = values[window(grid, (on_ns - 4) * NS, (on_ns - 0.5) * NS)].mean()
    after = values[window(grid, (off_ns - 8) * NS, (off_ns - 0.5) * NS)].mean()
    return before, after


def crossing(grid, values, level, start, stop, falling):
    inside = window(grid, start, stop)
    times, signal = grid[inside], values[inside]
    up, down = measure.crossings(times, signal, level)
    edges = down if falling else up
    if not edges.size:
        raise BenchError(f"no {'falling' if falling else 'rising'} crossing of {level:g} "
                         f"between {start / NS:g} and {stop / NS:g} ns")
    return edges[0]


def delay_error_pct(model, transistor):
    """Worse relative error of the model's two delays, in percent."""
    errors = [abs(model[edge] - transistor[edge]) / transistor[edge] * 100
              for edge in ("rise", "fall")]
    return max(errors)


# ======================================================================
# Block figures
# ======================================================================


def detector_figures(table, on_ns=STEP_ON_NS, off_ns=STEP_OFF_NS):
    """Gain and pole of the detector from its carrier step."""
    time = table.column("time")
    grid, env = resample(time, table.column("env"))
    _, vgd = resample(time, table.column("vgd"))
    _, dp = resample(time, table.column("dp"))
    _, dn = resample(time, table.column("dn"))

    output = carrier_mean(dp - dn) / MV
    idle, loaded = step_levels(grid, output, on_ns, off_ns)
    swing = idle - output
    swing_on = idle - loaded
    if swing_on <= 0:
        raise BenchError(f"the carrier raised the detector output by {-swing_on:.3g} mV")
    vin = np.abs(vgd[window(grid, (on_ns + 10) * NS, (off_ns - 0.5) * NS)]).max() / MV

    gain = swing_on / vin ** 2
    target = gain * (vin * env) ** 2
    rising = window(grid, (on_ns - 0.5) * NS, (on_ns + 10) * NS)
    falling = window(grid, (off_ns - 0.5) * NS, (off_ns + 10) * NS)
    tau_rise, tau_fall = fit_pole(target, swing, rising, falling)
    return {"vin_mv": vin, "det_swing_mv": swing_on, "det_gain_per_mv": gain,
            "det_tau_rise_ns": tau_rise / NS, "det_tau_fall_ns": tau_fall / NS,
            "det_idle_mv": idle}


def baseband_figures(table, slicer_trip_mv, on_ns=STEP_ON_NS, off_ns=STEP_OFF_NS):
    """Pole of the baseband and delay of the slicer with its buffer,
    each read at its own ports."""
    time = table.column("time")
    grid, dp = resample(time, table.column("dp"))
    _, dn = resample(time, table.column("dn"))
    _, bbp = resample(time, table.column("bbp"))
    _, bbn = resample(time, table.column("bbn"))
    _, dout = resample(time, table.column("dout"))
    _, vdd = resample(time, table.column("vdd"))

    # baseband pole, referred to the detector output
    detector = carrier_mean(dp - dn) / MV
    output = carrier_mean(bbp - bbn) / MV
    detector_idle, detector_on = step_levels(grid, detector, on_ns, off_ns)
    output_idle, output_on = step_levels(grid, output, on_ns, off_ns)
    gain = (output_idle - output_on) / (detector_idle - detector_on)
    if gain <= 0:
        raise BenchError(f"baseband gain {gain:.3g} is not positive")
    swing_in = detector_idle - detector
    swing_out = (output_idle - output) / gain
    rising = window(grid, (on_ns - 0.5) * NS, (on_ns + 10) * NS)
    falling = window(grid, (off_ns - 0.5) * NS, (off_ns + 10) * NS)
    edges = rising | falling
    tau = golden(lambda value: float(np.sqrt(np.mean(
        (one_pole(swing_in, value) - swing_out)[edges] ** 2))), 0.005 * NS, 5 * NS)

    # slicer delay from its own trip level at its inputs
    # The crossing is read on the raw input, ripple included, which the
    # slicer sees; on the mean over a carrier period the model's error
    # grew from 6.0 to 7.3% at ff_cold_rhigh.
    level = (bbp - bbn) / MV
    cross_on = crossing(grid, level, slicer_trip_mv, on_ns * NS - 0.5 * NS, off_ns * NS, True)
    cross_off = crossing(grid, level, slicer_trip_mv, off_ns * NS - 0.5 * NS, grid[-1], False)
    half = vdd / 2
    out_rise = crossing(grid, dout - half, 0.0, cross_on, off_ns * NS, False)
    out_fall = crossing(grid, dout - half, 0.0, cross_off, grid[-1], True)
    return {"bb_gain": gain, "bb_tau_ns": tau / NS,
            "slicer_delay_rise_ns": (out_rise - cross_on) / NS,
            "slicer_delay_fall_ns": (out_fall - cross_off) / NS}


def delayed_pole(times, edge, level, delay, tau, rising, kick=0.0):
    """Envelope after a din edge: held for the delay, then one pole
    toward the level when rising, from the kick's share of it, or toward
    zero when falling. edge and level may be given for each time."""
    after = np.maximum(times - edge - delay, 0.0)
    decay = np.exp(-after / tau)
    if not rising:
        return level * decay
    return np.where(times >= edge + delay, level * (1 - (1 - kick) * decay), 0.0)


def fit_edge(times, values, edge, level, rising):
    """Delay, time constant and kick of delayed_pole that best follow
    the envelope peaks around the din edges, all edges at once. A stop
    has no kick."""
    def rms(delay, tau, kick):
        error = delayed_pole(times, edge, level, delay, tau, rising, kick) - values
        return float(np.sqrt(np.mean(error ** 2)))

    def best_delay(tau, kick):
        return golden(lambda delay: rms(delay, tau, kick), 0.0, TX_DELAY_MAX_NS * NS)

    def best_tau(kick):
        return golden(lambda value: rms(best_delay(value, kick), value, kick), low, high)

    low, high = (bound * NS for bound in TX_TAU_NS)
    fits = []
    for kick in (TX_KICKS if rising else (0.0,)):
        tau = best_tau(kick)
        delay = best_delay(tau, kick)
        fits.append((rms(delay, tau, kick), delay, tau, kick))
    _, delay, tau, kick = min(fits)

    name = "start" if rising else "stop"
    scale = float(np.mean(level))
    if delay > 0.99 * TX_DELAY_MAX_NS * NS or tau > 0.99 * high:
        raise BenchError(f"transmitter {name} fit ran to the end of its range "
                         f"(delay {delay / NS:.3g} ns, time constant {tau / NS:.3g} ns)")
    if rms(delay, tau, kick) > TX_FIT_RMS * scale:
        raise BenchError(f"transmitter {name}: the envelope does not follow one delayed pole "
                         f"({rms(delay, tau, kick) / scale * 100:.0f}% of the carrier)")
    return delay, tau, kick


def bursts_of(time, din):
    """Rising and falling crossings of din (0 to 1) that pair into bursts."""
    bursts = measure.bursts_of(time, din, np.ones_like(din))[2]
    if not bursts:
        raise BenchError("din has no burst with both edges")
    return bursts


def integrating_time(times, bursts):
    """Time for which the amplitude loop has integrated up to each of
    times: from TX_BLANK_NS after each rising din edge to its fall."""
    total = np.zeros_like(times)
    for rise, fall in bursts:
        total += np.clip(np.minimum(times, fall) - rise - TX_BLANK_NS * NS, 0.0, None)
    return total


def settled_part(peak_time, peak, bursts):
    """Which carrier peaks lie from TX_SETTLE_NS after din rises to its
    fall, as the transmitter rows read them; fails with no carrier there."""
    inside = np.zeros(peak_time.size, dtype=bool)
    for rise, fall in bursts:
        inside |= (peak_time >= rise + TX_SETTLE_NS * NS) & (peak_time <= fall)
    if not inside.any() or peak[inside].mean() < measure.CARRIER_FLOOR:
        raise BenchError(f"no carrier in the burst at {bursts[0][0] / NS:.3f} ns")
    return inside


def fit_loop(t_int, values):
    """Settled carrier, first carrier and time constant of
    settled + (first - settled) exp(-t_int / tau) that best follow the
    carrier peaks against the loop's integrating time."""
    def solve(tau):
        basis = np.column_stack((np.ones_like(t_int), np.exp(-t_int / tau)))
        weights = np.linalg.lstsq(basis, values, rcond=None)[0]
        if weights[0] < 0:
            # a carrier that falls through the whole record settles at no
            # less than zero
            change = float(basis[:, 1] @ values / (basis[:, 1] @ basis[:, 1]))
            weights = np.array([0.0, change])
        error = basis @ weights - values
        return weights, float(np.sqrt(np.mean(error ** 2)))

    low, high = (bound * NS for bound in TX_LOOP_NS)
    tau = golden(lambda value: solve(value)[1], low, high)
    (settled, change), misfit = solve(tau)
    if misfit > TX_FIT_RMS * float(np.mean(values)):
        raise BenchError(f"the carrier does not follow the loop's settling "
                         f"({misfit / np.mean(values) * 100:.0f}% of the carrier)")
    return settled, settled + change, tau


def loop_level(t_int, settled, first, tau):
    return settled + (first - settled) * np.exp(-t_int / tau)


def transmitter_figures(table):
    """Carrier of the amplitude loop from its first burst on, and the
    start and stop of every burst, fitted on the peak of |gp - gn| in
    each half cycle."""
    time = table.column("time")
    vgd = table.column("vgd")
    bursts = bursts_of(time, table.column("din") / table.column("vdd"))
    if max(fall - rise for rise, fall in bursts) < 2 * TX_SETTLE_NS * NS:
        raise BenchError("no burst is long enough to settle")
    peak_time, peak = measure.envelope_peaks(time, vgd)

    # carrier level: the settled part of every burst against the loop's
    # integrating time
    inside = settled_part(peak_time, peak, bursts)
    settled, first, tau_loop = fit_loop(integrating_time(peak_time[inside], bursts), peak[inside])
    figures = {"tx_carrier_mv": float(peak[inside].mean()) / MV, "tx_vin_mv": settled / MV,
               "tx_vin0_mv": first / MV, "tx_tau_loop_ns": tau_loop / NS}

    # start and stop
    # Each edge's pole runs toward the loop's level at that edge. A start
    # by the kick is a step within one half cycle, so its time constant
    # can come out at the bottom of the range, near the model's own step.
    for index, rising, delay_name, tau_name in ((0, True, "tx_start_ns", "tx_tau_rise_ns"),
                                                (1, False, "tx_stop_ns", "tx_tau_fall_ns")):
        times, values, edges = [], [], []
        for burst in bursts:
            edge = burst[index]
            near = ((peak_time >= edge + TX_WINDOW_NS[0] * NS)
                    & (peak_time <= edge + TX_WINDOW_NS[1] * NS))
            if np.count_nonzero(near) < TX_FIT_PEAKS:
                raise BenchError(f"too few carrier peaks around the din edge at {edge / NS:.3f} ns")
            times.append(peak_time[near])
            values.append(peak[near])
            edges.append(np.full(np.count_nonzero(near), edge))
        times, values, edges = (np.concatenate(part) for part in (times, values, edges))
        levels = loop_level(integrating_time(edges, bursts), settled, first, tau_loop)
        delay, tau, kick = fit_edge(times, values, edges, levels, rising)
        figures[delay_name] = delay / NS
        figures[tau_name] = tau / NS
        if rising:
            figures["tx_kick"] = kick
    return figures


def level_figures(levels):
    """Trip level, trim step and threshold step, referred to the
    detector output, from the operating points."""
    for name in ("code", "level24_mv", "level32_mv", "level40_mv", "found_mv",
                 "threshold6_mv", "trip_mv", "slicer_trip_mv"):
        if name not in levels:
            raise BenchError(f"levels run printed no {name}")
    step = (levels["level40_mv"] - levels["level24_mv"]) / 16
    if step <= 0:
        raise BenchError(f"trim step {step:.3g} mV is not positive")
    return {"offset_mv": levels["level32_mv"] - levels["trip_mv"],
            "step_mv": step,
            "threshold_step_mv": (levels["threshold6_mv"] - levels["found_mv"]) / THRESHOLD,
            "threshold_mv": levels["threshold6_mv"] - levels["trip_mv"]}


# ======================================================================
# Runs
# ======================================================================


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def run_deck(deck, folder, params=()):
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "bench" / "model" / deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = [text[0], f".include {setting('HEADER')}", f".include {setting('NETLIST')}"] + text[1:]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    lines[ends[-1]:ends[-1]] = [f".param {name}={value}" for name, value in params]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")

    # the kit's per-finger binning, as sign-off runs its decks
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)})
    output = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"simulation interrupted|^Error", output, re.M):
        raise BenchError(f"{deck}: ngspice failed, see {folder / 'run.log'}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and measure.is_number(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    return figures


def link_figures(path, bits, bit_ns):
    table = measure.read_table(path)
    report = measure.measure_link(table, types.SimpleNamespace(bits=bits, bit_ns=bit_ns))
    if report.problems:
        raise BenchError(f"{path}: " + "; ".join(report.problems))
    return report.figures


def pwl_lines(name, node, time, values):
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {moment:.6e} {value:.7e}" for moment, value in zip(time, values)]
    return lines + ["+ )"]


def envelope_lines(bits):
    points = prbs7.envelope([int(bit) for bit in bits], START_NS, BIT_NS, EDGE_NS)
    return ["venv env 0 pwl("] + [f"+ {moment:.4f}n {value}" for moment, value in points] + ["+ )"]


def run_model(folder, parameters, bits, bit_ns, stop_ns):
    """The model and the sequencer on one pattern, measured as the link
    bench measures the transistors."""
    folder.mkdir(parents=True, exist_ok=True)
    settings = {**parameters, "START_NS": START_NS, "BIT_NS": bit_ns, "EDGE_NS": EDGE_NS,
                "STOP_NS": stop_ns, "THRESHOLD": THRESHOLD}
    command = ["iverilog", "-g2012", "-s", "olexa_model_tb", "-o", "model.vvp"]
    command += [f"-Polexa_model_tb.{name}={value}" if isinstance(value, int)
                else f"-Polexa_model_tb.{name}={float(value):.9g}" for name, value in settings.items()]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    with open(folder / "model.log", "w") as log:
        built = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        # iverilog reports a bad -P value and still builds
        if built.returncode != 0 or "error" in (folder / "model.log").read_text().lower():
            raise BenchError(f"the model did not build, see {folder / 'model.log'}")
        ran = subprocess.run(["vvp", "-n", "model.vvp", f"+bits={bits}"], cwd=folder,
                             stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "model.log").read_text()
    if ran.returncode != 0 or "$finish called" not in output:
        raise BenchError(f"the model did not run to its end, see {folder / 'model.log'}")
    return link_figures(folder / "model.dat", len(bits), bit_ns)


# ======================================================================
# Bench
# ======================================================================


def transmitter_part(work, held, parameters, stop_ns):
    """Transmitter into the held channel on the short pattern: its
    envelope for the model, and the delays from din to dout on
    transistors; then the model with the transmitter in front."""
    (work / "tx").mkdir(parents=True, exist_ok=True)
    (work / "tx" / "envelope.inc").write_text("\n".join(envelope_lines(PATTERN)) + "\n")
    run_deck("tx.sp", work / "tx", held)
    table = measure.read_table(work / "tx" / "tx.dat")
    figures = transmitter_figures(table)
    transistor_e2e = link_figures(work / "tx" / "link.dat", len(PATTERN), BIT_NS)

    transmitter = {
        "TX_MODEL": 1,
        "TX_VIN_MV": figures["tx_vin_mv"],
        "TX_VIN0_MV": figures["tx_vin0_mv"],
        "TX_TAU_LOOP_NS": figures["tx_tau_loop_ns"],
        "TX_BLANK_NS": TX_BLANK_NS,
        "TX_START_NS": figures["tx_start_ns"],
        "TX_TAU_RISE_NS": figures["tx_tau_rise_ns"],
        "TX_KICK": figures["tx_kick"],
        "TX_STOP_NS": figures["tx_stop_ns"],
        "TX_TAU_FALL_NS": figures["tx_tau_fall_ns"],
    }
    e2e = run_model(work / "model_e2e", {**parameters, **transmitter}, PATTERN, BIT_NS, stop_ns)

    reference_e2e = {"rise": transistor_e2e["tpd_rise_ns"], "fall": transistor_e2e["tpd_fall_ns"]}
    modelled_e2e = {"rise": e2e["tpd_rise_ns"], "fall": e2e["tpd_fall_ns"]}
    figures.update({
        "transistor_e2e_errors": transistor_e2e["errors"],
        "transistor_e2e_tpd_rise_ns": reference_e2e["rise"],
        "transistor_e2e_tpd_fall_ns": reference_e2e["fall"],
        "model_e2e_errors": e2e["errors"],
        "model_e2e_tpd_rise_ns": modelled_e2e["rise"],
        "model_e2e_tpd_fall_ns": modelled_e2e["fall"],
        "e2e_tpd_error_pct": delay_error_pct(modelled_e2e, reference_e2e),
    })
    return figures


def receiver_parameters(work):
    """Block runs of the receiver and the model's parameters from them:
    figures, the held settings of the channel, and the parameters."""
    figures = {}

    # levels and trim on operating points
    levels = run_deck("levels.sp", work / "levels")
    figures.update(level_figures(levels))
    code = int(round(levels["code"]))
    held = [("code", code), ("half", 1), ("thr", THRESHOLD)]
    figures["code_levels"] = code

    # detector step
    run_deck("detector.sp", work / "detector", held)
    figures.update(detector_figures(measure.read_table(work / "detector" / "detector.dat")))

    # baseband and slicer on the recorded detector output
    table = measure.read_table(work / "detector" / "detector.dat")
    drive = pwl_lines("vdrive_p", "dp", table.column("time"), table.column("dp"))
    drive += pwl_lines("vdrive_n", "dn", table.column("time"), table.column("dn"))
    (work / "baseband").mkdir(parents=True, exist_ok=True)
    (work / "baseband" / "drive.inc").write_text("\n".join(drive) + "\n")
    terminals = [(name, levels[name]) for name in ("dp_v", "ct_v", "ctr_v", "ota_v", "ref_v")
                 if name in levels]
    if len(terminals) != 5:
        raise BenchError("levels run printed no terminal voltages")
    run_deck("baseband.sp", work / "baseband", held + terminals)
    figures.update(baseband_figures(measure.read_table(work / "baseband" / "baseband.dat"),
                                    levels["slicer_trip_mv"]))

    parameters = {
        "VIN_MV": figures["vin_mv"],
        "DET_GAIN": figures["det_gain_per_mv"],
        "DET_TAU_RISE_NS": figures["det_tau_rise_ns"],
        "DET_TAU_FALL_NS": figures["det_tau_fall_ns"],
        "BB_TAU_NS": figures["bb_tau_ns"],
        "OFFSET_MV": figures["offset_mv"],
        "STEP_MV": figures["step_mv"],
        "THRESHOLD_STEP_MV": figures["threshold_step_mv"],
        "DELAY_RISE_NS": figures["slicer_delay_rise_ns"],
        "DELAY_FALL_NS": figures["slicer_delay_fall_ns"],
    }
    return figures, held, parameters


def receiver_bench(work):
    """The model bench: the receiver's model against the channel on
    transistors, and the model's own delays at 100 and 200 Mb/s."""
    figures, held, parameters = receiver_parameters(work)

    # whole channel, short pattern
    (work / "channel").mkdir(parents=True, exist_ok=True)
    (work / "channel" / "envelope.inc").write_text("\n".join(envelope_lines(PATTERN)) + "\n")
    channel = run_deck("channel.sp", work / "channel")
    stop_ns = START_NS + (len(PATTERN) + 2) * BIT_NS
    transistor = link_figures(work / "channel" / "channel.dat", len(PATTERN), BIT_NS)

    # model
    short = run_model(work / "model_short", parameters, PATTERN, BIT_NS, stop_ns)
    full = run_model(work / "model_100m", parameters, "".join(map(str, prbs7.prbs7(127))),
                     BIT_NS, START_NS + 130 * BIT_NS)
    fast = run_model(work / "model_200m", parameters, "".join(map(str, prbs7.prbs7(127))),
                     BIT_NS / 2, START_NS + 130 * BIT_NS / 2)
    reference = {"rise": transistor["tpd_rise_ns"], "fall": transistor["tpd_fall_ns"]}
    modelled = {"rise": short["tpd_rise_ns"], "fall": short["tpd_fall_ns"]}
    figures.update({
        "code_channel": int(round(channel["code"])),
        "transistor_errors": transistor["errors"],
        "transistor_tpd_rise_ns": reference["rise"],
        "transistor_tpd_fall_ns": reference["fall"],
        "model_short_errors": short["errors"],
        "model_tpd_rise_ns": modelled["rise"],
        "model_tpd_fall_ns": modelled["fall"],
        "tpd_error_pct": delay_error_pct(modelled, reference),
        "tpd_ns": max(full["tpd_rise_ns"], full["tpd_fall_ns"]),
        "pwd_ns": full["pwd_ns"],
        "errors_100m": full["errors"],
        "errors_200m": fast["errors"],
    })
    return figures


def end_to_end_bench(work):
    """The model_e2e bench: the receiver's model with the transmitter's
    in front, against the channel end to end on transistors."""
    _, held, parameters = receiver_parameters(work)
    stop_ns = START_NS + (len(PATTERN) + 2) * BIT_NS
    return transmitter_part(work, held, parameters, stop_ns)


def main(argv):
    benches = {"receiver": receiver_bench, "e2e": end_to_end_bench}
    if len(argv) != 1 or argv[0] not in benches:
        raise BenchError(f"usage: model.py {{{' | '.join(benches)}}}")
    figures = benches[argv[0]](pathlib.Path(setting("DIR")))
    for name, value in figures.items():
        print(f"{name} = {measure.format_value(value)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, measure.InputError, KeyError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
