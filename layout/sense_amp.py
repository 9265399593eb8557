#!/usr/bin/env python3
# Badlane sense amplifier layout

import os
import sys

import klayout.db as db

import drawing

HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_OUTPUT = os.path.join(os.path.dirname(HERE), "build", "gds", "sense_amp.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
    "metal1_text": (8, 25), "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0), "metal2_pin": (10, 2),
    "metal2_text": (10, 25), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "mim": (36, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "boundary": (189, 0),
}

# Cell outline and pins (um); the odd column takes the cell mirrored about x = WIDTH / 2
WIDTH = 4.12
HEIGHT = 17.10
AXIS = WIDTH / 2
BL_X = 0.48
BL_Y = HEIGHT - 0.10
BLB_X = 1.27
BLB_Y = HEIGHT - 0.10
SAE_X = 0.30
SAE_Y = HEIGHT - 8.41
Q_X = 2.06
Q_Y = HEIGHT - 14.695
VDD_X = 0.30
VDD_Y = HEIGHT - 10.13
VSS_X = 0.30
VSS_Y = HEIGHT - 7.15

# Height of every Metal1 rail that reaches both edges, by net (um from the bottom edge)
RAILS = {"VDD": (0.475, 6.13, 6.97), "VSS": (2.905, 9.95), "SAE": (8.69,)}

# The odd column's bitlines enter and leave on Metal2 at FREE_TRACKS, in bands at the top and
# bottom edges where Metal2, Via2, Metal3 and Via3 stay free, and cross the cell on Metal4 at
# CROSSING_TRACKS (BLB, BL), over a VSS shield on Metal3. BLB runs beside this cell's Metal4 sheet
# and BL beside the next pair's, and the tracks are set from the core's extraction so that the
# crossing adds the same to both lines (within 0.1 fF). BLB's Metal3 step keeps 0.21 um from BL's.
FREE_TRACKS = (2.85, 3.64)
CROSSING_TRACKS = (3.14, 3.88)
FREE_TRACK_WIDTH = 0.20
FREE_BAND = 0.60
STEP_BAND = 0.50

# Metal3 shields, one over each half of the cell, mirror images (x from the left edge and depth
# from the top edge, um). They keep the wide-metal spacing of 0.24 um from the steps to Metal4,
# which lie within STEP_BAND of each edge.
SHIELD_X = (0.12, 1.30)
SHIELD_DEPTH = (STEP_BAND + 0.25, HEIGHT - STEP_BAND - 0.25)
SHEET_RIGHT = 2.76

# Drain capacitors, from spice/sense_amp.sp, and their Metal5 plates (um). TopMetal1 stays half
# its 1.64 um spacing inside every edge, so that abutted cells keep theirs apart.
MIM_WIDTH = 2.68
MIM_LENGTH = 6.59
MIM_ENCLOSURE = 0.60
PLATE_WIDTH = MIM_WIDTH + 2 * MIM_ENCLOSURE
PLATE_LENGTH = MIM_LENGTH + 2 * MIM_ENCLOSURE
PLATE_TOP = 0.24
ISLAND = 0.62
TOP_METAL_INSET = 0.82

# Row and rail depths below the top edge (um)
CORE_TOP = 0.94
CORE_BOTTOM = 6.94
CROSS_TOP = 2.94
VSS_RAIL = (7.05, 7.25)
TAIL_TOP = 7.49
SAE_BAR = (8.16, 8.67)
SAE_RAIL = (8.32, 8.50)
UPPER_WELL = 8.41
LOAD_TOP = 8.74
VDD_RAIL = (10.05, 10.21)
RESET_TOP = 10.39
LATCH_VDD_RAIL = (10.89, 11.05)
LATCH_TOP = 11.53
LATCH_WELL = 12.85
LATCH_BOTTOM_TOP = 13.205
DRIVER_VSS_RAIL = (14.115, 14.275)
DRIVER_TOP = 14.545
DRIVER_WELL = 15.155
BUFFER_TOP = 15.465
LOWER_VDD_RAIL = (16.535, 16.715)
DUMMY_BOTTOM = 16.445
SHIELDS = (1.86, 3.15)
DRAIN_LANDING = 7.73


class Sheet:
    """Shapes of one cell, placed by depth below the top edge."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, name, x1, d1, x2, d2):
        number, datatype = LAYERS[name]
        shape = db.DBox(min(x1, x2), HEIGHT - max(d1, d2), max(x1, x2), HEIGHT - min(d1, d2))
        self.cell.shapes(self.layout.layer(number, datatype)).insert(shape)

    def both(self, name, x1, d1, x2, d2):
        self.box(name, x1, d1, x2, d2)
        self.box(name, WIDTH - x1, d1, WIDTH - x2, d2)

    def square(self, name, x, d, size, mirrored=False):
        place = self.both if mirrored else self.box
        place(name, x - size / 2, d - size / 2, x + size / 2, d + size / 2)

    def contact(self, x, d, mirrored=False):
        self.square("cont", x, d, 0.16, mirrored)

    def via(self, level, x, d, mirrored=False):
        self.square(f"via{level}", x, d, 0.19, mirrored)

    def column(self, x, first, last, mirrored=False, metal=True):
        """Contacts down one column from depth first to last (contact edges), with their Metal1."""
        count = int((last - first - 0.16) / 0.34 + 1e-6) + 1
        for k in range(count):
            self.contact(x, first + 0.08 + 0.34 * k, mirrored)
        if metal:
            bottom = first + 0.34 * (count - 1) + 0.16
            place = self.both if mirrored else self.box
            place("metal1", x - 0.08, first - 0.05, x + 0.08, bottom + 0.05)

    def plane(self, name, left, top, holes, right=None):
        """A box from left to right, less some holes, drawn in strips between the holes' edges."""
        right = WIDTH - left if right is None else right
        cuts = sorted({top, HEIGHT - top} | {d for hole in holes for d in (hole[1], hole[3])})
        for upper, lower in zip(cuts, cuts[1:]):
            start = left
            for x1, d1, x2, d2 in sorted(holes):
                if d1 < lower and d2 > upper:
                    self.box(name, start, upper, min(x1, right), lower)
                    start = x2
            if start < right:
                self.box(name, start, upper, right, lower)

    def label(self, text, kind, x, d):
        self.box(f"{kind}_pin", x - 0.08, d - 0.08, x + 0.08, d + 0.08)
        number, datatype = LAYERS[f"{kind}_text"]
        self.cell.shapes(self.layout.layer(number, datatype)).insert(
            db.DText(text, db.DTrans(db.DVector(x, HEIGHT - d))))


def draw_inputs(sheet):
    # bring BL and BLB from the top edge to the input gates with equal lengths
    gate = CORE_TOP - 0.22
    sheet.box("metal2", BL_X - 0.10, 0.0, BL_X + 0.10, gate + 0.10)
    sheet.box("metal2", BL_X - 0.10, gate - 0.10, 1.825, gate + 0.10)
    sheet.box("metal2", BLB_X - 0.10, 0.0, BLB_X + 0.10, 0.41)
    sheet.box("metal2", BLB_X - 0.10, 0.21, 2.54, 0.41)
    sheet.box("metal2", 2.34, 0.21, 2.54, gate + 0.145)

    # contact both input gates at their top ends
    for x in (1.68, 2.44):
        sheet.contact(x, gate)
        sheet.box("metal1", x - 0.15, gate - 0.15, x + 0.15, gate + 0.15)
        sheet.via(1, x, gate)


def draw_core(sheet):
    # input pair and cross-coupled NMOS in one row, tail in the middle
    sheet.both("activ", 0.35, CROSS_TOP, 1.53, CORE_BOTTOM)
    sheet.both("activ", 1.16, CORE_TOP, 1.53, CORE_BOTTOM)
    sheet.box("activ", 1.53, CORE_TOP, WIDTH - 1.53, CORE_BOTTOM)
    sheet.both("poly", 1.53, CORE_TOP - 0.37, 1.83, CORE_BOTTOM + 0.18)
    sheet.column(0.50, CROSS_TOP + 0.12, CORE_BOTTOM - 0.12, mirrored=True)
    sheet.column(1.31, CORE_TOP + 0.11, CORE_BOTTOM - 0.12, mirrored=True)
    sheet.column(AXIS, CORE_TOP + 0.11, CORE_BOTTOM - 0.12)

    # Dummy fingers run down both edges past every row, tied to VSS at the rail below the core.
    sheet.both("poly", 0.15, CROSS_TOP - 0.18, 0.28, DUMMY_BOTTOM)
    sheet.both("poly", 0.09, 7.01, 0.39, 7.31)
    sheet.contact(0.24, 7.16, mirrored=True)

    # contact the cross-coupled gates above their fingers
    sheet.both("poly", 0.69, 2.57, 1.09, CORE_BOTTOM + 0.18)
    sheet.contact(0.89, 2.72, mirrored=True)
    sheet.both("metal1", 0.785, 2.14, 0.995, 2.87)

    # cross the outputs over to the opposite gates
    sheet.both("metal1", 0.42, 2.14, 0.58, 3.11)
    sheet.both("metal1", 0.395, 2.14, 0.605, 2.87)
    sheet.via(1, 0.50, 2.29)
    sheet.via(1, WIDTH - 0.89, 2.29)
    sheet.box("metal2", 0.355, 2.19, WIDTH - 0.745, 2.39)
    sheet.via(1, 0.89, 2.72)
    sheet.via(1, WIDTH - 0.50, 2.72)
    sheet.box("metal2", 0.745, 2.62, WIDTH - 0.355, 2.82)

    # Without shields the line nearer the inputs picks up more of their coupling, about 1 mV of
    # offset. VSS lines above the upper crossing and below the lower one, tied to the Metal4
    # sheet on the axis, give both crossings the same neighbours.
    for depth in SHIELDS:
        sheet.box("metal2", 0.0, depth - 0.10, WIDTH, depth + 0.10)
        sheet.box("metal3", AXIS - 0.11, depth - 0.33, AXIS + 0.11, depth + 0.33)
        for level in (2, 3):
            sheet.via(level, AXIS, depth)

    # Tie the upper shield to the edge strap at one edge only, so abutted cells' vias keep apart.
    sheet.both("metal1", 0.0, SHIELDS[0] - 0.15, 0.25, SHIELDS[0] + 0.15)
    sheet.via(1, WIDTH - 0.145, SHIELDS[0])


def draw_strips(sheet):
    # Each gate strip takes one output through its cross-coupled NMOS, load PMOS and output
    # inverter, so both outputs load identical gates.
    sheet.both("poly", 0.825, CORE_BOTTOM + 0.18, 0.955, SAE_BAR[0])
    sheet.both("poly", 0.74, SAE_BAR[0], 1.04, LOAD_TOP + 1.20 + 0.21)
    sheet.both("poly", 0.765, LOAD_TOP + 1.41, 1.015, RESET_TOP + 0.60 + 0.18)

    # reset devices hang from the SAE bar
    sheet.box("poly", 1.45, SAE_BAR[0], WIDTH - 1.45, SAE_BAR[1])
    sheet.both("poly", 1.45, SAE_BAR[1], 1.58, RESET_TOP + 0.15 + 0.18)
    sheet.both("poly", 1.70, TAIL_TOP - 0.18, 1.83, SAE_BAR[0])
    for x in (1.65, AXIS, WIDTH - 1.65):
        sheet.contact(x, UPPER_WELL)
    sheet.box("metal1", 0.0, SAE_RAIL[0], WIDTH, SAE_RAIL[1])


def draw_tail_row(sheet):
    # output inverter NMOS on the strip, then the tail in two fingers
    top = TAIL_TOP
    sheet.both("activ", 0.455, top, 1.70, top + 0.15)
    sheet.both("activ", 0.455, top, 0.755, top + 0.32)
    sheet.both("activ", 1.025, top, 1.70, top + 0.60)
    sheet.box("activ", 1.70, top, WIDTH - 1.70, top + 0.60)
    sheet.contact(0.605, top + 0.17, mirrored=True)
    sheet.both("metal1", 0.46, top + 0.04, 0.75, top + 0.36)
    sheet.contact(1.40, top + 0.17, mirrored=True)
    sheet.both("metal1", 1.32, VSS_RAIL[1], 1.48, top + 0.30)
    sheet.contact(AXIS, top + 0.17)
    sheet.box("metal1", AXIS - 0.105, top - 0.055, AXIS + 0.105, top + 0.38)

    # join the tail to the input pair over the VSS rail
    sheet.box("metal1", AXIS - 0.105, 6.575, AXIS + 0.105, 6.865)
    sheet.via(1, AXIS, 6.72)
    sheet.via(1, AXIS, top + 0.09)
    sheet.box("metal2", AXIS - 0.10, 6.575, AXIS + 0.10, top + 0.235)
    sheet.box("metal1", 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])


