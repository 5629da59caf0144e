#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sim.py  one bench at one process, temperature and supply
# ----------------------------------------------------------------------
"""Runs a bench deck in plain ngspice at any corner, for design work.

Sign-off runs the same decks through its own header; this runner only
serves `make sim` and similar targets.
"""
import argparse
import os
import re
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
RESCAP = ["low", "typical", "high"]
CELLS = ["coupler", "olexa_core", "olexa_bias", "olexa_bb", "olexa_slicer", "olexa_cmr", "olexa_buf"]
CORE = "olexa_core"
CORE_EXTRACTED = ROOT / "build" / "extracted" / "olexa_core_merged.spice"
MEASURES = {"link": "link link.dat", "link_held": "link link.dat",
            "link_short": "link --bits 29 link.dat", "trim": "trim trim.dat",
            "loop": "tian loop.tian", "dacref": "tian dacref.tian",
            "startup": "settle startup.dat"}


def kit_folder():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        sys.exit(f"sim.py: no SKY130 model folder at {kit}")
    return kit


def header(process, res, cap, temp, vdd, seed, mismatch):
    kit = kit_folder()
    param_rc = {"low": "low", "typical": "nom", "high": "high"}
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0} MC_PR_SWITCH=0 corner_factor=1"
        " process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{param_rc[res]}.spice",
        f".include {kit}/continuous/parameters_cap_{param_rc[cap]}.spice",
    ]
    for name in ["models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"]:
        lines.append(f".include {kit}/continuous/{name}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{res}__cap_{cap}.spice",
        f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return lines


# ======================================================================
# Core netlist
# ======================================================================


def subckt_ports(path, name):
    """Ports of subcircuit name in a netlist, continuation lines joined."""
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [field.lower() for field in fields[2:] if "=" not in field]
    return None


def core_netlist(use_schematic, extracted=CORE_EXTRACTED, schematic=ROOT / "spice" / f"{CORE}.spice"):
    """Core netlist to include and its kind. The extraction is used when
    it exists, after a check of its ports against the schematic's."""
    if use_schematic or not extracted.is_file():
        return schematic, "schematic"
    expected = subckt_ports(schematic, CORE)
    found = subckt_ports(extracted, CORE)
    if expected is None:
        sys.exit(f"sim.py: {schematic} holds no .subckt {CORE}")
    if found is None:
        sys.exit(f"sim.py: {extracted} holds no .subckt {CORE}; rebuild it or use --schematic")
    if found != expected:
        sys.exit(f"sim.py: {extracted} has the ports {' '.join(found)}, the schematic "
                 f"{' '.join(expected)}; rebuild it or use --schematic")
    return extracted, "extracted"


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--res", default="typical")
    parser.add_argument("--cap", default="typical")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--schematic", action="store_true",
                        help=f"simulate the core's schematic even when {shown(CORE_EXTRACTED)} exists")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="override a .param of the deck (repeatable)")
    args = parser.parse_args()

    if args.process not in PROCESSES:
        sys.exit(f"sim.py: no process corner '{args.process}'; the corners are "
                 + ", ".join(PROCESSES))
    for name, value in (("res", args.res), ("cap", args.cap)):
        if value not in RESCAP:
            sys.exit(f"sim.py: no {name} corner '{value}'; the corners are " + ", ".join(RESCAP))
    deck = ROOT / "bench" / f"{args.bench}.sp"
    if not deck.is_file():
        sys.exit(f"sim.py: no bench deck {deck}")
    overrides = []
    for setting in args.param:
        name, _, value = setting.partition("=")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) or not value:
            sys.exit(f"sim.py: --param takes NAME=VALUE, not '{setting}'")
        overrides.append((name, value))

    core, kind = core_netlist(args.schematic)
    missing = "" if kind == "extracted" or args.schematic else f", no {shown(CORE_EXTRACTED)}"
    print(f"core netlist: {shown(core)} ({kind}{missing})", flush=True)

    tag = f"{args.bench}_{args.process}_{args.temp:g}C_{args.vdd:g}V_{args.res}_{args.cap}_s{args.seed}"
    if args.mismatch:
        tag += "_mm"
    if kind == "schematic":
        tag += "_sch"
    for name, value in overrides:
        tag += f"_{name}" + re.sub(r"[^A-Za-z0-9.+-]", "_", value)
    run = ROOT / "build" / "sim" / tag
    run.mkdir(parents=True, exist_ok=True)

    text = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()
    cells = [f".include {core if cell == CORE else ROOT / 'spice' / f'{cell}.spice'}"
             for cell in CELLS]
    lines = [text[0]] + header(args.process, args.res, args.cap, args.temp, args.vdd,
                               args.seed, args.mismatch) + cells + text[1:]

    # overrides
    # Of two .param lines of one name ngspice keeps the last, wherever the
    # first is used, so the overrides go in just above .end.
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    end = ends[-1] if ends else len(lines)
    lines[end:end] = [f".param {name}={value}" for name, value in overrides]
    (run / "run.sp").write_text("\n".join(lines) + "\n")

    # The kit's init file selects per-finger binning (ngbehavior=hsa);
    # without it, devices with nf > 1 land in the wrong model bins.
    (run / ".spiceinit").write_text((kit_folder() / "spinit").read_text())

    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)})
    output = (run / "run.log").read_text()
    if result.returncode != 0 or "simulation interrupted" in output:
        sys.exit(f"sim.py: ngspice failed, see {run / 'run.log'}")
    for line in output.splitlines():
        if re.fullmatch(r"[a-z][a-z0-9_]* = \S+", line.strip()):
            print(line.strip())

    if args.bench in MEASURES:
        result = subprocess.run([sys.executable, str(ROOT / "bench" / "measure.py"),
                                 *MEASURES[args.bench].split()], cwd=run)
        if result.returncode != 0:
            sys.exit(result.returncode)


if __name__ == "__main__":
    main()
