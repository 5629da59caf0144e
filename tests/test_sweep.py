# ----------------------------------------------------------------------
# test_sweep.py  collection of sweep points into table rows
# ----------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import sweep  # noqa: E402

ROWS_OF = {
    "errors":      ["link_tt", "link_errors", "stretch_35mv"],
    "tpd_rise_ns": ["tpd_rise"],
    "tpd_fall_ns": ["tpd_fall"],
    "pwd_ns":      ["pwd"],
    "idd_ma":      ["supply_current"],
    "vin_mv":      ["link_input"],
}
VALUES = (CASES / "sweep_values.csv").read_text()
SUMMARY = (CASES / "sweep_summary.txt").read_text()
LABEL = "link tt offset_mv=0.0 temp=-15.0 thr=6.0 vin_mv=49.0: "

# ======================================================================
# Helpers
# ======================================================================


def collect(values=VALUES, stdout=SUMMARY, stderr="", returncode=0, rows_of=ROWS_OF):
    return sweep.collect(values, stdout, stderr, returncode, rows_of)


def set_value(row, value, text=VALUES):
    lines = []
    for line in text.splitlines():
        fields = line.split(",")
        if fields[0] == row:
            fields[2] = value
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


def drop_rows(rows, text=VALUES):
    return "".join(line + "\n" for line in text.splitlines() if line.split(",")[0] not in rows)


# ======================================================================
# Known answer
# ======================================================================


def test_known_answer():
    figures, status = collect()
    assert status == "ok"
    assert figures == {"tpd_rise_ns": 1.09242, "tpd_fall_ns": 1.88434, "pwd_ns": 0.795786,
                       "idd_ma": 1.06482, "errors": 0, "vin_mv": 49.8912, "swing_mv": 44.845}


def test_rows_exist_in_configuration():
    _, rows = sweep.load_config(sweep.CONFIG)
    found = sweep.link_rows(rows)
    assert set(found) == set(ROWS_OF)
    for figure, names in ROWS_OF.items():
        assert set(names) == set(found[figure])


# The recorded values.csv also holds link_drifted_tpd_rise, a row that was
# judged on the link bench when it was written, so two rows of one figure
# can be given unequal values.
@pytest.mark.parametrize("first, second", [("1.5", "2.5"), ("2.5", "1.5")])
def test_worst_of_unequal_rows(first, second):
    values = set_value("link_drifted_tpd_rise", second, set_value("tpd_rise", first))
    rows_of = {**ROWS_OF, "tpd_rise_ns": ["tpd_rise", "link_drifted_tpd_rise"]}
    figures, status = collect(values, rows_of=rows_of)
    assert status == "ok"
    assert figures["tpd_rise_ns"] == 2.5


# ======================================================================
# Failed points
# ======================================================================


def test_missing_row_figure():
    figures, status = collect(drop_rows({"pwd"}))
    assert status == "failed: pwd_ns missing"
    assert "pwd_ns" not in figures
    assert figures["tpd_rise_ns"] == 1.09242


@pytest.mark.parametrize("text", ["", "nan", "inf", "1.2.3", "ns"])
def test_garbled_row_value(text):
    figures, status = collect(set_value("tpd_fall", text))
    assert status.startswith("failed: tpd_fall_ns garbled")
    assert "tpd_fall_ns" not in figures


def test_no_values_file():
    figures, status = collect(values=None)
    assert status.startswith("failed: no spec/values.csv")
    assert "tpd_rise_ns" not in figures
    assert figures["swing_mv"] == 44.845


def test_missing_printed_figure():
    figures, status = collect(stdout=SUMMARY.replace("swing_mv=44.845, ", ""))
    assert status == "failed: swing_mv missing"
    assert "swing_mv" not in figures


@pytest.mark.parametrize("word", ["swing_mv=none", "swing_mv=44.8..45.1"])
def test_garbled_printed_figure(word):
    figures, status = collect(stdout=SUMMARY.replace("swing_mv=44.845", word))
    assert status.startswith("failed: swing_mv garbled")
    assert "swing_mv" not in figures


def test_cut_summary_keeps_listed_figures():
    first = SUMMARY.splitlines()[0]
    cut = first[:first.index(", errors=")] + " and 4 more\n"
    figures, status = collect(stdout=cut)
    assert status == "ok"
    assert figures["swing_mv"] == 44.845


def test_run_fault():
    fault = ("ngspice had not finished after 10 minutes (patience = 3 triples every time-out); "
             "see build/sweep/tt_m15/spec/link/run.log")
    figures, status = collect(values=None, stdout=LABEL + fault + "\n", returncode=1)
    assert status == f"failed: run {fault}"
    assert figures == {}


def test_no_summary_line():
    figures, status = collect(values=None, stdout="",
                              stderr="SIGNOFF ERROR: there is no corner ss_warm\n", returncode=2)
    assert status == ("failed: 0 link summary lines, expected 1 "
                      "(SIGNOFF ERROR: there is no corner ss_warm)")
    assert figures == {}


def test_two_summary_lines():
    first = SUMMARY.splitlines()[0]
    _, status = collect(stdout=f"{first}\n{first}\n")
    assert status.startswith("failed: 2 link summary lines")


def test_bit_errors_fail_the_point():
    figures, status = collect(set_value("link_errors", "3.0"))
    assert status == "failed: 3 bit errors"
    assert figures["errors"] == 3
    assert figures["pwd_ns"] == 0.795786


# ======================================================================
# Tables
# ======================================================================


def test_table_leaves_failed_figures_empty(tmp_path):
    corners, _ = sweep.load_config(sweep.CONFIG)
    point = sweep.Point("ss_hot_35mv", "amplitude", "ss_hot", 125, 35)
    figures, status = collect(drop_rows({"pwd"}))
    path = tmp_path / "amplitude.csv"
    sweep.write_table(path, "python3 bench/sweep.py -j 2",
                      [sweep.table_row(point, corners, figures, status)])

    comment, *lines = path.read_text().splitlines()
    assert comment == "# Generated by bench/sweep.py with: python3 bench/sweep.py -j 2; do not edit."
    row, = csv.DictReader(lines)
    assert row["pwd_ns"] == ""
    assert row["tpd_rise_ns"] == "1.09242"
    assert row["process"] == "ss" and row["vdd"] == "1.62" and row["temp"] == "125"
    assert row["status"] == "failed: pwd_ns missing"


def test_pinned_parameters():
    rows = [{"figure": "link.errors", "at": {"thr": [4, 8], "temp": [-40, 125]}},
            {"figure": "trim.residual_mv", "at": {"far": -40}}]
    assert sweep.pinned_parameters(rows, {"thr": "6", "vin_mv": "49"}) == {"thr": "6"}
    with pytest.raises(SystemExit):
        sweep.pinned_parameters(rows, {"vin_mv": "49"})


def test_deck_defaults():
    defaults = sweep.deck_defaults(sweep.DECK.read_text())
    assert {"vin_mv", "thr", "offset_mv"} <= defaults.keys()


def test_points():
    corners, _ = sweep.load_config(sweep.CONFIG)
    points = sweep.sweep_points(corners, 49)
    assert len({point.name for point in points}) == len(points) == 28
    for series in ("tt", "ss"):
        temps = [point.temp for point in points if point.name.startswith(series + "_")
                 and point.table == "temperature"]
        assert temps[0] == -40 and temps[-1] == 125
        assert max(b - a for a, b in zip(temps, temps[1:])) <= 25
    assert len(sweep.select(points, ["tt_*"])) == 8
    with pytest.raises(SystemExit):
        sweep.select(points, ["tt_m16"])