def draw_load_row(sheet):
    # load PMOS on the strips, out reset beside them
    top = LOAD_TOP
    sheet.both("activ", 0.40, top, 1.38, top + 1.20)
    sheet.both("activ", 1.04, top, 1.95, top + 0.20)
    sheet.both("activ", 1.65, top, 1.95, top + 0.30)
    sheet.column(0.55, top + 0.12, top + 1.08, mirrored=True)
    sheet.both("metal1", 0.47, top + 0.07, 0.63, VDD_RAIL[1])
    sheet.column(1.23, top + 0.12, top + 1.08, mirrored=True)
    sheet.contact(1.80, top + 0.15, mirrored=True)
    sheet.box("metal1", 1.72, top + 0.02, WIDTH - 1.72, top + 0.28)

    # tie the upper n-well between the reset devices
    sheet.box("activ", 1.80, 9.29, WIDTH - 1.80, 9.59)
    sheet.contact(AXIS, 9.44)
    sheet.box("metal1", AXIS - 0.08, top + 0.28, AXIS + 0.08, VDD_RAIL[1])
    sheet.box("metal1", 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])


def draw_reset_row(sheet):
    # output inverter PMOS on the strip, drain reset beside it
    top = RESET_TOP
    sheet.both("activ", 0.425, top, 1.38, top + 0.60)
    sheet.both("activ", 1.015, top, 1.95, top + 0.15)
    sheet.both("activ", 1.65, top, 1.95, top + 0.30)
    sheet.contact(0.575, top + 0.15, mirrored=True)
    sheet.contact(1.22, top + 0.15, mirrored=True)
    sheet.both("metal1", 1.14, VDD_RAIL[1], 1.30, LATCH_VDD_RAIL[0])
    sheet.contact(1.80, top + 0.15, mirrored=True)


