#!/usr/bin/env python3
"""Extracted netlists with every wire capacitance scaled."""

import argparse
import pathlib
import re
import sys

# Magic's wire capacitors: Cw<n> node node value
WIRE = re.compile(r"^(C\w*\s+\S+\s+\S+\s+)(\S+)(.*)$", re.I)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([afpnu]?)", text.lower())
    if not match:
        raise NetlistError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def scale(text, factor):
    """The netlist with each wire capacitor multiplied by factor, and how many there were."""
    lines = []
    count = 0
    for line in text.splitlines():
        match = WIRE.match(line)
        if match:
            value = farads(match.group(2)) * factor
            line = f"{match.group(1)}{value:.6g}{match.group(3)}"
            count += 1
        lines.append(line)
    if count == 0:
        raise NetlistError("no wire capacitor in the netlist")
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scale every wire capacitance of extracted netlists.")
    parser.add_argument("--factor", type=float, required=True)
    parser.add_argument("--output", required=True, help="folder for the scaled copies")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.output)
    folder.mkdir(parents=True, exist_ok=True)

    # scale each netlist into the folder under its own name
    for name in args.netlists:
        source = pathlib.Path(name)
        try:
            text, count = scale(source.read_text(), args.factor)
        except (OSError, NetlistError) as error:
            print(f"scale_wiring: {source}: {error}", file=sys.stderr)
            return 1
        (folder / source.name).write_text(text)
        print(f"scale_wiring: {source.name}: {count} wire capacitors times {args.factor:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
