#!/usr/bin/env python3
# Badlane wordline driver layout

import os
import sys

import klayout.db as db

import drawing

CELL = "wordline_driver"
HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_OUTPUT = os.path.join(os.path.dirname(HERE), "build", "gds", f"{CELL}.gds")

# Row of the slice, one array row high (um)
# VSS runs along the lower edge and VDD along the upper one, so that rows mirrored in turn share
# their rails. The NMOS sit under the gap and the PMOS above it, and every gate is contacted in
# the gap.
HEIGHT = 2.82
RAIL_HALF = 0.12
N_TOP = 0.81
P_BOTTOM = 1.46
GAP_Y = (N_TOP + P_BOTTOM) / 2
TIE_HALF = 0.15
WELL_TIE_REACH = 0.39
LARGEST_NMOS = N_TOP - 0.36
LARGEST_PMOS = HEIGHT - 0.36 - P_BOTTOM

# Metal2 levels that carry a row's local wiring (um above the VSS edge)
LOW_LEVEL = 0.22
INPUT_LEVEL = 0.65
SIDE_LEVEL = 1.60
OUTPUT_LEVEL = 2.10

# Stages from spice/wordline_driver.sp: fingers, NMOS and PMOS finger width, NMOS and PMOS length
STAGES = (
    (1, 0.30, 0.60, 0.13, 0.18),
    (3, 0.335, 0.665, 0.13, 0.13),
    (5, 0.44, 1.00, 0.13, 0.18),
)
STAGE_SPACE = 0.51
FIRST_COLUMN = 0.50
EDGE_MARGIN = 0.50
PAD_HALF = 0.16
VIA = 0.19