def draw_substrate_tie(sheet):
    # tie the substrate in the top corner clear of the input lines, strapped down to the VSS rail
    sheet.box("activ", 2.80, 0.20, 3.80, 0.50)
    sheet.box("psd", 2.77, 0.17, 3.83, 0.53)
    for x in (2.95, 3.29, 3.63):
        sheet.contact(x, 0.35)
    sheet.box("metal1", 2.82, 0.26, WIDTH, 0.44)

    # The strap runs beside out_blb, so a VSS line of the same shape runs beside out_bl. Both
    # reach the cell edge and join the neighbouring amplifier's.
    sheet.both("metal1", 3.92, 0.26, WIDTH, VSS_RAIL[1])


def draw_wells(sheet):
    # upper n-well from the SAE bar down, P+ implant over it except at the tie
    sheet.box("nwell", 0.0, UPPER_WELL, WIDTH, LATCH_WELL)
    sheet.box("psd", 0.0, UPPER_WELL, WIDTH, 9.24)
    sheet.box("psd", 0.0, 9.24, 1.74, 9.64)
    sheet.box("psd", WIDTH - 1.74, 9.24, WIDTH, 9.64)
    sheet.box("psd", 0.0, 9.64, WIDTH, LATCH_WELL)

    # lower n-well for the drivers, tied below them
    sheet.box("nwell", 0.0, DRIVER_WELL, WIDTH, 17.045)
    sheet.box("psd", 0.0, DRIVER_WELL, WIDTH, 16.445)
    sheet.box("psd", 1.28, 16.445, WIDTH, 16.805)
    sheet.box("activ", 0.55, 16.475, 1.25, 16.775)
    for x in (0.73, 1.07):
        sheet.contact(x, 16.625)
    sheet.box("metal1", 0.0, LOWER_VDD_RAIL[0], WIDTH, LOWER_VDD_RAIL[1])


