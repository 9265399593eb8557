#!/usr/bin/env python3
# Badlane array layout

import os
import sys

import klayout.db as db

import drawing
from drawing import box, layer, square

ROWS = 16
COLUMNS = 16
HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_OUTPUT = os.path.join(os.path.dirname(HERE), "build", "gds", "array.gds")


# Cell pitch and track positions (um, normal orientation)
# The NMOS stack sits beside the shared VSS and wordline contacts at x = 0, the PMOS stack beside
# the shared n-well and VDD line at x = WIDTH.
WIDTH = 2.06
HEIGHT = 2.82
MIDDLE = HEIGHT / 2
NMOS_X = 0.48
Q_RISER_X = 0.92
QB_RISER_X = 1.26
PMOS_X = 1.66
BLB_X = 1.27
WELL_X = 1.10
WELL_OVERHANG = 0.60
BAND = (0.30, 0.46)
TIE_ROW = 1.52

# Device sizes from spice/bitcell.sp
PULL_DOWN = (0.40, 0.13)
PULL_UP = (0.15, 0.25)
PASS_GATE = (0.20, 0.13)




def draw_bitcell(layout, name, ring_row=False):
    cell = layout.create_cell(name)

    def add(kind, x1, y1, x2, y2):
        box(cell, layout, kind, x1, y1, x2, y2)

    def both(kind, x1, y1, x2, y2):
        add(kind, x1, y1, x2, y2)
        add(kind, x1, HEIGHT - y1, x2, HEIGHT - y2)

    def contact(x, y):
        square(cell, layout, "cont", x, y, 0.16)

    def via(x, y):
        square(cell, layout, "via1", x, y, 0.19)

    pass_width, pass_length = PASS_GATE
    down_width, down_length = PULL_DOWN
    up_width, up_length = PULL_UP

    # draw the NMOS stack, pass gates at both ends
    both("activ", NMOS_X - 0.15, -0.15, NMOS_X + 0.15, 0.15)
    both("activ", NMOS_X - pass_width / 2, 0.15, NMOS_X + pass_width / 2, 0.57)
    add("activ", NMOS_X - down_width / 2, 0.57, NMOS_X + down_width / 2, HEIGHT - 0.57)

    # draw the PMOS stack
    both("activ", PMOS_X - 0.15, 0.57, PMOS_X + 0.15, 0.87)
    both("activ", PMOS_X - up_width / 2, 0.87, PMOS_X + up_width / 2, MIDDLE - 0.15)
    add("activ", PMOS_X - 0.15, MIDDLE - 0.15, PMOS_X + 0.15, MIDDLE + 0.15)

    # draw the wordline poly to the shared contact at x = 0
    gate = BAND[0] + 0.08 - pass_length / 2
    both("poly", -0.15, gate, NMOS_X + pass_width / 2 + 0.18, gate + pass_length)
    both("poly", -0.15, 0.23, 0.15, 0.53)

    # draw the inverter gates, each contacted on the other inverter's riser
    for riser, upper in ((QB_RISER_X, False), (Q_RISER_X, True)):
        def rows(y1, y2):
            return (HEIGHT - y2, HEIGHT - y1) if upper else (y1, y2)
        bottom, top = rows(0.94, 0.94 + down_length)
        add("poly", NMOS_X - down_width / 2 - 0.18, bottom, riser + 0.15, top)
        bottom, top = rows(0.94, 0.94 + up_length)
        add("poly", riser - 0.15, bottom, PMOS_X + up_width / 2 + 0.18, top)
        bottom, top = rows(0.96, 1.26)
        add("poly", riser - 0.15, bottom, riser + 0.15, top)
        contact(riser, (bottom + top) / 2)

    # place diffusion contacts
    for y in (0.0, 0.72, MIDDLE, HEIGHT - 0.72, HEIGHT):
        contact(NMOS_X, y)
    for y in (0.72, MIDDLE, HEIGHT - 0.72):
        contact(PMOS_X, y)
    contact(0.0, 0.38)
    contact(0.0, HEIGHT - 0.38)

    # wire the storage nodes on Metal1
    both("metal1", NMOS_X - 0.13, 0.64, PMOS_X + 0.13, 0.80)
    add("metal1", Q_RISER_X - 0.08, 0.64, Q_RISER_X + 0.08, HEIGHT - 1.11 + 0.13)
    add("metal1", QB_RISER_X - 0.08, 1.11 - 0.13, QB_RISER_X + 0.08, HEIGHT - 0.64)

    # run the wordline bands and bitline pads
    both("metal1", 0.0, BAND[0], WIDTH, BAND[1])
    add("metal1", NMOS_X - 0.195, -0.12, NMOS_X + 0.195, 0.12)
    add("metal1", NMOS_X - 0.13, HEIGHT - 0.12, BLB_X + 0.145, HEIGHT + 0.12)
    via(NMOS_X, 0.0)
    via(BLB_X, HEIGHT)

    # strap the sources to the shared lines
    add("metal1", -0.145, MIDDLE - 0.115, NMOS_X + 0.13, MIDDLE + 0.115)
    add("metal1", PMOS_X - 0.13, MIDDLE - 0.115, WIDTH + 0.145, MIDDLE + 0.115)
    via(0.0, MIDDLE)

    # The ring rows share the VDD line with real columns, so their pull-up sources go down to the
    # wordline band, which is tied to VSS in those rows.
    if ring_row:
        add("metal1", WIDTH - 0.08, BAND[0], WIDTH + 0.08, MIDDLE)
    else:
        via(WIDTH, MIDDLE)

    # run the vertical Metal2 lines
    for x, half in ((0.0, 0.12), (NMOS_X, 0.10), (BLB_X, 0.10), (WIDTH, 0.12)):
        add("metal2", x - half, 0.0, x + half, HEIGHT)

    # add the n-well and P+ implant
    add("nwell", WELL_X, 0.0, WIDTH + WELL_OVERHANG, HEIGHT)
    add("psd", WELL_X, 0.0, WIDTH + WELL_OVERHANG, HEIGHT)
    return cell


