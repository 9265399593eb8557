#!/usr/bin/env python3
# Shared drawing helpers of the layout scripts

import argparse
import os
import sys

import klayout.db as db

# GDS layer and datatype of every layer the scripts draw
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "metal1_pin": (8, 2), "metal1_text": (8, 25), "via1": (19, 0),
    "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_text": (10, 25), "via2": (29, 0),
    "metal3": (30, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25), "boundary": (189, 4),
}


def layer(layout, name, layers=LAYERS):
    number, datatype = layers[name]
    return layout.layer(number, datatype)


def box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layout, name, x, y, size):
    box(cell, layout, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layout, name, kind, x, y):
    """A port: a small pin shape on its metal and the text on the metal's text layer."""
    box(cell, layout, f"{kind}_pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    cell.shapes(layer(layout, f"{kind}_text")).insert(db.DText(name, db.DTrans(x, y)))


def column_lines(add, lines, width, height):
    """Run each Metal2 line (x, half width) of a column block edge to edge, and its outline."""
    for x, half in lines:
        add("metal2", x - half, 0.0, x + half, height)
    add("boundary", 0.0, 0.0, width, height)


def build_labelled(draw, ports, pins):
    """A block drawn into a new layout, its ports labelled in netlist order: the bitlines on
    Metal2 and the rest on Metal1."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    for name in ports:
        kind = "metal2" if name.startswith("BL") else "metal1"
        label(cell, layout, name, kind, *pins[name])
    return layout, cell


def main(argv, name, description, default_output, build, summary, errors=()):
    """Parse --output, build the layout and write it, saying what was drawn."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--output", default=default_output, help="GDS file to write")
    args = parser.parse_args(argv)

    # check the output path
    output = os.path.abspath(args.output)
    if not output.endswith(".gds") or os.path.isdir(output):
        print(f"{name}: output must be a .gds file: {args.output}", file=sys.stderr)
        return 2

    # draw and write
    try:
        layout, cell = build()
    except tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print(f"{name}: {summary(cell)}", file=sys.stderr)
    print(f"{name}: wrote {output}", file=sys.stderr)
    return 0