def draw_links(sheet):
    # carry each output down to its load and reset drains
    sheet.both("metal1", 0.415, 6.545, 0.625, 6.835)
    sheet.via(1, 0.52, 6.69, mirrored=True)
    sheet.both("metal2", 0.42, 6.545, 0.62, 7.24)
    sheet.both("metal2", 0.42, 7.04, 1.32, 7.24)
    sheet.both("metal2", 1.12, 7.04, 1.32, LOAD_TOP + 0.395)
    sheet.via(1, 1.22, LOAD_TOP + 0.25, mirrored=True)
    sheet.both("metal1", 1.115, LOAD_TOP + 0.10, 1.325, LOAD_TOP + 0.40)

    # carry each drain down to its reset device and its capacitor
    sheet.both("metal1", 1.23, 6.545, 1.745, 6.835)
    sheet.via(1, 1.64, 6.69, mirrored=True)
    sheet.both("metal2", 1.54, 6.545, 1.74, RESET_TOP + 0.295)
    sheet.via(1, 1.64, RESET_TOP + 0.15, mirrored=True)
    sheet.both("metal1", 1.535, RESET_TOP + 0.005, 1.88, RESET_TOP + 0.295)

    # join each output inverter's two drains
    sheet.via(1, 0.605, TAIL_TOP + 0.20, mirrored=True)
    sheet.both("metal2", 0.505, TAIL_TOP + 0.055, 0.705, RESET_TOP + 0.295)
    sheet.via(1, 0.605, RESET_TOP + 0.15, mirrored=True)
    sheet.both("metal1", 0.44, RESET_TOP, 0.74, RESET_TOP + 0.32)


