# ----------------------------------------------------------------------
# test_sim_core.py  choice and port check of the core netlist
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import sim  # noqa: E402

PORTS = "gp gn ct ctr dp dn ib_ota ib_ref en loop_out loop_in vdd vss"


def netlist(path, subckt_line, body="R1 gp gn 1k\n"):
    path.write_text(f"* test netlist\n{subckt_line}\n{body}.ends\n")
    return path


@pytest.fixture
def schematic(tmp_path):
    return netlist(tmp_path / "olexa_core.spice", f".subckt olexa_core {PORTS}")


def test_schematic_ports():
    assert " ".join(sim.subckt_ports(ROOT / "spice" / "olexa_core.spice", "olexa_core")) == PORTS


def test_extraction_chosen(tmp_path, schematic):
    extracted = netlist(tmp_path / "merged.spice", f".subckt olexa_core {PORTS}")
    assert sim.core_netlist(False, extracted, schematic) == (extracted, "extracted")


def test_schematic_kept_on_request(tmp_path, schematic):
    extracted = netlist(tmp_path / "merged.spice", f".subckt olexa_core {PORTS}")
    assert sim.core_netlist(True, extracted, schematic) == (schematic, "schematic")


def test_schematic_without_extraction(tmp_path, schematic):
    assert sim.core_netlist(False, tmp_path / "absent.spice", schematic) == (schematic, "schematic")


def test_continuation_and_case(tmp_path, schematic):
    names = PORTS.split()
    extracted = netlist(tmp_path / "merged.spice", ".SUBCKT OLEXA_CORE "
                        + " ".join(names[:6]).upper() + "\n+ " + " ".join(names[6:]))
    assert sim.core_netlist(False, extracted, schematic) == (extracted, "extracted")


def test_other_subckt_skipped(tmp_path, schematic):
    extracted = netlist(tmp_path / "merged.spice", ".subckt olexa_core_pin a b\n.ends\n"
                        f".subckt olexa_core {PORTS}")
    assert sim.core_netlist(False, extracted, schematic) == (extracted, "extracted")


@pytest.mark.parametrize("subckt_line, message", [
    (".subckt olexa_core " + PORTS.replace("gp gn", "gn gp"), "ports"),
    (".subckt olexa_core " + PORTS.replace(" vss", ""), "ports"),
    (".subckt olexa_core " + PORTS + " sub", "ports"),
    (".subckt olexa_core_top " + PORTS, "no .subckt olexa_core"),
])
def test_port_mismatch_stops(tmp_path, schematic, subckt_line, message):
    extracted = netlist(tmp_path / "merged.spice", subckt_line)
    with pytest.raises(SystemExit) as stop:
        sim.core_netlist(False, extracted, schematic)
    assert message in str(stop.value) and "--schematic" in str(stop.value)
