#!/usr/bin/env python3
# Badlane column write driver layout

import os
import sys

import klayout.db as db

import drawing

CELL = "write_driver"
HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_OUTPUT = os.path.join(os.path.dirname(HERE), "build", "gds", f"{CELL}.gds")

# Cell outline and the Metal2 lines that pass through it (um)
WIDTH = 2.06
HEIGHT = 3.54
VSS_X = 0.0
BL_X = 0.48
BLB_X = 1.27
VDD_X = WIDTH

# Horizontal Metal1 rails and bus, edge to edge (bottom, top)
VDD_RAIL = (0.09, 0.33)
WDE_BUS = (0.51, 0.75)
VSS_RAIL = (3.17, HEIGHT)

# Ports in the order of spice/write_driver.sp, each labelled at (x, y)
PORTS = ("BL", "BLB", "D", "DB", "WDE", "VSS")
BL_PIN = (BL_X, HEIGHT - 0.10)
BLB_PIN = (BLB_X, HEIGHT - 0.10)
D_PIN = (1.805, 1.06)
DB_PIN = (0.255, 1.27)
WDE_PIN = (1.03, 0.63)
VSS_PIN = (1.03, 3.36)
PINS = {"BL": BL_PIN, "BLB": BLB_PIN, "D": D_PIN, "DB": DB_PIN, "WDE": WDE_PIN, "VSS": VSS_PIN}


# Device sizes from spice/write_driver.sp (um)
ENABLE_WIDTH = 0.8
DATA_WIDTH = 1.6
GATE_LENGTH = 0.13

# Stacks (um)
# Each stack runs from its VSS contact on a cell edge, shared with the mirrored neighbour, through
# the data and enable gates to its bitline contact. The BL stack sits higher than the BLB stack so
# that their narrow enable ends, which overlap in x, clear each other in y. The gap between the
# two gates of a stack leaves room for a gate contact beside the other gate.
BL_STACK = 1.49
BLB_STACK = 1.28
DB_GATE = 0.19
BL_ENABLE_GATE = 0.62
BL_CONTACT_X = 0.94
BL_END = 1.09
BL_STEP = 0.55
D_GATE = WIDTH - DB_GATE - GATE_LENGTH
BLB_ENABLE_GATE = WIDTH - BL_ENABLE_GATE - GATE_LENGTH
BLB_CONTACT_X = WIDTH - BL_CONTACT_X
BLB_END = WIDTH - BL_END
BLB_STEP = WIDTH - BL_STEP
SUBSTRATE_TIE = (3.21, 3.51)

# BLB balance comb on Metal3 and Metal4 (um)
# In the bitcell BL runs nearer its VSS line than BLB does to VDD, so the array puts 2.4 fF more
# on BL and the whole line 3.0 fF more. Islands of BLB between grounded fingers give that back,
# because the amplifier's kickback turns every femtofarad of imbalance into 4.6 mV of offset.
# The comb is wire, so that it stays the same at every corner. Its VSS ladder runs between the
# two edge spines, which the mirrored neighbours share, so no BLB faces another column's line.
COMB_BOTTOM = 0.12
COMB_PITCH = 0.41
COMB_FINGER = 0.20
COMB_SPINE = 0.10
COMB_ISLANDS = 3
COMB_ISLAND_ENDS = (0.79, 1.75)
BALANCE_LAYERS = dict(drawing.LAYERS, via3=(49, 0), metal4=(50, 0))