def draw_latch(sheet):
    # NAND latch PMOS row, the shared VDD in the middle
    top = LATCH_TOP
    sheet.both("activ", 0.50, top, 1.33, top + 0.80)
    sheet.both("activ", 1.02, top, 1.40, top + 0.30)
    sheet.box("activ", 1.40, top, WIDTH - 1.40, top + 0.30)
    sheet.column(0.65, top + 0.12, top + 0.68, mirrored=True, metal=False)
    sheet.both("metal1", 0.57, LATCH_VDD_RAIL[1], 0.73, top + 0.67)
    sheet.contact(1.21, top + 0.15, mirrored=True)
    sheet.contact(AXIS, top + 0.15)
    sheet.box("metal1", AXIS - 0.08, LATCH_VDD_RAIL[1], AXIS + 0.08, top + 0.28)
    sheet.box("metal1", 0.0, LATCH_VDD_RAIL[0], WIDTH, LATCH_VDD_RAIL[1])

    # gate strips from the PMOS row down through the NMOS row
    bottom = LATCH_BOTTOM_TOP + 0.80
    sheet.both("poly", 0.84, top - 0.18, 1.02, top + 0.98)
    sheet.both("poly", 0.865, top + 0.98, 0.995, bottom + 0.18)
    sheet.both("poly", 1.40, top - 0.18, 1.70, top + 0.48)
    sheet.both("poly", 1.485, top + 0.48, 1.615, bottom + 0.18)

    # NMOS stacks, VSS at the ends and the latch nodes facing each other across a break
    sheet.both("activ", 0.525, bottom - 0.80, 1.415, bottom)
    sheet.both("activ", 0.995, bottom - 0.60, 1.955, bottom)
    sheet.column(0.675, bottom - 0.40, bottom - 0.12, mirrored=True, metal=False)
    sheet.both("metal1", 0.595, bottom - 0.45, 0.755, DRIVER_VSS_RAIL[0])
    sheet.contact(1.805, bottom - 0.45, mirrored=True)


