#!/usr/bin/env python3
"""Magic's extraction of a drawn cell with its parallel fingers merged into one multi-finger device.

Magic writes one MOSFET for each finger, so the 128-finger pass device costs ngspice 128 model
evaluations where the schematic's eight nf=16 devices cost eight. Fingers that share their gate,
bulk, model and size and join the same two nets are written as one device with nf fingers, the
sum of their widths and the sum of their junction areas and perimeters. Every capacitor and every
other line is kept as Magic wrote it.
"""

import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SUMMED = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}


class MergeError(RuntimeError):
    """The extracted netlist cannot be read as Magic writes it."""


def parameters(text, line):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise MergeError(f"cannot read parameter {item!r} in: {line}")
        name, value = item.split("=", 1)
        number = NUMBER.fullmatch(value)
        if not number:
            raise MergeError(f"cannot read {name}={value!r} in: {line}")
        scale = SUFFIX[number.group(2).lower()] if number.group(2) else 1.0
        values[name.lower()] = float(number.group(1)) * scale
    for name in ("w", "l"):
        if name not in values:
            raise MergeError(f"no {name} in: {line}")
    return values


def merge(lines):
    """The lines of a netlist with parallel fingers merged; devices keep their first place."""
    groups = {}
    order = []
    out = []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            out.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line)
        if "nf" in values or "m" in values:
            raise MergeError(f"device already carries nf or m: {line}")
        key = (model, frozenset((drain, source)), gate, bulk, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, bulk), "count": 0,
                           **{name: 0.0 for name in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for name in SUMMED:
            group[name] += values.get(name, 0.0)

    text = []
    index = 0
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        model, _, _, _, width, length = item
        drain, gate, source, bulk = group["nets"]
        count = group["count"]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
        text.append(f"X{index} {drain} {gate} {source} {bulk} {model} {sizes} "
                    f"w={width * count:.6g} l={length:.6g} nf={count}")
        index += 1
    return text, sum(groups[key]["count"] for key in order), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path, help="Magic's netlist from signoff extract")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    if not args.extracted.is_file():
        raise SystemExit(f"{args.extracted} is missing: run signoff extract first")
    lines = args.extracted.read_text().splitlines()
    try:
        merged, fingers, devices = merge(lines)
    except MergeError as error:
        raise SystemExit(f"{args.extracted}: {error}")
    if devices == 0:
        raise SystemExit(f"{args.extracted}: no MOSFET found")

    header = (f"* {args.output.stem}: Magic's extraction with parallel fingers merged, "
              f"written by tools/merge_fingers.py; {fingers} fingers as {devices} devices")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join([header] + merged) + "\n")
    print(f"{args.output}: {fingers} fingers as {devices} devices")


if __name__ == "__main__":
    sys.exit(main())
