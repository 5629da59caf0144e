# ----------------------------------------------------------------------
# test_model_bench.py  model bench fits and the model's own delays
# ----------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import model  # noqa: E402

NS = 1e-9


def table(columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    return measure.Table("synthetic", names, data)


def step_envelope(grid, on_ns, off_ns):
    return np.clip((grid - (on_ns - 0.15) * NS) / (0.3 * NS), 0, 1) \
        * np.clip(((off_ns + 0.15) * NS - grid) / (0.3 * NS), 0, 1)


# ======================================================================
# Pole fits
# ======================================================================


def test_fit_recovers_unequal_time_constants():
    grid = np.arange(0, 50 * NS, model.GRID_S)
    target = 10 * step_envelope(grid, 10, 35)
    measured = model.one_pole(target, 0.5 * NS, 1.2 * NS)
    rising = model.window(grid, 9.5 * NS, 20 * NS)
    falling = model.window(grid, 34.5 * NS, 45 * NS)
    tau_rise, tau_fall = model.fit_pole(target, measured, rising, falling)
    assert tau_rise == pytest.approx(0.5 * NS, rel=0.02)
    assert tau_fall == pytest.approx(1.2 * NS, rel=0.02)


def test_carrier_mean_keeps_the_edge():
    grid = np.arange(0, 20 * NS, model.GRID_S)
    level = np.where(grid > 10 * NS, 1.0, 0.0)
    ripple = 0.2 * np.sin(2 * np.pi * model.CARRIER_HZ * grid)
    smooth = model.carrier_mean(level + ripple)
    up, _ = measure.crossings(grid, smooth, 0.5)
    assert up[0] == pytest.approx(10 * NS, abs=0.02 * NS)
    assert np.ptp(smooth[(grid > 12 * NS) & (grid < 18 * NS)]) < 0.02


# ======================================================================
# Detector run
# ======================================================================


def detector_table(gain, vin_mv, tau_ns, sign=1):
    grid = np.arange(0, 50 * NS, model.GRID_S)
    env = step_envelope(grid, 10, 35)
    swing = model.one_pole(gain * (vin_mv * env) ** 2, tau_ns * NS) * 1e-3
    ripple = 0.3e-3 * env * np.sin(2 * np.pi * model.CARRIER_HZ * grid)
    vgd = vin_mv * 1e-3 * env * np.sin(2 * np.pi * model.CARRIER_HZ * grid)
    return table({"time": grid, "v(env)": env, "vgd": vgd,
                  "v(dp)": 1.2 - sign * swing + ripple, "v(dn)": np.full_like(grid, 1.19)})


def test_detector_known_answer():
    figures = model.detector_figures(detector_table(0.015, 49.0, 0.8))
    assert figures["det_gain_per_mv"] == pytest.approx(0.015, rel=0.02)
    assert figures["det_swing_mv"] == pytest.approx(0.015 * 49.0 ** 2, rel=0.02)
    assert figures["det_tau_rise_ns"] == pytest.approx(0.8, rel=0.05)
    assert figures["det_tau_fall_ns"] == pytest.approx(0.8, rel=0.05)
    assert figures["det_idle_mv"] == pytest.approx(10.0, abs=0.05)


def test_detector_output_that_rises_fails():
    with pytest.raises(model.BenchError):
        model.detector_figures(detector_table(0.015, 49.0, 0.8, sign=-1))


# ======================================================================
# Baseband and slicer run
# ======================================================================


def baseband_table(delay_rise_ns, delay_fall_ns):
    grid = np.arange(0, 50 * NS, model.GRID_S)
    swing = 30 * model.one_pole(step_envelope(grid, 10, 35), 0.5 * NS)
    detector = 12.0 - swing
    output = 15 * model.one_pole(detector, 0.15 * NS)
    level = output - 20.0
    up, down = measure.crossings(grid, level, 0.0)
    dout = np.where((grid > down[0] + delay_rise_ns * NS) & (grid < up[0] + delay_fall_ns * NS),
                    1.8, 0.0)
    return table({"time": grid, "v(vdd)": np.full_like(grid, 1.8),
                  "v(dp)": 1.2 + detector * 1e-3, "v(dn)": np.full_like(grid, 1.2),
                  "v(bbp)": 1.4 + output * 1e-3, "v(bbn)": np.full_like(grid, 1.4),
                  "v(dout)": dout}), 20.0


def test_baseband_and_slicer_known_answer():
    record, trip = baseband_table(0.6, 0.9)
    figures = model.baseband_figures(record, trip)
    assert figures["bb_gain"] == pytest.approx(15, rel=0.02)
    assert figures["bb_tau_ns"] == pytest.approx(0.15, rel=0.1)
    assert figures["slicer_delay_rise_ns"] == pytest.approx(0.6, abs=0.02)
    assert figures["slicer_delay_fall_ns"] == pytest.approx(0.9, abs=0.02)


def test_slicer_delays_in_the_other_order():
    record, trip = baseband_table(0.9, 0.6)
    figures = model.baseband_figures(record, trip)
    assert figures["slicer_delay_rise_ns"] == pytest.approx(0.9, abs=0.02)
    assert figures["slicer_delay_fall_ns"] == pytest.approx(0.6, abs=0.02)


def test_slicer_that_never_switches_fails():
    record, trip = baseband_table(0.6, 0.9)
    with pytest.raises(model.BenchError):
        model.baseband_figures(record, trip + 1000.0)


# ======================================================================
# Transmitter run
# ======================================================================


BURSTS = ((5.0, 75.0), (85.0, 95.0), (115.0, 135.0), (165.0, 175.0), (185.0, 215.0))


def rise_time(delay, tau, kick, fraction):
    """Time after the din edge at which a start reaches the fraction of
    its level. Delay, time constant and kick trade off on half-cycle
    peaks, so the start is judged on these times."""
    if kick >= fraction:
        return delay
    return delay + tau * np.log((1 - kick) / (1 - fraction))


def assert_start(figures, start, tau_rise, kick=0.0):
    for fraction in (0.5, 0.9):
        fitted = rise_time(figures["tx_start_ns"], figures["tx_tau_rise_ns"], figures["tx_kick"],
                           fraction)
        assert fitted == pytest.approx(rise_time(start, tau_rise, kick, fraction), abs=0.06)


def transmitter_table(start_ns, tau_rise_ns, stop_ns, tau_fall_ns, level_mv=60.0, first_mv=None,
                      tau_loop_ns=40.0, kick=0.0, phase=0.3, bursts=BURSTS):
    """Carrier whose level settles from first_mv to level_mv over the
    loop's integrating time, each burst a delayed pole toward it."""
    first_mv = level_mv if first_mv is None else first_mv
    grid = np.arange(0, 230 * NS, model.GRID_S)
    din = np.zeros_like(grid)
    on = np.zeros_like(grid, dtype=bool)
    for rise, fall in bursts:
        din += step_envelope(grid, rise, fall)
        on |= (grid >= (rise + start_ns) * NS) & (grid < (fall + stop_ns) * NS)
    t_int = model.integrating_time(grid, [(rise * NS, fall * NS) for rise, fall in bursts])
    level = model.loop_level(t_int, level_mv, first_mv, tau_loop_ns * NS) * 1e-3
    target = np.where(on, level, 0.0)
    if kick:
        # the model's equations: at each start the envelope jumps to the
        # kick's share of the level, then follows one pole
        keep_rise = np.exp(-model.GRID_S / (tau_rise_ns * NS))
        keep_fall = np.exp(-model.GRID_S / (tau_fall_ns * NS))
        envelope = np.empty_like(target)
        state = 0.0
        for index, value in enumerate(target):
            if index and on[index] and not on[index - 1]:
                state = max(state, kick * value)
            state = value + (state - value) * (keep_rise if value > state else keep_fall)
            envelope[index] = state
    else:
        envelope = model.one_pole(target, tau_rise_ns * NS, tau_fall_ns * NS)
    return table({"time": grid, "v(din)": 1.8 * din, "v(vdd)": np.full_like(grid, 1.8),
                  "vgd": envelope * np.sin(2 * np.pi * model.CARRIER_HZ * grid + phase)})


@pytest.mark.parametrize("start, tau_rise, stop, tau_fall",
                         [(0.4, 0.25, 0.9, 0.45), (0.9, 0.45, 0.4, 0.25)])
def test_transmitter_known_answer(start, tau_rise, stop, tau_fall):
    figures = model.transmitter_figures(transmitter_table(start, tau_rise, stop, tau_fall))
    assert figures["tx_vin_mv"] == pytest.approx(60.0, rel=0.01)
    assert figures["tx_vin0_mv"] == pytest.approx(60.0, rel=0.01)
    assert_start(figures, start, tau_rise)
    assert figures["tx_stop_ns"] == pytest.approx(stop, abs=0.03)
    assert figures["tx_tau_fall_ns"] == pytest.approx(tau_fall, rel=0.05)


@pytest.mark.parametrize("first, settled, tau_loop", [(240.0, 60.0, 40.0), (30.0, 70.0, 15.0)])
def test_transmitter_loop_settling_known_answer(first, settled, tau_loop):
    # from above, as the precharge leaves it, and from below
    figures = model.transmitter_figures(transmitter_table(0.4, 0.25, 0.6, 0.3, level_mv=settled,
                                                          first_mv=first, tau_loop_ns=tau_loop))
    assert figures["tx_vin0_mv"] == pytest.approx(first, rel=0.03)
    assert figures["tx_vin_mv"] == pytest.approx(settled, rel=0.03)
    assert figures["tx_tau_loop_ns"] == pytest.approx(tau_loop, rel=0.1)
    assert_start(figures, 0.4, 0.25)
    assert figures["tx_stop_ns"] == pytest.approx(0.6, abs=0.05)


@pytest.mark.parametrize("kick, tau_rise", [(0.5, 1.0), (0.2, 0.6)])
def test_transmitter_kick_known_answer(kick, tau_rise):
    figures = model.transmitter_figures(transmitter_table(0.3, tau_rise, 0.6, 0.3, kick=kick))
    assert_start(figures, 0.3, tau_rise, kick)


def test_integrating_time_starts_after_the_blanking():
    bursts = [(10 * NS, 30 * NS), (40 * NS, 42 * NS), (50 * NS, 60 * NS)]
    times = np.array([12, 20, 35, 41, 55, 70]) * NS
    expected = np.array([0, 6, 16, 16, 17, 22]) * NS
    assert model.integrating_time(times, bursts) == pytest.approx(expected, abs=1e-15)


def test_transmitter_without_carrier_fails():
    with pytest.raises(model.BenchError):
        model.transmitter_figures(transmitter_table(0.4, 0.25, 0.9, 0.45, level_mv=0.0))


def test_transmitter_carrier_that_outlasts_din_fails():
    with pytest.raises(model.BenchError):
        model.transmitter_figures(transmitter_table(0.4, 0.25, 8.0, 0.45))


def test_transmitter_without_burst_fails():
    with pytest.raises(model.BenchError):
        model.transmitter_figures(transmitter_table(0.4, 0.25, 0.9, 0.45, bursts=((35.0, 240.0),)))


def test_transmitter_with_only_short_bursts_fails():
    with pytest.raises(model.BenchError):
        model.transmitter_figures(transmitter_table(0.4, 0.25, 0.9, 0.45,
                                                    bursts=((5.0, 10.0), (20.0, 25.0))))


def test_transmitter_record_garbled_or_short_of_a_column_fails(tmp_path):
    path = tmp_path / "tx.dat"
    path.write_text("time v(din) v(vdd) vgd\n0 0 1.8 0\n1e-9 1.8 1.8 x\n")
    with pytest.raises(measure.InputError):
        model.transmitter_figures(measure.read_table(path))
    record = transmitter_table(0.4, 0.25, 0.9, 0.45)
    columns = {name: values for name, values in record.vectors if name != "vgd"}
    with pytest.raises(measure.InputError):
        model.transmitter_figures(table(columns))


# ======================================================================
# Levels and agreement
# ======================================================================

LEVELS = {"code": 33, "level24_mv": -16.0, "level32_mv": 0.0, "level40_mv": 16.0,
          "found_mv": 3.0, "threshold6_mv": 15.0, "trip_mv": 1.0, "slicer_trip_mv": 14.0}


def test_levels_known_answer():
    figures = model.level_figures(LEVELS)
    assert figures["step_mv"] == pytest.approx(2.0)
    assert figures["offset_mv"] == pytest.approx(-1.0)
    assert figures["threshold_step_mv"] == pytest.approx(2.0)
    assert figures["threshold_mv"] == pytest.approx(14.0)


def test_levels_missing_or_inverted_fail():
    with pytest.raises(model.BenchError):
        model.level_figures({name: value for name, value in LEVELS.items() if name != "trip_mv"})
    with pytest.raises(model.BenchError):
        model.level_figures({**LEVELS, "level24_mv": 16.0, "level40_mv": -16.0})


def test_delay_error_takes_the_worse_edge_in_either_order():
    transistor = {"rise": 1.0, "fall": 2.0}
    assert model.delay_error_pct({"rise": 1.1, "fall": 2.0}, transistor) == pytest.approx(10)
    assert model.delay_error_pct({"rise": 1.0, "fall": 1.6}, transistor) == pytest.approx(20)
    assert model.delay_error_pct({"rise": 0.95, "fall": 2.3}, transistor) == pytest.approx(15)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "model.dat"
    path.write_text("time en env dout vdd\n0 0 0 0 1.8\n1e-9 0 x 0 1.8\n")
    with pytest.raises(measure.InputError):
        model.link_figures(path, 16, 10.0)


# ======================================================================
# The model's own delays
# ======================================================================


# fast poles, a threshold at a quarter of the swing
FAST_CHANNEL = {"VIN_MV": 50.0, "DET_GAIN": 0.016, "DET_TAU_RISE_NS": 0.01,
                "DET_TAU_FALL_NS": 0.01, "BB_TAU_NS": 0.01, "OFFSET_MV": -1.0,
                "STEP_MV": 2.0, "THRESHOLD_STEP_MV": 1.6667,
                "DELAY_RISE_NS": 1.0, "DELAY_FALL_NS": 1.0}
FAST_TRANSMITTER = {"TX_MODEL": 1, "TX_VIN_MV": 50.0, "TX_VIN0_MV": 50.0, "TX_START_NS": 0.3,
                    "TX_TAU_RISE_NS": 0.01, "TX_STOP_NS": 0.3, "TX_TAU_FALL_NS": 0.01}


def short_pattern(folder, *layers):
    """Errors and delays of the model on the short pattern, with the
    parameters of each layer over those before it."""
    parameters = dict(FAST_CHANNEL)
    for layer in layers:
        parameters.update(layer)
    figures = model.run_model(folder, parameters, model.PATTERN, model.BIT_NS,
                              model.START_NS + (len(model.PATTERN) + 2) * model.BIT_NS)
    assert figures["errors"] == 0
    return figures


def test_model_delays_follow_the_slicer_delays(tmp_path):
    # The slicer's two delays, which differ, are the whole delay.
    figures = short_pattern(tmp_path, {"DELAY_FALL_NS": 1.5})
    assert figures["tpd_rise_ns"] == pytest.approx(1.0, abs=0.1)
    assert figures["tpd_fall_ns"] == pytest.approx(1.5, abs=0.1)


def test_model_delays_add_the_transmitter_start_and_stop(tmp_path):
    figures = short_pattern(tmp_path, FAST_TRANSMITTER, {"DELAY_FALL_NS": 1.5, "TX_START_NS": 0.6})
    assert figures["tpd_rise_ns"] == pytest.approx(1.6, abs=0.1)
    assert figures["tpd_fall_ns"] == pytest.approx(1.8, abs=0.1)


def test_model_carrier_follows_the_loop_settling(tmp_path):
    # A detector that falls in 1 ns reads a larger carrier as a longer
    # falling delay: a carrier held at four times the level delays the
    # fall by about ln(16) ns, one that settles within 2 ns of the loop's
    # time does not.
    fall = {name: short_pattern(tmp_path / name, FAST_TRANSMITTER,
                                {"DET_TAU_FALL_NS": 1.0, "TX_BLANK_NS": 4.0, "TX_VIN0_MV": first,
                                 "TX_TAU_LOOP_NS": tau})["tpd_fall_ns"]
            for name, first, tau in (("settled", 50.0, 100.0), ("held", 200.0, 1e4),
                                     ("fast", 200.0, 2.0))}
    assert fall["held"] - fall["settled"] == pytest.approx(np.log(16), abs=0.5)
    assert fall["fast"] == pytest.approx(fall["settled"], abs=0.1)


def test_model_kick_shortens_the_rising_delay(tmp_path):
    # A slow rise read at a quarter of the swing: a kick to half the level
    # crosses at once, where a plain pole from zero needs about 0.3 ns.
    rise = {kick: short_pattern(tmp_path / f"kick{kick}", FAST_TRANSMITTER,
                                {"TX_TAU_RISE_NS": 1.0, "TX_KICK": kick})["tpd_rise_ns"]
            for kick in (0.0, 0.5)}
    assert rise[0.0] - rise[0.5] > 0.15