def draw_drivers(sheet):
    # set and reset drivers at the ends, Q buffer in the middle, NMOS above PMOS
    top = DRIVER_TOP
    sheet.both("activ", 0.515, top, AXIS, top + 0.30)
    sheet.contact(0.76, top + 0.15, mirrored=True)
    sheet.contact(1.405, top + 0.15, mirrored=True)
    sheet.both("metal1", 1.305, DRIVER_VSS_RAIL[1], 1.505, top + 0.28)
    sheet.contact(AXIS, top + 0.15)

    # PMOS row
    buffer_top = BUFFER_TOP
    sheet.both("activ", 0.515, buffer_top, 1.595, buffer_top + 0.30)
    sheet.both("activ", 1.285, buffer_top, AXIS, buffer_top + 0.80)
    sheet.contact(0.76, buffer_top + 0.15, mirrored=True)
    sheet.contact(1.405, buffer_top + 0.15, mirrored=True)
    sheet.both("metal1", 1.325, buffer_top + 0.02, 1.485, LOWER_VDD_RAIL[0])
    sheet.column(AXIS, buffer_top + 0.12, buffer_top + 0.68, metal=False)

    # draw the gate strips
    sheet.both("poly", 1.025, top - 0.18, 1.155, buffer_top - 0.28)
    sheet.both("poly", 0.965, buffer_top - 0.28, 1.215, buffer_top + 0.48)
    sheet.both("poly", 1.655, top - 0.18, 1.785, buffer_top - 0.28)
    sheet.both("poly", 1.595, buffer_top - 0.28, 1.845, buffer_top + 0.98)
    sheet.box("poly", 1.595, buffer_top - 0.46, WIDTH - 1.595, buffer_top - 0.16)