def row_bottom(row):
    # leave a tie row below the ring, one between rows 7 and 8, and one above the ring
    return row * HEIGHT + (TIE_ROW if row > ROWS // 2 else 0.0)


def tie_row_bottoms():
    return (-TIE_ROW, row_bottom(ROWS // 2 + 1) - TIE_ROW, row_bottom(ROWS + 1) + HEIGHT)


def bitline_x(column):
    # column counts drawn columns, 0 and COLUMNS + 1 being the ring's
    if column % 2 == 0:
        return (column + 1) * WIDTH - NMOS_X, (column + 1) * WIDTH - BLB_X
    return column * WIDTH + NMOS_X, column * WIDTH + BLB_X


def place_array(layout, top):
    real = draw_bitcell(layout, "bitcell")
    ring = draw_bitcell(layout, "bitcell_ring", ring_row=True)

    # tile the cells, mirrored so that neighbours share contacts, lines and wells
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 2):
            flip_x = column % 2 == 0
            flip_y = row % 2 == 1
            x = column * WIDTH + (WIDTH if flip_x else 0.0)
            y = row_bottom(row) + (HEIGHT if flip_y else 0.0)
            rotation = 2 if flip_x else 0
            mirror = flip_x != flip_y
            cell = ring if row in (0, ROWS + 1) else real
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))
    print(f"array: placed {ROWS * COLUMNS} cells and {2 * COLUMNS + 2 * (ROWS + 2)} ring cells",
          file=sys.stderr)

    # tie the ring rows' wordline bands to the outer VSS lines
    for row in (0, ROWS + 1):
        for y in (row_bottom(row) + 0.38, row_bottom(row) + HEIGHT - 0.38):
            for x in (0.0, (COLUMNS + 2) * WIDTH):
                box(top, layout, "metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
                square(top, layout, "via1", x, y, 0.19)

    # join each real row's two bands at the left edge
    for row in range(ROWS):
        low = row_bottom(row + 1) + 0.38
        high = row_bottom(row + 1) + HEIGHT - 0.38
        box(top, layout, "metal1", -0.60, low - 0.08, 0.0, low + 0.08)
        box(top, layout, "metal1", -0.60, high - 0.08, 0.0, high + 0.08)
        box(top, layout, "metal1", -0.60, low - 0.08, -0.40, high + 0.08)


def add_ties_and_labels(layout, top):
    right = (COLUMNS + 2) * WIDTH
    bottom = -TIE_ROW
    ceiling = row_bottom(ROWS + 1) + HEIGHT + TIE_ROW
    ring_lines = [0.0, right, *bitline_x(0), *bitline_x(COLUMNS + 1)]
    vss_lines = [(2 * k + 1) * WIDTH for k in range(COLUMNS // 2 + 1)]
    vdd_lines = [2 * k * WIDTH for k in range(1, COLUMNS // 2 + 1)]
    half_well = WIDTH - WELL_X

    # run the Metal2 lines through the tie rows
    for x in vss_lines + vdd_lines + [0.0, right]:
        box(top, layout, "metal2", x - 0.12, bottom, x + 0.12, ceiling)
    for column in range(COLUMNS + 2):
        for x in bitline_x(column):
            box(top, layout, "metal2", x - 0.10, bottom, x + 0.10, ceiling)

    for y0 in tie_row_bottoms():
        # carry the n-well stripes through and tie them
        for k in range(COLUMNS // 2 + 2):
            x = 2 * k * WIDTH
            box(top, layout, "nwell", max(x - half_well, -WELL_OVERHANG), y0,
                min(x + half_well, right + WELL_OVERHANG), y0 + TIE_ROW)
            box(top, layout, "activ", x - 0.36, y0 + 0.85, x + 0.36, y0 + 1.15)
            for offset in (-0.18, 0.18):
                square(top, layout, "cont", x + offset, y0 + 1.00, 0.16)

        # tie the substrate between the stripes
        for x in vss_lines:
            box(top, layout, "activ", x - 0.80, y0 + 0.37, x + 0.80, y0 + 0.67)
            box(top, layout, "psd", x - 0.83, y0 + 0.34, x + 0.83, y0 + 0.70)
            for offset in (-0.54, -0.18, 0.18, 0.54):
                square(top, layout, "cont", x + offset, y0 + 0.52, 0.16)

        # strap VSS and VDD on Metal1
        box(top, layout, "metal1", -WELL_OVERHANG, y0 + 0.40, right + WELL_OVERHANG, y0 + 0.64)
        box(top, layout, "metal1", -WELL_OVERHANG, y0 + 0.88, right + WELL_OVERHANG, y0 + 1.12)
        for x in vss_lines + ring_lines:
            square(top, layout, "via1", x, y0 + 0.52, 0.19)
        for x in vdd_lines:
            square(top, layout, "via1", x, y0 + 1.00, 0.19)

    # label the ports in the order of spice/array.sp
    def label(name, kind, x, y):
        box(top, layout, f"{kind}_pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        top.shapes(layer(layout, f"{kind}_text")).insert(db.DText(name, db.DTrans(x, y)))

    for column in range(COLUMNS):
        label(f"BL{column}", "metal2", bitline_x(column + 1)[0], bottom + 0.10)
    for column in range(COLUMNS):
        label(f"BLB{column}", "metal2", bitline_x(column + 1)[1], bottom + 0.10)
    for row in range(ROWS):
        label(f"WL{row}", "metal1", -0.50, row_bottom(row + 1) + 0.38)
    middle = tie_row_bottoms()[1]
    label("VDD", "metal1", -0.50, middle + 1.00)
    label("VSS", "metal1", -0.50, bottom + 0.52)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    place_array(layout, top)
    add_ties_and_labels(layout, top)
    return layout, top


def main(argv=None):
    def summary(top):
        outline = top.dbbox()
        return (f"cell {WIDTH:.2f} x {HEIGHT:.2f} um, array {outline.width():.2f} x "
                f"{outline.height():.2f} um")

    return drawing.main(argv, "array", "Draw the 16x16 array and its dummy ring.", DEFAULT_OUTPUT,
                        build, summary)


if __name__ == "__main__":
    sys.exit(main())
