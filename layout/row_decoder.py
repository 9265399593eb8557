#!/usr/bin/env python3
# Badlane row decoder layout

import importlib.util
import os
import sys

import klayout.db as db

import drawing
import wordline_driver as rows
from wordline_driver import GAP_Y, HEIGHT, INPUT_LEVEL, LOW_LEVEL, OUTPUT_LEVEL, SIDE_LEVEL, VIA

CELL = "row_decoder"
HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_OUTPUT = os.path.join(os.path.dirname(HERE), "build", "gds", f"{CELL}.gds")


def array_script():
    spec = importlib.util.spec_from_file_location("array_layout", os.path.join(HERE, "array.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


array_layout = array_script()
ROWS = array_layout.ROWS

# Vertical Metal3 tracks (x in um)
# The address tracks carry A0, A0_B, A1 and A1_B beside the low predecoder and A2, A2_B, A3 and
# A3_B beside the high one, so each track serves two bits in turn.
TRACK_PITCH = 0.42
ADDRESS_TRACKS = [0.40 + k * TRACK_PITCH for k in range(4)]
LINE_TRACKS = [5.40 + k * TRACK_PITCH for k in range(8)]
WLEN_TRACK = LINE_TRACKS[-1] + 0.63
VSS_TRACK = 11.95
VDD_TRACK = 12.45
WIDTH = 12.75
TAP_X = 1.03

# Gate columns (x in um)
NAND2_FIRST = 2.67
INVERTER_FIRST = NAND2_FIRST + 2 * 0.56 + 0.56
ROW_GATE_FIRST = 9.87
LEFT_PAD = 0.47

# Device sizes from spice/row_decoder.sp: NMOS and PMOS width, NMOS and PMOS length
ADDRESS_INVERTER = (0.45, 1.00, 0.13, 0.18)
PREDECODE_NAND = (0.45, 0.45, 0.13, 0.18)
LINE_DRIVER = (0.45, 1.00, 0.13, 0.13)
ROW_GATE = (0.45, 0.30, 0.13, 0.13)

# Lines in track order, and the low and high predecoders' address bits
LINES = ("LO0", "LO1", "LO2", "LO3", "HI0", "HI1", "HI2", "HI3")
# Row 4 is left out, so the two bits that share a track never meet at a row edge.
LOW_ROWS = range(0, 4)
HIGH_ROWS = range(5, 9)
LOW_INVERTER_SLOT = -1
HIGH_INVERTER_SLOT = 9

PORTS = ("A0", "A1", "A2", "A3", "WLEN", *[f"ROW_B{row}" for row in range(ROWS)], "VDD", "VSS")


def slot_bottom(slot):
    """Bottom of a real row's slot, or of the ring row below row 0 for slot -1."""
    return array_layout.row_bottom(slot + 1)


def mirrored(slot):
    return slot % 2 == 1


def nand(sheet, first, inputs, sizes, tracks, output_end):
    """A NAND gate of one finger an input, the first input next to the output. Each input is
    taken from its track at the left on its own Metal2 level, the output leaves on OUTPUT_LEVEL
    to output_end. Returns the last column."""
    nmos, pmos, length_n, length_p = sizes
    pitch = rows.pitch_for((length_n, length_p))
    count = len(inputs)
    columns = [first + k * pitch for k in range(count + 1)]
    rows.diffusions(sheet, columns[0], columns[-1], nmos, pmos)
    gates = [columns[k] + pitch / 2 for k in range(count)]
    for x in gates:
        rows.gate(sheet, x, nmos, pmos, length_n, length_p)

    # contact the first gate left of the gate, the last one on the last column, others in place
    left = columns[0] - LEFT_PAD
    sheet.add("poly", left - 0.15, GAP_Y - 0.15, gates[0], GAP_Y + 0.15)
    sheet.add("poly", gates[-1], GAP_Y - 0.15, columns[-1] + 0.15, GAP_Y + 0.15)
    pads = [left] + gates[1:-1] + [columns[-1]]
    levels = [GAP_Y] + [INPUT_LEVEL] * (count - 2) + [LOW_LEVEL]
    for x, level, track in zip(pads, levels, tracks):
        rows.pad(sheet, x)
        sheet.wire2(track, level, x, GAP_Y)
        via2(sheet, track, level)

    # output drain crosses the gap, the PMOS drains meet on Metal2
    rows.drain(sheet, columns[0], nmos, pmos, high=OUTPUT_LEVEL)
    rows.source(sheet, columns[-1], nmos=nmos)
    for k in range(1, count + 1):
        if k % 2:
            rows.source(sheet, columns[k], pmos=pmos)
        else:
            rows.drain(sheet, columns[k], pmos=pmos, high=OUTPUT_LEVEL)
            sheet.square("via1", columns[k], OUTPUT_LEVEL, VIA)
    sheet.square("via1", columns[0], OUTPUT_LEVEL, VIA)
    sheet.add("metal2", columns[0] - 0.145, OUTPUT_LEVEL - 0.10, output_end, OUTPUT_LEVEL + 0.10)
    return columns[-1]


def via2(sheet, x, y):
    sheet.square("via2", x, y, VIA)
    sheet.add("metal2", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def power_stack(sheet, x, y):
    sheet.square("via1", x, y, VIA)
    sheet.add("metal2", x - 0.145, y - 0.26, x + 0.145, y + 0.26)
    via2(sheet, x, y)


def address_inverters(sheet, bits):
    """The two address inverters of a predecoder, each from its bit's track to the complement's."""
    nmos, pmos, length_n, length_p = ADDRESS_INVERTER
    pitch = rows.pitch_for((length_n, length_p))
    routes = ((INPUT_LEVEL, OUTPUT_LEVEL), (LOW_LEVEL, SIDE_LEVEL))
    for index, (first, (in_level, out_level)) in enumerate(
            zip((NAND2_FIRST, NAND2_FIRST + 2 * pitch), routes)):
        columns = rows.inverter(sheet, first, 1, nmos, pmos, length_n, length_p, out_level)
        bit_track, complement_track = ADDRESS_TRACKS[2 * index], ADDRESS_TRACKS[2 * index + 1]
        sheet.wire2(bit_track, in_level, columns[0], GAP_Y)
        via2(sheet, bit_track, in_level)
        sheet.add("metal2", complement_track - 0.145, out_level - 0.10, columns[1] + 0.145,
                  out_level + 0.10)
        via2(sheet, complement_track, out_level)


def predecoder(sheet, code, line):
    """NAND2 of two address bits, true or complement by the code, and the line's driver."""
    tracks = (ADDRESS_TRACKS[0 if code & 1 else 1], ADDRESS_TRACKS[2 if code & 2 else 3])
    nand(sheet, NAND2_FIRST, ("a", "b"), PREDECODE_NAND, tracks, INVERTER_FIRST)
    nmos, pmos, length_n, length_p = LINE_DRIVER
    columns = rows.inverter(sheet, INVERTER_FIRST, 1, nmos, pmos, length_n, length_p)
    sheet.add("metal2", INVERTER_FIRST - 0.10, GAP_Y, INVERTER_FIRST + 0.10, OUTPUT_LEVEL + 0.10)
    track = LINE_TRACKS[line]
    sheet.add("metal2", columns[1] - 0.145, GAP_Y - 0.10, track + 0.145, GAP_Y + 0.10)
    via2(sheet, track, GAP_Y)


def row_gate(sheet, row):
    """WLEN next to the output, then the row's low and high lines."""
    tracks = (WLEN_TRACK, LINE_TRACKS[row % 4], LINE_TRACKS[4 + row // 4])
    nand(sheet, ROW_GATE_FIRST, ("WLEN", "LO", "HI"), ROW_GATE, tracks, WIDTH)


def draw_slot(cell, layout, slot):
    sheet = rows.Sheet(cell, layout, 0.0, slot_bottom(slot), mirrored(slot))
    rows.rails(sheet, WIDTH)
    rows.well(sheet, WIDTH)
    rows.tap(sheet, TAP_X)
    boundaries = (0.0, HEIGHT)
    for y, track in zip(boundaries, (VSS_TRACK, VDD_TRACK)):
        power_stack(sheet, track, y)
    if slot in (LOW_INVERTER_SLOT, HIGH_INVERTER_SLOT):
        address_inverters(sheet, slot)
    if slot in LOW_ROWS:
        predecoder(sheet, slot, slot)
    if slot in HIGH_ROWS:
        predecoder(sheet, slot - HIGH_ROWS[0], 4 + slot - HIGH_ROWS[0])
    if slot >= 0:
        row_gate(sheet, slot)
    return sheet


def address_span(first, last):
    return slot_bottom(first) + 0.30, slot_bottom(last) + HEIGHT - 0.05


def line_slots(line):
    """The slots that a predecoded line serves: its predecoder's and its four rows'."""
    if line < 4:
        return [line] + [row for row in range(ROWS) if row % 4 == line]
    code = line - 4
    return [HIGH_ROWS[code]] + [row for row in range(ROWS) if row // 4 == code]


def track_spans():
    """(x, bottom, top) of each Metal3 track."""
    spans = []
    for x in ADDRESS_TRACKS:
        spans += [(x, *address_span(LOW_INVERTER_SLOT, LOW_ROWS[-1])),
                  (x, *address_span(HIGH_ROWS[0], HIGH_INVERTER_SLOT))]
    # run each line only from its predecoder to its last row
    # A line that ran the slice's full height carried about 29 fF, 12 fF of it to each
    # neighbour, and a neighbour falling while it rose stalled it for 100 ps at ss.
    for line, x in enumerate(LINE_TRACKS):
        first, last = min(line_slots(line)), max(line_slots(line))
        spans.append((x, slot_bottom(first), slot_bottom(last) + HEIGHT))
    spans.append((WLEN_TRACK, slot_bottom(LOW_INVERTER_SLOT), slot_bottom(ROWS) + HEIGHT))
    ties = array_layout.tie_row_bottoms()
    for x in (VSS_TRACK, VDD_TRACK):
        spans.append((x, ties[0] + 0.30, ties[-1] + 1.22))
    return spans


def draw(layout, slice_width):
    """The decoder's slots and tracks, and the tie rows' straps carried out to slice_width, where
    the array's straps begin."""
    cell = layout.create_cell(CELL)
    for slot in range(-1, ROWS):
        draw_slot(cell, layout, slot)
    for x, bottom, top in track_spans():
        drawing.box(cell, layout, "metal3", x - 0.10, bottom, x + 0.10, top)

    # carry the tie rows' VSS and VDD straps in to the power tracks
    for y0 in array_layout.tie_row_bottoms():
        for track, low, high in ((VSS_TRACK, 0.40, 0.64), (VDD_TRACK, 0.88, 1.12)):
            drawing.box(cell, layout, "metal1", track - 0.145, y0 + low, slice_width, y0 + high)
            sheet = rows.Sheet(cell, layout)
            power_stack(sheet, track, y0 + (low + high) / 2)
    return cell


def label_ports(cell, layout):
    bottom = slot_bottom(LOW_INVERTER_SLOT) + 0.40
    high = address_span(HIGH_ROWS[0], HIGH_INVERTER_SLOT)[0] + 0.10
    pins = {"A0": (ADDRESS_TRACKS[0], bottom), "A1": (ADDRESS_TRACKS[2], bottom),
            "A2": (ADDRESS_TRACKS[0], high), "A3": (ADDRESS_TRACKS[2], high),
            "WLEN": (WLEN_TRACK, bottom)}
    for row in range(ROWS):
        sheet = rows.Sheet(cell, layout, 0.0, slot_bottom(row), mirrored(row))
        pins[f"ROW_B{row}"] = (WIDTH - 0.10, sheet.y(OUTPUT_LEVEL))
    pins["VSS"] = (VSS_TRACK, bottom)
    pins["VDD"] = (VDD_TRACK, bottom)
    for name in PORTS:
        kind = "metal2" if name.startswith("ROW_B") else "metal3"
        drawing.label(cell, layout, name, kind, *pins[name])
    return pins


SLICE_WIDTH = WIDTH + rows.WIDTH


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout, SLICE_WIDTH)
    label_ports(cell, layout)
    return layout, cell


def main(argv=None):
    return drawing.main(argv, CELL, "Draw the row decoder beside the array's rows.", DEFAULT_OUTPUT,
                        build, lambda cell: f"cell {WIDTH:.2f} um wide, slice {SLICE_WIDTH:.2f} um, "
                                            f"{len(PORTS)} ports")


if __name__ == "__main__":
    sys.exit(main())