def draw_bottom_routes(sheet):
    boundary = DRIVER_TOP + 0.61
    level_a = LATCH_TOP + 1.02
    level_b = level_a + 0.435

    # take the latch PMOS drains down, qb to level A and q through Metal2 to level B
    drop = LATCH_TOP + 0.46
    sheet.box("metal1", 1.13, LATCH_TOP + 0.02, 1.29, level_a + 0.08)
    sheet.box("metal1", WIDTH - 1.29, LATCH_TOP + 0.02, WIDTH - 1.13, drop + 0.145)
    sheet.box("metal1", WIDTH - 1.315, drop - 0.145, WIDTH - 1.105, drop + 0.145)
    sheet.via(1, WIDTH - 1.21, drop)
    sheet.box("metal2", WIDTH - 1.31, drop - 0.145, WIDTH - 1.11, level_b + 0.145)
    sheet.via(1, WIDTH - 1.21, level_b)

    # join qb to its strip and land set_b at level A
    sheet.box("metal1", 1.13, level_a - 0.105, 2.70, level_a + 0.105)
    for x in (2.57, WIDTH - 0.93):
        sheet.contact(x, level_a)
        sheet.box("poly", x - 0.15, level_a - 0.15, x + 0.15, level_a + 0.15)
    sheet.box("metal1", WIDTH - 1.08, level_a - 0.15, WIDTH - 0.655, level_a + 0.15)
    sheet.via(1, WIDTH - 0.76, level_a)
    sheet.via(1, 1.60, level_a)

    # join q to its strip and land reset_b at level B
    sheet.box("metal1", 1.42, level_b - 0.105, WIDTH - 1.065, level_b + 0.105)
    for x in (1.55, 0.93):
        sheet.contact(x, level_b)
        sheet.box("poly", x - 0.15, level_b - 0.15, x + 0.15, level_b + 0.15)
    sheet.box("metal1", 0.655, level_b - 0.15, 1.08, level_b + 0.15)
    sheet.via(1, 0.76, level_b)

    # take the latch NMOS drains up, q to level B and qb through Metal2 to level A
    nmos = LATCH_BOTTOM_TOP + 0.35
    sheet.box("metal1", WIDTH - 1.885, level_b, WIDTH - 1.725, nmos + 0.13)
    sheet.box("metal1", 1.455, nmos - 0.13, 1.885, nmos + 0.13)
    sheet.via(1, 1.60, nmos)
    sheet.box("metal2", 1.50, level_a - 0.145, 1.70, boundary + 0.145)

    # bring reset_b and set_b up from the drivers
    for x in (0.76, WIDTH - 0.76):
        for depth in (DRIVER_TOP + 0.15, BUFFER_TOP + 0.15):
            sheet.via(1, x, depth)
            sheet.box("metal1", x - 0.15, depth - 0.15, x + 0.15, depth + 0.15)
    sheet.box("metal2", 0.66, level_b - 0.145, 0.86, BUFFER_TOP + 0.295)
    sheet.box("metal2", WIDTH - 0.86, level_a - 0.145, WIDTH - 0.66, BUFFER_TOP + 0.295)

    # run s_b and s_a down the edges to the driver gates
    for x, gate in ((0.35, 1.09), (WIDTH - 0.35, WIDTH - 1.09)):
        sheet.via(1, x, boundary)
        sheet.contact(gate, boundary)
        sheet.box("poly", gate - 0.15, boundary - 0.15, gate + 0.15, boundary + 0.15)
        sheet.box("metal1", min(x, gate) - 0.145, boundary - 0.105, max(x, gate) + 0.145, boundary + 0.105)
    sheet.both("metal2", 0.25, RESET_TOP + 0.05, 0.705, RESET_TOP + 0.295)
    sheet.both("metal2", 0.25, RESET_TOP + 0.05, 0.45, boundary + 0.145)

    # qb to the Q buffer gates, which a poly bar joins
    sheet.via(1, 1.60, boundary)
    sheet.contact(AXIS, boundary)
    sheet.box("metal1", 1.455, boundary - 0.105, AXIS + 0.13, boundary + 0.105)

    # join the buffer drains over the gate bar
    sheet.box("metal1", AXIS - 0.15, DRIVER_TOP, AXIS + 0.15, DRIVER_TOP + 0.30)
    sheet.via(1, AXIS, DRIVER_TOP + 0.15)
    sheet.box("metal1", AXIS - 0.105, BUFFER_TOP + 0.03, AXIS + 0.105, BUFFER_TOP + 0.73)
    sheet.via(1, AXIS, BUFFER_TOP + 0.18)
    sheet.box("metal2", AXIS - 0.10, DRIVER_TOP + 0.005, AXIS + 0.10, BUFFER_TOP + 0.325)

    # tie the lower VDD rail to the latch's on Metal3
    upper = sum(LATCH_VDD_RAIL) / 2 + 0.03
    lower = sum(LOWER_VDD_RAIL) / 2
    sheet.box("metal1", AXIS - 0.105, upper - 0.15, AXIS + 0.105, upper + 0.15)
    sheet.via(1, AXIS, upper)
    sheet.box("metal2", AXIS - 0.10, upper - 0.145, AXIS + 0.10, upper + 0.575)
    sheet.via(2, AXIS, upper)
    sheet.box("metal3", AXIS - 0.10, upper - 0.145, AXIS + 0.10, lower + 0.145)
    sheet.via(2, AXIS, lower)
    sheet.box("metal2", AXIS - 0.10, lower - 0.425, AXIS + 0.10, lower + 0.295)
    sheet.via(1, AXIS, lower)
    sheet.box("metal1", AXIS - 0.105, lower - 0.145, AXIS + 0.105, lower + 0.145)


def draw_capacitors(sheet):
    # Each drain is the Metal5 plate of its own capacitor, the second plate the first turned
    # half a turn about the cell centre.
    left = (WIDTH - PLATE_WIDTH) / 2
    first = (PLATE_TOP, PLATE_TOP + PLATE_LENGTH)
    for top, bottom in (first, (HEIGHT - first[1], HEIGHT - first[0])):
        sheet.box("metal5", left, top, left + PLATE_WIDTH, bottom)
        sheet.box("mim", left + MIM_ENCLOSURE, top + MIM_ENCLOSURE,
                  left + MIM_ENCLOSURE + MIM_WIDTH, bottom - MIM_ENCLOSURE)
        for k in range(-2, 3):
            sheet.square("topvia1", AXIS, (top + bottom) / 2 + 0.84 * k, 0.42)

    # VSS on TopMetal1 over both capacitors, down through a Metal5 island between the plates
    sheet.box("topmetal1", TOP_METAL_INSET, TOP_METAL_INSET, WIDTH - TOP_METAL_INSET,
              HEIGHT - TOP_METAL_INSET)
    sheet.square("metal5", AXIS, HEIGHT / 2, ISLAND)
    sheet.square("topvia1", AXIS, HEIGHT / 2, 0.42)
    sheet.via(4, AXIS, HEIGHT / 2)


