#!/usr/bin/env python3
# Badlane core: the array and its 16 column slices

import importlib.util
import os
import sys

import klayout.db as db

import drawing
from drawing import box, layer

HERE = os.path.dirname(os.path.abspath(__file__))


def block_script(name):
    """A block's layout script as a module; the array's would clash with the standard array."""
    spec = importlib.util.spec_from_file_location(f"{name}_layout", os.path.join(HERE, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


array_layout = block_script("array")
precharge = block_script("precharge")
write_driver = block_script("write_driver")
sense_amp = block_script("sense_amp")
wordline_driver = block_script("wordline_driver")
row_decoder = block_script("row_decoder")
ROW_BLOCKS = ("row_decoder", "wordline_driver")

GDS = os.path.join(os.path.dirname(HERE), "build", "gds")
DEFAULT_OUTPUT = os.path.join(GDS, "core.gds")
BLOCKS = ("array", "precharge", "write_driver", "sense_amp")
COLUMNS = array_layout.COLUMNS
PAIR = 2 * array_layout.WIDTH

TEXT_DATATYPE = 25
PIN_DATATYPE = 2

# Slice rows, top down from the array's lower edge (um)
ARRAY_BOTTOM = -array_layout.TIE_ROW
PRECHARGE_BOTTOM = ARRAY_BOTTOM - precharge.HEIGHT
WRITE_BOTTOM = PRECHARGE_BOTTOM - write_driver.HEIGHT
EVEN_AMP_BOTTOM = WRITE_BOTTOM - sense_amp.HEIGHT
ODD_AMP_BOTTOM = EVEN_AMP_BOTTOM - sense_amp.HEIGHT

# The odd column's lines step from Metal2 to Metal4 over the even column's amplifier
DROP = 0.35
LINE_WIDTH = 0.20
VIA = 0.19
ENDCAP = 0.05

# A step with no offset still spans this much Metal3, for its minimum area
STEP_LENGTH = 0.50
UPPER_LAYERS = dict(drawing.LAYERS, via3=(49, 0), metal4=(50, 0), via4=(66, 0), metal5=(67, 0))

# Straps beside column 0 that join the two rows of amplifiers (x in um)
STRAP_X = {"VSS": 0.45, "VDD": 1.00, "SAE": 1.55}
STRAP = 0.24
PAD = 0.29




def pair_left(pair):
    """Left edge of a pair of columns, on the array's VSS line left of its even column."""
    return (2 * pair + 1) * array_layout.WIDTH


def read_blocks(layout, names=BLOCKS):
    """Each named block's top cell, read from its GDS into one layout."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    cells = {}
    for name in names:
        path = os.path.join(GDS, f"{name}.gds")
        if not os.path.exists(path):
            raise FileNotFoundError(f"there is no {path}; draw the block first")
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path, options)
        new = [cell for cell in layout.each_cell() if cell.cell_index() not in before]
        tops = [cell for cell in new if cell.is_top()]
        if len(tops) != 1 or tops[0].name != name:
            raise ValueError(f"{path} must hold one top cell named {name}")
        cells[name] = tops[0]
    return cells


def labels(layout, cell):
    """Each labelled port of a block: its text's layer number and position."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_DATATYPE:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.text_dpos
                found[shape.text_string] = (info.layer, db.DPoint(position.x, position.y))
    return found


def place(top, cell, width, x, y, mirrored=False):
    """An instance at (x, y); a mirrored one is flipped about its vertical centre line."""
    if mirrored:
        transform = db.DTrans(db.DTrans.M90, db.DVector(x + width, y))
    else:
        transform = db.DTrans(db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))
    return transform


def pass_over(top, layout, entry, crossing, upper, lower):
    """One of the odd column's lines over the even column's amplifier: Metal2 down into the
    amplifier's free band at x = entry, a Metal3 step to x = crossing, Metal4 over the
    amplifier's shield, and the same steps back into the lower amplifier."""
    def draw(name, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        top.shapes(layer(layout, name, UPPER_LAYERS)).insert(shape)

    half = LINE_WIDTH / 2
    cap = VIA / 2 + ENDCAP
    step_left = min(entry, crossing) - cap
    step_right = max(max(entry, crossing) + cap, step_left + STEP_LENGTH)
    for edge, sign in ((upper, -1), (lower, 1)):
        via_y = edge + sign * DROP
        draw("metal2", entry - half, edge, entry + half, via_y + sign * cap)
        draw("via2", entry - VIA / 2, via_y - VIA / 2, entry + VIA / 2, via_y + VIA / 2)
        draw("metal3", step_left, via_y - cap, step_right, via_y + cap)
        draw("via3", crossing - VIA / 2, via_y - VIA / 2, crossing + VIA / 2, via_y + VIA / 2)
    draw("metal4", crossing - half, upper - DROP + cap, crossing + half, lower + DROP - cap)


def end_neighbour(top, layout, x):
    """VSS in the place of a next pair's shield, sheet and plate right of the last pair, so that
    the last odd column's BL sees the same neighbours over the even amplifier as every other."""
    def draw(name, x1, y1, x2, y2):
        top.shapes(layer(layout, name, UPPER_LAYERS)).insert(db.DBox(x1, y1, x2, y2))

    # stand in for the shield, the sheet and the plate's edge
    upper = WRITE_BOTTOM
    left, right = x + sense_amp.SHIELD_X[0], x + sense_amp.SHIELD_X[1]
    draw("metal3", left, upper - sense_amp.SHIELD_DEPTH[1], right, upper - sense_amp.SHIELD_DEPTH[0])
    for name in ("metal4", "metal5"):
        draw(name, left, EVEN_AMP_BOTTOM + sense_amp.PLATE_TOP, right, upper - sense_amp.PLATE_TOP)

    # tie them to the amplifier's Metal2 shield line at its edge
    depth = sense_amp.SHIELDS[0]
    middle = (left + right) / 2
    draw("metal2", x - 0.10, upper - depth - 0.10, middle + 0.15, upper - depth + 0.10)
    for name in ("via2", "via3", "via4"):
        draw(name, middle - VIA / 2, upper - depth - VIA / 2, middle + VIA / 2, upper - depth + VIA / 2)


def label(top, layout, name, number, position):
    metal = {8: "metal1", 10: "metal2", 30: "metal3"}[number]
    x, y = position.x, position.y
    box(top, layout, f"{metal}_pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(layer(layout, f"{metal}_text")).insert(db.DText(name, db.DTrans(x, y)))


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cells = read_blocks(layout)
    top = layout.create_cell("core")
    ports = {name: labels(layout, cells[name]) for name in BLOCKS}

    # place the array with its own origin
    place(top, cells["array"], 0.0, 0.0, 0.0)
    for row in range(array_layout.ROWS):
        label(top, layout, f"WL{row}", *ports["array"][f"WL{row}"])
    for column in range(COLUMNS):
        for name in (f"BL{column}", f"BLB{column}"):
            label(top, layout, name, *ports["array"][name])
    for name in ("VDD", "VSS"):
        label(top, layout, name, *ports["array"][name])

    # place one slice a pair of columns, the odd column's blocks mirrored
    for pair in range(COLUMNS // 2):
        left = pair_left(pair)
        for column, mirrored in ((2 * pair, False), (2 * pair + 1, True)):
            x = left + (array_layout.WIDTH if mirrored else 0.0)
            place(top, cells["precharge"], precharge.WIDTH, x, PRECHARGE_BOTTOM, mirrored)
            driver = place(top, cells["write_driver"], write_driver.WIDTH, x, WRITE_BOTTOM, mirrored)
            amp_bottom = ODD_AMP_BOTTOM if mirrored else EVEN_AMP_BOTTOM
            amp = place(top, cells["sense_amp"], sense_amp.WIDTH, left, amp_bottom, mirrored)
            for name in ("D", "DB"):
                number, position = ports["write_driver"][name]
                label(top, layout, f"{name}{column}", number, driver * position)
            number, position = ports["sense_amp"]["Q"]
            label(top, layout, f"Q{column}", number, amp * position)

        # carry the odd column's lines over the even column's amplifier
        for entry, crossing in zip(sense_amp.FREE_TRACKS, sense_amp.CROSSING_TRACKS):
            pass_over(top, layout, left + entry, left + crossing, WRITE_BOTTOM, EVEN_AMP_BOTTOM)
    end_neighbour(top, layout, pair_left(COLUMNS // 2))

    # label the buses at the first column
    first = pair_left(0)
    for name, block, bottom in (("PCH_B", "precharge", PRECHARGE_BOTTOM),
                                ("WDE", "write_driver", WRITE_BOTTOM),
                                ("SAE", "sense_amp", EVEN_AMP_BOTTOM)):
        number, position = ports[block][name]
        label(top, layout, name, number, position + db.DVector(first, bottom))
    join_rows(top, layout, cells["sense_amp"])
    place_row_slice(top, layout)
    return layout, top


def edge_rails(layout, cell, layer_number):
    """(bottom, top) of each shape of a layer that reaches a block's left edge."""
    strip = db.Region(db.Box(0, 0, int(0.05 / layout.dbu), int(100.0 / layout.dbu)))
    index = layout.find_layer(layer_number, 0)
    shapes = (db.Region(cell.begin_shapes_rec(index)) & strip).merged()
    return [(box.bottom * layout.dbu, box.top * layout.dbu) for box in (p.bbox() for p in shapes.each())]


def rail_of(rails, y):
    for bottom, top_ in rails:
        if bottom <= y <= top_:
            return bottom, top_
    raise ValueError(f"no rail reaches the block's edge at y = {y:.2f} um")


def join_rows(top, layout, amp):
    """Tie the two rows of amplifiers to SAE and the supplies on Metal2 straps beside column 0.
    The supplies of the precharge and write driver reach the array's lines through their own
    Metal2, but the amplifiers' rails end at the slice's edge."""
    left = pair_left(0)
    rails = edge_rails(layout, amp, 8)
    nets = {name: (STRAP_X[name], sense_amp.RAILS[name]) for name in ("VSS", "VDD", "SAE")}
    ends = {"VSS": WRITE_BOTTOM + sum(write_driver.VSS_RAIL) / 2,
            "VDD": PRECHARGE_BOTTOM + sum(precharge.VDD_RAIL) / 2}

    # tie each rail of both rows to its strap
    for name, (x, heights) in nets.items():
        levels = []
        for bottom in (EVEN_AMP_BOTTOM, ODD_AMP_BOTTOM):
            for y in heights:
                low, high = rail_of(rails, y)
                levels.append(bottom + (low + high) / 2)
                box(top, layout, "metal1", x - PAD / 2, bottom + low, left, bottom + high)
        if name in ends:
            levels.append(ends[name])
            rail = write_driver.VSS_RAIL if name == "VSS" else precharge.VDD_RAIL
            base = WRITE_BOTTOM if name == "VSS" else PRECHARGE_BOTTOM
            box(top, layout, "metal1", x - PAD / 2, base + rail[0], left, base + rail[1])
        for y in levels:
            box(top, layout, "metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
            box(top, layout, "via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        box(top, layout, "metal2", x - STRAP / 2, min(levels) - PAD / 2, x + STRAP / 2,
            max(levels) + PAD / 2)


def place_row_slice(top, layout):
    """Place the decoder and one driver a row left of the array, each driver at its own row's
    position, so that its output meets that row's joined wordline bands at the array's edge and
    the tie row between rows 7 and 8 stays clear."""
    cells = read_blocks(layout, ROW_BLOCKS)
    edge = -array_layout.WELL_OVERHANG
    decoder = place(top, cells["row_decoder"], 0.0, edge - row_decoder.SLICE_WIDTH, 0.0)
    driver_x = edge - wordline_driver.WIDTH

    # mirror every other row, so that neighbours share a rail
    for row in range(array_layout.ROWS):
        bottom = array_layout.row_bottom(row + 1)
        if row % 2:
            transform = db.DTrans(db.DTrans.M0, db.DVector(driver_x, bottom + wordline_driver.HEIGHT))
        else:
            transform = db.DTrans(db.DVector(driver_x, bottom))
        top.insert(db.DCellInstArray(cells["wordline_driver"].cell_index(), transform))

    # label the address and WLEN
    ports = labels(layout, cells["row_decoder"])
    for name in ("A0", "A1", "A2", "A3", "WLEN"):
        number, position = ports[name]
        label(top, layout, name, number, decoder * position)


def main(argv=None):
    def summary(top):
        outline = top.dbbox()
        return (f"{outline.width():.2f} x {outline.height():.2f} um, slice "
                f"{ARRAY_BOTTOM - ODD_AMP_BOTTOM:.2f} um high")

    return drawing.main(argv, "core", "Place the array and its 16 column slices.", DEFAULT_OUTPUT,
                        build, summary, errors=(FileNotFoundError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
