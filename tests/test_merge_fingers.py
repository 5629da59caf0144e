# ----------------------------------------------------------------------
# test_merge_fingers.py  finger merge of the extracted core
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

HEADER = "* test, extracted by Magic\n.subckt cell a b g vss\n"
FOOTER = ".ends cell\n"


def fets(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_in_either_direction_join():
    text = (HEADER
            + "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=5 l=0.15\n"
            + "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=10 pd=30 as=20 ps=40 w=5 l=0.15\n"
            + "Cw0 a b 1e-15\n" + FOOTER)
    merged = merge_fingers.merge(text)
    devices = fets(merged)
    assert len(devices) == 1
    assert devices[0][1:5] == ["a", "g", "b", "vss"]
    values = params(devices[0])
    assert float(values["w"]) == pytest.approx(10)
    assert float(values["nf"]) == 2
    # the second finger's drain is net b, the first finger's source
    assert float(values["ad"]) == pytest.approx(1 + 20)
    assert float(values["as"]) == pytest.approx(2 + 10)
    assert float(values["pd"]) == pytest.approx(3 + 40)
    assert float(values["ps"]) == pytest.approx(4 + 30)
    assert "Cw0 a b 1e-15" in merged
    assert merged.index("XM0") < merged.index(".ends")


def test_other_gate_or_length_stays_apart():
    text = (HEADER
            + "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n"
            + "X1 a b b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n"
            + "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5\n"
            + "X3 a g b vss sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n"
            + FOOTER)
    devices = fets(merge_fingers.merge(text))
    assert len(devices) == 4
    assert sorted(float(params(device)["w"]) for device in devices) == [5, 5, 5, 5]


def test_resistors_pass_unchanged():
    line = "X7 a b vss sky130_fd_pr__res_high_po_0p35 l=19.16"
    text = HEADER + "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n" + line + "\n" + FOOTER
    assert line in merge_fingers.merge(text)


@pytest.mark.parametrize("line", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=five l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w l=0.15",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEADER + line + "\n" + FOOTER)


def test_netlist_without_transistor_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEADER + "Cw0 a b 1e-15\n" + FOOTER)


def test_missing_file_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert not (tmp_path / "out.spice").exists()
