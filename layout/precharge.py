#!/usr/bin/env python3
# Badlane bitline precharge layout

import os
import sys

import drawing

CELL = "precharge"
HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_OUTPUT = os.path.join(os.path.dirname(HERE), "build", "gds", f"{CELL}.gds")

# Cell outline and the Metal2 lines that pass through it (um)
WIDTH = 2.06
HEIGHT = 2.25
VSS_X = 0.0
BL_X = 0.48
BLB_X = 1.27
VDD_X = WIDTH

# Horizontal Metal1 rails and bus, edge to edge (bottom, top)
VSS_RAIL = (0.00, 0.26)
PCH_B_BUS = (0.48, 0.68)
VDD_RAIL = (1.74, 1.98)

# Ports in the order of spice/precharge.sp, each labelled at (x, y)
PORTS = ("BL", "BLB", "PCH_B", "VDD")
BL_PIN = (BL_X, HEIGHT - 0.10)
BLB_PIN = (BLB_X, HEIGHT - 0.10)
PCH_B_PIN = (0.89, 0.58)
VDD_PIN = (0.89, 1.86)
PINS = {"BL": BL_PIN, "BLB": BLB_PIN, "PCH_B": PCH_B_PIN, "VDD": VDD_PIN}


# Device row (um)
# The three PMOS share one diffusion from the VDD contact on the left edge to the one on the right
# edge, and both edges are shared with the mirrored neighbours. The BL and BLB contacts sit under
# their Metal2 lines, and the equaliser is centred so that BL and BLB get the same junction.
DEVICE_ROW = (0.88, 1.38)
CONTACT_Y = 1.13
BL_CONTACT_X = 0.51
GATES = {"pull_up_bl": 0.19, "equaliser": 0.825, "pull_up_blb": 1.46}
GATE_LENGTH = 0.13
NWELL_TIE = (1.71, 2.01)
NWELL_BOTTOM = 0.57
SUBSTRATE_TIE = (0.03, 0.33)
WELL_OVERHANG = 0.46




def draw(layout):
    cell = layout.create_cell(CELL)

    def add(kind, x1, y1, x2, y2):
        drawing.box(cell, layout, kind, x1, y1, x2, y2)

    def contact(x, y):
        drawing.square(cell, layout, "cont", x, y, 0.16)

    def via(x, y):
        drawing.square(cell, layout, "via1", x, y, 0.19)

    # draw the PMOS row and its gates
    bottom, top = DEVICE_ROW
    add("activ", -0.15, bottom, WIDTH + 0.15, top)
    for x in GATES.values():
        add("poly", x, PCH_B_BUS[1] + 0.05, x + GATE_LENGTH, top + 0.18)
    for x in (VSS_X, BL_CONTACT_X, BLB_X, VDD_X):
        contact(x, CONTACT_Y)

    # join the gates on a poly strip, contacted to the PCH_B bus between them
    first, last = min(GATES.values()), max(GATES.values()) + GATE_LENGTH
    strip_top = PCH_B_BUS[1] + 0.05
    add("poly", first, strip_top - GATE_LENGTH, last, strip_top)
    for x in (BL_X, BLB_X):
        add("poly", x - 0.15, PCH_B_BUS[0] - 0.05, x + 0.15, strip_top)
        contact(x, sum(PCH_B_BUS) / 2)

    # add the P+ implant and the n-well with its tie
    add("psd", -0.33, bottom - 0.30, WIDTH + 0.33, top + 0.30)
    add("activ", 0.25, NWELL_TIE[0], 1.75, NWELL_TIE[1])
    for x in (0.40, 0.80, 1.20, 1.60):
        contact(x, sum(NWELL_TIE) / 2)
    add("nwell", -WELL_OVERHANG, NWELL_BOTTOM, WIDTH + WELL_OVERHANG, HEIGHT)

    # tie the substrate under the VSS rail
    # The cell has no VSS port, so the rail, the line and this tie carry only the slice's VSS and
    # are the substrate in the cell's own extraction. The tie's implant runs up into the PMOS
    # implant, because the two would otherwise sit closer than the implant spacing rule.
    add("activ", VSS_X - 0.22, SUBSTRATE_TIE[0], VSS_X + 0.22, SUBSTRATE_TIE[1])
    add("psd", VSS_X - 0.36, 0.0, VSS_X + 0.36, bottom - 0.30)
    contact(VSS_X, sum(SUBSTRATE_TIE) / 2)

    # run the rails and the PCH_B bus edge to edge
    for low, high in (VSS_RAIL, PCH_B_BUS, VDD_RAIL):
        add("metal1", 0.0, low, WIDTH, high)
    add("metal1", VSS_X - 0.145, VSS_RAIL[0], VSS_X + 0.145, VSS_RAIL[1])
    via(VSS_X, 0.15)
    add("metal1", VDD_X - 0.145, VDD_RAIL[0], VDD_X + 0.145, VDD_RAIL[1])
    via(VDD_X, sum(VDD_RAIL) / 2)

    # tie the left source to the VDD rail, the right one to the VDD line
    add("metal1", VSS_X - 0.08, CONTACT_Y - 0.13, VSS_X + 0.08, VDD_RAIL[1])
    add("metal1", VDD_X - 0.105, CONTACT_Y - 0.145, VDD_X + 0.105, VDD_RAIL[1])
    via(VDD_X, CONTACT_Y)

    # drop BL and BLB onto their contacts
    add("metal1", BL_X - 0.105, CONTACT_Y - 0.22, BL_CONTACT_X + 0.08, CONTACT_Y + 0.22)
    via(BL_X, CONTACT_Y)
    add("metal1", BLB_X - 0.105, CONTACT_Y - 0.22, BLB_X + 0.105, CONTACT_Y + 0.22)
    via(BLB_X, CONTACT_Y)

    # run the Metal2 lines through the cell
    drawing.column_lines(add, ((VSS_X, 0.12), (BL_X, 0.10), (BLB_X, 0.10), (VDD_X, 0.12)), WIDTH,
                         HEIGHT)
    return cell


def build():
    return drawing.build_labelled(draw, PORTS, PINS)


def main(argv=None):
    return drawing.main(argv, CELL, "Draw the bitline precharge of one column.", DEFAULT_OUTPUT,
                        build, lambda cell: f"cell {WIDTH:.2f} x {HEIGHT:.2f} um, {len(PORTS)} ports")


if __name__ == "__main__":
    sys.exit(main())