class Sheet:
    """Boxes in a row's own frame, placed at (x0, y0) and mirrored about the row's middle."""

    def __init__(self, cell, layout, x0=0.0, y0=0.0, mirrored=False):
        self.cell, self.layout = cell, layout
        self.x0, self.y0, self.mirrored = x0, y0, mirrored

    def y(self, value):
        return self.y0 + (HEIGHT - value if self.mirrored else value)

    def add(self, kind, x1, y1, x2, y2):
        drawing.box(self.cell, self.layout, kind, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def square(self, kind, x, y, size):
        # snap the centre to the 5 nm grid, or a contact rounds to a bar
        x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
        half = size / 2
        self.add(kind, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        self.square("cont", x, y, 0.16)

    def via1(self, x, y):
        self.square("via1", x, y, VIA)
        self.square("metal1", x, y, 0.29)
        self.square("metal2", x, y, 0.29)

    def via2(self, x, y):
        self.square("via2", x, y, VIA)
        self.square("metal2", x, y, 0.29)
        self.square("metal3", x, y, 0.29)

    def wire2(self, x1, y1, x2, y2):
        """A Metal2 wire 0.20 wide from one point to another, horizontal then vertical."""
        self.add("metal2", min(x1, x2) - 0.10, y1 - 0.10, max(x1, x2) + 0.10, y1 + 0.10)
        self.add("metal2", x2 - 0.10, min(y1, y2) - 0.10, x2 + 0.10, max(y1, y2) + 0.10)

    def label(self, name, kind, x, y):
        drawing.label(self.cell, self.layout, name, kind, self.x0 + x, self.y(y))


def contact_rows(bottom, top):
    """Centres of the contacts that fit in a diffusion from bottom to top."""
    count = int((top - bottom - 0.30) / 0.34 + 1e-6) + 1
    middle = (bottom + top) / 2
    return [round((middle + (k - (count - 1) / 2) * 0.34) / 0.005) * 0.005 for k in range(count)]


def pitch_for(lengths):
    return 2 * (max(lengths) / 2 + 0.11 + 0.08)


def diffusions(sheet, first, last, nmos, pmos):
    """The NMOS and PMOS diffusions of a gate from column first to column last, with the P+
    implant around the PMOS."""
    sheet.add("activ", first - 0.15, N_TOP - nmos, last + 0.15, N_TOP)
    sheet.add("activ", first - 0.15, P_BOTTOM, last + 0.15, P_BOTTOM + pmos)
    sheet.add("psd", first - 0.33, P_BOTTOM - 0.30, last + 0.33, implant_top(pmos))


def implant_top(pmos):
    """Top of a PMOS row's P+ implant. One that would end closer to the VDD edge than half the
    implant spacing runs to the edge, where it meets the mirrored row's."""
    top = P_BOTTOM + pmos + 0.30
    return HEIGHT if top > HEIGHT - 0.16 else top


def gate(sheet, x, nmos, pmos, length_n, length_p):
    """One poly gate over both diffusions, each part at its own length."""
    sheet.add("poly", x - length_n / 2, N_TOP - nmos - 0.18, x + length_n / 2, GAP_Y)
    sheet.add("poly", x - length_p / 2, GAP_Y, x + length_p / 2, P_BOTTOM + pmos + 0.18)


def pad(sheet, x, via=True):
    """A gate's contact in the gap, with its Metal1 and a via up to Metal2."""
    sheet.add("poly", x - 0.15, GAP_Y - 0.15, x + 0.15, GAP_Y + 0.15)
    sheet.contact(x, GAP_Y)
    sheet.add("metal1", x - PAD_HALF, GAP_Y - 0.15, x + PAD_HALF, GAP_Y + 0.15)
    if via:
        sheet.square("via1", x, GAP_Y, VIA)
        sheet.square("metal2", x, GAP_Y, 0.29)


def source(sheet, x, nmos=None, pmos=None):
    """A source column strapped to the rail on its side."""
    if nmos:
        rows = contact_rows(N_TOP - nmos, N_TOP)
        for y in rows:
            sheet.contact(x, y)
        sheet.add("metal1", x - 0.08, 0.0, x + 0.08, rows[-1] + 0.13)
    if pmos:
        rows = contact_rows(P_BOTTOM, P_BOTTOM + pmos)
        for y in rows:
            sheet.contact(x, y)
        sheet.add("metal1", x - 0.08, rows[0] - 0.13, x + 0.08, HEIGHT)


def drain(sheet, x, nmos=None, pmos=None, low=None, high=None):
    """A drain column on Metal1 0.21 wide, reaching from low to high where given."""
    ys = []
    if nmos:
        ys += contact_rows(N_TOP - nmos, N_TOP)
    if pmos:
        ys += contact_rows(P_BOTTOM, P_BOTTOM + pmos)
    for y in ys:
        sheet.contact(x, y)
    bottom = min([y - 0.13 for y in ys] + ([low - 0.15] if low is not None else []))
    top = max([y + 0.13 for y in ys] + ([high + 0.15] if high is not None else []))
    sheet.add("metal1", x - 0.105, bottom, x + 0.105, top)


def inverter(sheet, x0, fingers, nmos, pmos, length_n, length_p, out_level=GAP_Y):
    """An inverter of fingers that share diffusion, sources at both ends. Its input is the pad at
    the first column; each drain crosses the gap and has a via at out_level. Returns the column
    positions."""
    pitch = pitch_for((length_n, length_p))
    columns = [x0 + k * pitch for k in range(fingers + 1)]
    diffusions(sheet, columns[0], columns[-1], nmos, pmos)
    for k in range(fingers):
        gate(sheet, columns[k] + pitch / 2, nmos, pmos, length_n, length_p)
    last_gate = columns[-2] + pitch / 2 + length_p / 2
    sheet.add("poly", columns[0] - 0.15, GAP_Y - 0.15, last_gate, GAP_Y + 0.15)
    pad(sheet, columns[0])
    for k, x in enumerate(columns):
        if k % 2:
            drain(sheet, x, nmos, pmos, out_level, out_level)
            sheet.square("via1", x, out_level, VIA)
            sheet.square("metal2", x, out_level, 0.29)
        else:
            source(sheet, x, nmos, pmos)
    return columns


def rails(sheet, width):
    sheet.add("metal1", 0.0, -RAIL_HALF, width, RAIL_HALF)
    sheet.add("metal1", 0.0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF)


def well(sheet, width):
    sheet.add("nwell", 0.0, GAP_Y, width, HEIGHT + WELL_TIE_REACH)


def tap(sheet, x):
    """A substrate tie under the VSS rail and an n-well tie under the VDD rail."""
    sheet.add("activ", x - 0.21, -TIE_HALF, x + 0.21, TIE_HALF)
    sheet.add("psd", x - 0.36, -0.18, x + 0.36, 0.18)
    sheet.contact(x, 0.0)
    sheet.add("activ", x - 0.21, HEIGHT - TIE_HALF, x + 0.21, HEIGHT + TIE_HALF)
    sheet.contact(x, HEIGHT)


def stage_columns():
    """The first column of each stage, and the cell's width."""
    starts = []
    x = FIRST_COLUMN
    for fingers, _, _, length_n, length_p in STAGES:
        starts.append(x)
        last = x + fingers * pitch_for((length_n, length_p))
        x = last + STAGE_SPACE
    return starts, last + EDGE_MARGIN


STARTS, WIDTH = stage_columns()

# Ports in the order of spice/wordline_driver.sp
PORTS = ("ROW_B", "WL", "VDD", "VSS")


def draw_driver(sheet):
    """The three stages, from ROW_B at the left edge on Metal2 to WL on Metal1 at the right edge."""
    rails(sheet, WIDTH - 0.25)
    well(sheet, WIDTH)
    tap(sheet, FIRST_COLUMN)

    # draw the stages, each drain bar running on to the next stage's pad
    columns = []
    for start, (fingers, nmos, pmos, length_n, length_p) in zip(STARTS, STAGES):
        columns.append(inverter(sheet, start, fingers, nmos, pmos, length_n, length_p))
    ends = [stage[0] for stage in columns[1:]] + [columns[-1][-1]]
    for stage, end in zip(columns, ends):
        sheet.add("metal2", stage[1] - 0.145, GAP_Y - 0.10, end + 0.145, GAP_Y + 0.10)

    # bring ROW_B in on its level and down to the first pad
    first = columns[0][0]
    sheet.wire2(0.0, OUTPUT_LEVEL, first, GAP_Y)

    # carry the output stage's P+ implant to the right edge, where it meets the array's
    _, _, pmos, _, _ = STAGES[-1]
    sheet.add("psd", columns[-1][-1], P_BOTTOM - 0.30, WIDTH, implant_top(pmos))

    # run WL on Metal1 from the last drain to the right edge
    sheet.add("metal1", columns[-1][-1], GAP_Y - 0.15, WIDTH, GAP_Y + 0.15)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    sheet = Sheet(cell, layout)
    draw_driver(sheet)
    sheet.label("ROW_B", "metal2", 0.10, OUTPUT_LEVEL)
    sheet.label("WL", "metal1", WIDTH - 0.10, GAP_Y)
    sheet.label("VDD", "metal1", 0.20, HEIGHT)
    sheet.label("VSS", "metal1", 0.20, 0.0)
    return layout, cell


def main(argv=None):
    return drawing.main(argv, CELL, "Draw the wordline driver of one row.", DEFAULT_OUTPUT, build,
                        lambda cell: f"cell {WIDTH:.2f} x {HEIGHT:.2f} um, {len(PORTS)} ports")


if __name__ == "__main__":
    sys.exit(main())
