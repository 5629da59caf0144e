# ----------------------------------------------------------------------
# test_cmti_search.py  slew bisection and run parsing of the cmti search
# ----------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import cmti_search  # noqa: E402

# widest grid interval, and one bisection step of it, in decades
GRID_DECADES = max(math.log10(high / low) for low, high in zip(cmti_search.GRID, cmti_search.GRID[1:]))
STEP_DECADES = GRID_DECADES / 2 ** cmti_search.STEPS

# ======================================================================
# Helpers
# ======================================================================


class Device:
    """Fake runner: upsets above a crossing slew, or only up to a top slew
    when one is given, each run recorded."""

    def __init__(self, crossing, fail_at=None, top=math.inf):
        self.crossing = crossing
        self.fail_at = fail_at
        self.top = top
        self.runs = []

    def __call__(self, slew):
        if self.fail_at is not None and len(self.runs) == self.fail_at:
            raise cmti_search.RunError("no figure")
        upsets = 0 if slew <= self.crossing or slew > self.top else 2
        self.runs.append((slew, upsets))
        return upsets


def run_folder(tmp_path, text, name="tt_pol_1_slew_kvus_37_state_0"):
    folder = tmp_path / "run"
    (folder / "spec" / "cmti" / name).mkdir(parents=True)
    (folder / "spec" / "cmti" / name / "post.log").write_text(text)
    return folder


# ======================================================================
# Bisection
# ======================================================================


@pytest.mark.parametrize("crossing", [37.0, 0.0135, 0.135, 420.0])
def test_crossing_found(crossing):
    device = Device(crossing)
    passing, failing = cmti_search.search(device)
    assert passing <= crossing < failing
    assert math.log10(failing / passing) <= STEP_DECADES * 1.01
    assert (passing, 0) in device.runs and (failing, 2) in device.runs
    climbed = sum(1 for slew in cmti_search.GRID if slew <= crossing) + 1
    assert len(device.runs) == climbed + cmti_search.STEPS


def test_band_of_upsets_found():
    # upsets from 0.05 to 0.2 kV/us only: the band, not the fast end, is reported
    device = Device(0.05, top=0.2)
    passing, failing = cmti_search.search(device)
    assert passing <= 0.05 < failing <= 0.2
    assert math.log10(failing / passing) <= STEP_DECADES * 1.01


def test_ends_decide():
    device = Device(math.inf)
    assert cmti_search.search(device) == (500.0, None)
    assert [slew for slew, _ in device.runs] == cmti_search.GRID
    device = Device(0.001)
    assert cmti_search.search(device) == (None, 0.01)
    assert device.runs == [(0.01, 2)]


@pytest.mark.parametrize("fail_at", [0, 1, 4])
def test_failed_run_stops_curve(fail_at):
    device = Device(37.0, fail_at=fail_at)
    with pytest.raises(cmti_search.RunError):
        cmti_search.search(device)
    assert len(device.runs) == fail_at


def test_curves_kept_apart():
    # the two signs cross at mirror points about the range's middle,
    # 37 and 0.01 * 500 / 37 kV/us
    crossings = {(0, -1): 37.0, (0, 1): 0.135, (1, -1): 210.0, (1, 1): 3.3}
    devices = {key: Device(value) for key, value in crossings.items()}
    results = cmti_search.search_curves(lambda state, pol, slew: devices[state, pol](slew),
                                        jobs=4, report=lambda line: None)
    for key, crossing in crossings.items():
        passing, failing = results[key]
        assert passing <= crossing < failing
        assert math.log10(failing / passing) <= STEP_DECADES * 1.01