def draw(layout):
    cell = layout.create_cell(CELL)

    def add(kind, x1, y1, x2, y2):
        drawing.box(cell, layout, kind, x1, y1, x2, y2)

    def contact(x, y):
        drawing.square(cell, layout, "cont", x, y, 0.16)

    def via(x, y):
        drawing.square(cell, layout, "via1", x, y, 0.19)

    bl_top = BL_STACK + DATA_WIDTH
    blb_top = BLB_STACK + DATA_WIDTH

    # draw the BL stack, enable end on top
    add("activ", VSS_X - 0.15, BL_STACK, BL_STEP, bl_top)
    add("activ", BL_STEP, bl_top - ENABLE_WIDTH, BL_END, bl_top)

    # draw the BLB stack, enable end at the bottom
    add("activ", BLB_STEP, BLB_STACK, VDD_X + 0.15, blb_top)
    add("activ", BLB_END, BLB_STACK, BLB_STEP, BLB_STACK + ENABLE_WIDTH)

    # draw the data gates, each with its contact below its stack
    # Each pad's Metal1 grows away from the source column beside it, to reach the minimum area.
    pads = ((DB_GATE, BL_STACK, DB_PIN, (0.175, 1.06, 0.485, 1.40)),
            (D_GATE, BLB_STACK, D_PIN, (1.525, 0.93, 1.885, 1.19)))
    for gate, stack, pin, pad in pads:
        add("poly", gate, stack - 0.37, gate + GATE_LENGTH, stack + DATA_WIDTH + 0.18)
        x, y = pin
        add("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        contact(x, y)
        add("metal1", *pad)

    # draw the enable gates down to a poly plate under the WDE bus
    add("poly", BL_ENABLE_GATE, WDE_BUS[0] - 0.03, BL_ENABLE_GATE + GATE_LENGTH, bl_top + 0.18)
    add("poly", BLB_ENABLE_GATE, WDE_BUS[0] - 0.03, BLB_ENABLE_GATE + GATE_LENGTH,
        BLB_STACK + ENABLE_WIDTH + 0.18)
    add("poly", BL_ENABLE_GATE, WDE_BUS[0] - 0.03, BLB_ENABLE_GATE + GATE_LENGTH, BLB_STACK - 0.18)
    for x in (0.85, 1.21):
        contact(x, sum(WDE_BUS) / 2)

    # run the rails and the WDE bus edge to edge
    # The cell has no VDD port, so the VDD rail and line carry only the slice's VDD and float in
    # the cell's own extraction.
    for low, high in (VDD_RAIL, WDE_BUS, VSS_RAIL):
        add("metal1", 0.0, low, WIDTH, high)
    add("metal1", VDD_X - 0.145, VDD_RAIL[0], VDD_X + 0.145, VDD_RAIL[1])
    via(VDD_X, sum(VDD_RAIL) / 2)

    # strap the BL stack's sources to the VSS line and the rail
    for y in (1.70, 2.10, 2.50, 2.90):
        contact(VSS_X, y)
    add("metal1", VSS_X - 0.105, 1.57, VSS_X + 0.105, VSS_RAIL[1])
    for y in (1.90, 2.70):
        via(VSS_X, y)

    # strap the BLB stack's sources up to the rail
    # This column runs under the VDD line, so it reaches VSS through the rail alone.
    for y in (1.48, 1.88, 2.28, 2.68):
        contact(VDD_X, y)
    add("metal1", VDD_X - 0.08, 1.35, VDD_X + 0.08, VSS_RAIL[1])

    # tie the substrate under the rail beside the BLB stack's source
    add("activ", VDD_X - 0.22, SUBSTRATE_TIE[0], VDD_X + 0.22, SUBSTRATE_TIE[1])
    add("psd", VDD_X - 0.36, SUBSTRATE_TIE[0] - 0.03, VDD_X + 0.36, HEIGHT)
    contact(VDD_X, sum(SUBSTRATE_TIE) / 2)

    # take BL from its contacts across to its line
    bl_middle = bl_top - ENABLE_WIDTH / 2
    for y in (bl_middle - 0.17, bl_middle + 0.17):
        contact(BL_CONTACT_X, y)
    add("metal1", BL_CONTACT_X - 0.08, bl_middle - 0.30, BL_CONTACT_X + 0.08, bl_middle + 0.30)
    add("metal1", BL_X - 0.145, bl_middle - 0.105, BL_CONTACT_X + 0.08, bl_middle + 0.105)
    via(BL_X, bl_middle)

    # take BLB from its contacts across to its line
    blb_middle = BLB_STACK + ENABLE_WIDTH / 2
    for y in (blb_middle - 0.17, blb_middle + 0.17):
        contact(BLB_CONTACT_X, y)
    add("metal1", BLB_CONTACT_X - 0.08, blb_middle - 0.30, BLB_X + 0.105, blb_middle + 0.30)
    via(BLB_X, blb_middle)

    draw_balance(cell, layout)

    # run the Metal2 lines through the cell
    drawing.column_lines(add, ((VSS_X, 0.12), (BL_X, 0.10), (BLB_X, 0.10), (VDD_X, 0.12)), WIDTH,
                         HEIGHT)
    return cell


def draw_balance(cell, layout):
    def add(name, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(drawing.layer(layout, name, BALANCE_LAYERS)).insert(shape)

    def via(name, x, y):
        add(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # Draw the VSS ladder, its spines on both edges, and tie it to the VSS line. The spines
    # overrun the end fingers, so that the vias there keep their endcaps in the edge columns.
    top = COMB_BOTTOM + 2 * COMB_ISLANDS * COMB_PITCH + COMB_FINGER
    for name in ("metal3", "metal4"):
        for x in (VSS_X, VDD_X):
            add(name, x - COMB_SPINE, COMB_BOTTOM - 0.05, x + COMB_SPINE, top + 0.05)
        for k in range(COMB_ISLANDS + 1):
            y = COMB_BOTTOM + 2 * k * COMB_PITCH
            add(name, VSS_X, y, VDD_X, y + COMB_FINGER)
    for k in range(COMB_ISLANDS + 1):
        for name in ("via2", "via3"):
            via(name, VSS_X, COMB_BOTTOM + 2 * k * COMB_PITCH + COMB_FINGER / 2)

    # draw the BLB islands between the fingers, each tied down to the BLB line
    left, right = COMB_ISLAND_ENDS
    for k in range(COMB_ISLANDS):
        y = COMB_BOTTOM + (2 * k + 1) * COMB_PITCH
        for name in ("metal3", "metal4"):
            add(name, left, y, right, y + COMB_FINGER)
        for name in ("via2", "via3"):
            via(name, BLB_X, y + COMB_FINGER / 2)


def build():
    return drawing.build_labelled(draw, PORTS, PINS)


def main(argv=None):
    return drawing.main(argv, CELL, "Draw the write driver of one column.", DEFAULT_OUTPUT, build,
                        lambda cell: f"cell {WIDTH:.2f} x {HEIGHT:.2f} um, {len(PORTS)} ports")


if __name__ == "__main__":
    sys.exit(main())