def draw_drain_landings(sheet):
    # take each drain line up to its plate, the second landing the first turned half a turn
    landings = ((1.64, DRAIN_LANDING, 0.10, 0.10),
                (WIDTH - 1.64, HEIGHT - DRAIN_LANDING, 0.10, 0.10))
    for x, depth, left, right in landings:
        sheet.box("metal2", x - left, depth - 0.145, x + right, depth + 0.145)
        for name in ("metal3", "metal4"):
            sheet.box(name, x - 0.10, depth - 0.375, x + 0.10, depth + 0.375)
        for level in (2, 3, 4):
            sheet.via(level, x, depth)

    # A VSS sheet on Metal4 under both plates hides the circuits below, which differ between
    # the two halves of the cell, so both drains see the same load. It stops short of the
    # crossing tracks, which run under both plates over their whole length.
    holes = [(x - 0.34, depth - 0.615, x + 0.34, depth + 0.615) for x, depth, _, _ in landings]
    sheet.plane("metal4", left=(WIDTH - PLATE_WIDTH) / 2, top=PLATE_TOP, holes=holes,
                right=SHEET_RIGHT)


def draw_crossing_shields(sheet):
    # Shield both halves on Metal3, so that the crossing lines above see VSS and the outputs and
    # drains below see the same plane on both sides. Tie each shield to the Metal2 VSS lines.
    sheet.both("metal3", SHIELD_X[0], SHIELD_DEPTH[0], SHIELD_X[1], SHIELD_DEPTH[1])
    for depth in SHIELDS:
        for x in (0.45, 1.00):
            sheet.via(2, x, depth, mirrored=True)


def draw_plate_ties(sheet):
    # stack vias from the driver VSS rail up to the Metal4 sheet
    middle = (DRIVER_VSS_RAIL[0] + DRIVER_VSS_RAIL[1]) / 2
    sheet.box("metal1", 1.075, middle - 0.15, 1.505, middle + 0.15)
    for name in ("metal2", "metal3"):
        sheet.box(name, 1.08, middle - 0.36, 1.28, middle + 0.36)
    for level in (1, 2, 3):
        sheet.via(level, 1.18, middle)
    sheet.box("metal1", 0.0, DRIVER_VSS_RAIL[0], WIDTH, DRIVER_VSS_RAIL[1])


def draw_labels(sheet):
    # label the ports in the order of spice/sense_amp.sp
    sheet.label("BL", "metal2", BL_X, HEIGHT - BL_Y)
    sheet.label("BLB", "metal2", BLB_X, HEIGHT - BLB_Y)
    sheet.label("SAE", "metal1", SAE_X, HEIGHT - SAE_Y)
    sheet.label("Q", "metal1", Q_X, HEIGHT - Q_Y)
    sheet.label("VDD", "metal1", VDD_X, HEIGHT - VDD_Y)
    sheet.label("VSS", "metal1", VSS_X, HEIGHT - VSS_Y)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sense_amp")
    sheet = Sheet(layout, cell)
    sheet.box("boundary", 0.0, 0.0, WIDTH, HEIGHT)
    draw_inputs(sheet)
    draw_core(sheet)
    draw_strips(sheet)
    draw_tail_row(sheet)
    draw_load_row(sheet)
    draw_reset_row(sheet)
    draw_substrate_tie(sheet)
    draw_wells(sheet)
    draw_links(sheet)
    draw_latch(sheet)
    draw_drivers(sheet)
    draw_bottom_routes(sheet)
    draw_capacitors(sheet)
    draw_drain_landings(sheet)
    draw_crossing_shields(sheet)
    draw_plate_ties(sheet)
    draw_labels(sheet)
    return layout, cell


def main(argv=None):
    def summary(cell):
        outline = cell.dbbox()
        return f"cell {outline.width():.2f} x {outline.height():.2f} um"

    return drawing.main(argv, "sense_amp", "Draw the StrongARM sense amplifier.", DEFAULT_OUTPUT,
                        build, summary)


if __name__ == "__main__":
    sys.exit(main())