def test_failed_curve_reported():
    devices = {key: Device(37.0, fail_at=3 if key == (1, -1) else None) for key in cmti_search.CURVES}
    results = cmti_search.search_curves(lambda state, pol, slew: devices[state, pol](slew),
                                        jobs=2, report=lambda line: None)
    assert isinstance(results[1, -1], cmti_search.RunError)
    assert all(not isinstance(results[key], cmti_search.RunError)
               for key in cmti_search.CURVES if key != (1, -1))
    lines = cmti_search.table_lines(results)
    assert len(lines) == 1 + len(cmti_search.CURVES)
    assert lines[3].split()[:3] == ["1", "-1", "error"]


def test_table_ends():
    results = {(0, -1): (500.0, None), (0, 1): (None, 0.01), (1, -1): (36.5, 39.7),
               (1, 1): (12.0, 13.1)}
    lines = cmti_search.table_lines(results)
    assert lines[1].split() == ["0", "-1", ">=", "500", "-"]
    assert lines[2].split() == ["0", "+1", "<", "0.01", "0.01"]
    assert lines[3].split() == ["1", "-1", "36.5", "39.7"]


# ======================================================================
# Run parsing
# ======================================================================


def test_upsets_read(tmp_path):
    folder = run_folder(tmp_path, "upsets = 3\nhold_ns = 0\ngate_over_v = 0.41\n")
    assert cmti_search.read_upsets(folder) == 3


@pytest.mark.parametrize("text", ["hold_ns = 0\n", "upsets = 1\nupsets = 0\n",
                                  "upsets = nan\n", "upsets = 1.5\n", "upsets = -1\n",
                                  "upsets = none\n"])
def test_upsets_unreadable(tmp_path, text):
    with pytest.raises(cmti_search.RunError):
        cmti_search.read_upsets(run_folder(tmp_path, text))


def test_upsets_without_log(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec" / "cmti" / "tt").mkdir(parents=True)
    with pytest.raises(cmti_search.RunError):
        cmti_search.read_upsets(folder)


@pytest.mark.parametrize("returncode, upsets, stdout, passes", [
    (0, 0, "", True),
    (1, 2, "row cmti_upsets, missed on the schematic: 2 output crossings\n", True),
    (1, 0, "row cmti_oxide, missed on the schematic: 0.4 V beyond the rails\n", True),
    (1, 0, "row cmti_window, missed on the schematic: 4.2 ns (at least 10)\n", False),
    (1, 2, "row cmti_upsets, missed on the schematic: 2 output crossings\n"
           "row cmti_window, missed on the schematic: -3 ns (at least 10)\n", False),
    (1, 0, "", False),
    (1, 0, "row cmti_upsets, missed on the schematic: 2 output crossings\n", False),
    (1, 2, "row link_errors, missed on the schematic: 3 bit errors\n", False),
    (2, 0, "", False),
])
def test_runner_exit_status(tmp_path, monkeypatch, returncode, upsets, stdout, passes):
    # signoff is faked, writing a post.log and exiting with returncode
    calls = []

    def fake_run(command, **options):
        calls.append(command)
        out = Path(options["cwd"]) / command[command.index("--out") + 1]
        log = out / "spec" / "cmti" / "tt_pol_1_slew_kvus_37_state_0" / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"upsets = {upsets}\n")
        return subprocess.CompletedProcess(command, returncode, stdout, "SIGNOFF ERROR: bench failed\n")

    monkeypatch.setattr(cmti_search.subprocess, "run", fake_run)
    runner = cmti_search.Runner("ss_hot", 125, 1.62, runs=tmp_path / "cmti")
    if passes:
        assert runner(1, -1, 37) == upsets
    else:
        with pytest.raises(cmti_search.RunError):
            runner(1, -1, 37)
    command = calls[0]
    assert command[:4] == ["signoff", "sim", "signoff/olexa.toml", "cmti"]
    assert command[command.index("--corner") + 1] == "ss_hot"
    settings = [command[index + 1] for index, word in enumerate(command) if word == "--at"]
    assert settings == ["temp=125", "vdd=1.62", "state=1", "pol=-1", "slew_kvus=37"]
