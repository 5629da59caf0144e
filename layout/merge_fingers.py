#!/usr/bin/env python3
# ----------------------------------------------------------------------
# merge_fingers.py  parallel fingers of the extraction as one device
# ----------------------------------------------------------------------
"""Joins the transistor fingers of Magic's extraction into multi-finger devices.

Magic writes every finger as its own transistor, so the drawn core has
about 190 transistors where the schematic has 22, and a whole-channel
transient takes 2.5 times as long. Fingers that share gate, bulk, model,
length and the pair of source and drain nets are one device with nf
fingers; the wiring capacitors and every other line pass unchanged.
"""
import argparse
import re
import sys

FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    """Missing or garbled extraction (exit 2)."""


def parse_fet(line, number):
    fields = line.split()
    if len(fields) < 7 or not FET.match(fields[5]):
        raise NetlistError(f"line {number}: not a transistor line: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"line {number}: parameter without a value: {field}")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: parameter {key} is not a number: {value}") from None
    missing = [key for key in SIZES if key not in values]
    if missing:
        raise NetlistError(f"line {number}: {name} lacks {', '.join(missing)}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "nf": values.get("nf", 1.0), **{key: values[key] for key in SIZES}}


def merge(text):
    lines = text.splitlines()
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1:
        raise NetlistError(f"expected one subcircuit, found {len(subckts)} .subckt and {len(ends)} .ends")

    devices = {}
    others = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        model = fields[5] if line.startswith("X") and len(fields) > 5 else ""
        if FET.match(model):
            fet = parse_fet(line, number)
            key = (fet["model"], fet["gate"], fet["bulk"], frozenset((fet["drain"], fet["source"])),
                   round(fet["l"], 6))
            group = devices.get(key)
            if group is None:
                devices[key] = fet
                continue
            group["w"] += fet["w"]
            group["nf"] += fet["nf"]
            # a finger drawn the other way round brings its drain area to the source side
            same = fet["drain"] == group["drain"]
            group["ad"] += fet["ad"] if same else fet["as"]
            group["as"] += fet["as"] if same else fet["ad"]
            group["pd"] += fet["pd"] if same else fet["ps"]
            group["ps"] += fet["ps"] if same else fet["pd"]
        elif "fet" in model:
            raise NetlistError(f"line {number}: transistor of an unknown model: {line}")
        else:
            others.append(line)

    if not devices:
        raise NetlistError("no transistor found")

    merged = []
    for index, fet in enumerate(devices.values()):
        merged.append(
            f"XM{index} {fet['drain']} {fet['gate']} {fet['source']} {fet['bulk']} {fet['model']} "
            f"w={fet['w']:.6g} l={fet['l']:.6g} nf={fet['nf']:.0f} ad={fet['ad']:.6g} as={fet['as']:.6g} "
            f"pd={fet['pd']:.6g} ps={fet['ps']:.6g}")

    body_end = max(i for i, line in enumerate(others) if line.lower().startswith(".ends"))
    return "\n".join(others[:body_end] + merged + others[body_end:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("merged", help="netlist to write")
    args = parser.parse_args()
    try:
        with open(args.extracted) as source:
            text = source.read()
        result = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 2
    header = "* fingers merged by layout/merge_fingers.py, generated; do not edit\n"
    with open(args.merged, "w") as target:
        target.write(header + result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
