"""Precharge and write driver layout script tests"""

import json
import os
import subprocess
import tempfile
import unittest

import layout_scripts
from layout_scripts import layout_python, say

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "layout")
BUSES = {"precharge": "PCH_B", "write_driver": "WDE"}
METAL1, METAL2, BOUNDARY = (8, 0), (10, 0), (189, 4)
METAL3, METAL4, VIA2 = (30, 0), (50, 0), (29, 0)
TOLERANCE = 0.0005

# Read a drawn cell and its script's constants with the layout Python, and print them as JSON.
PROBE = r"""
import importlib.util
import json
import sys

import klayout.db as db

folder, name, gds = sys.argv[1:4]
sys.path.insert(0, folder)


def load(module_name):
    spec = importlib.util.spec_from_file_location(module_name, f"{folder}/{module_name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


script = load(name)
array = load("array")
layout = db.Layout()
layout.read(gds)
tops = [cell.name for cell in layout.top_cells()]
cell = layout.cell(name)
boxes, texts = {}, []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.dtext
            texts.append([text.string, info.layer, text.x, text.y])
        else:
            box = shape.dbbox()
            key = f"{info.layer}/{info.datatype}"
            boxes.setdefault(key, []).append([box.left, box.bottom, box.right, box.top])
print(json.dumps({
    "tops": tops, "boxes": boxes, "texts": texts,
    "width": script.WIDTH, "height": script.HEIGHT, "ports": list(script.PORTS),
    "pins": {port: list(place) for port, place in script.PINS.items()},
    "lines": {"VSS": script.VSS_X, "BL": script.BL_X, "BLB": script.BLB_X, "VDD": script.VDD_X},
    "array": {"width": array.WIDTH, "bl": array.NMOS_X, "blb": array.BLB_X},
}))
"""


def draw(name, output):
    return layout_scripts.draw(os.path.join(LAYOUT, f"{name}.py"), output)


def probe(name, gds):
    result = subprocess.run([layout_python(), "-c", PROBE, LAYOUT, name, gds],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"reading {gds} failed:\n{result.stderr}")
    return json.loads(result.stdout)


def port_order(name):
    with open(os.path.join(ROOT, "spice", f"{name}.sp")) as handle:
        for line in handle:
            if line.lower().startswith(f".subckt {name}"):
                return line.split()[2:]
    raise AssertionError(f"no .subckt {name} line in spice/{name}.sp")


def covered(intervals, low, high):
    """Whether the union of (start, end) intervals covers low..high."""
    reach = low
    for start, end in sorted(intervals):
        if start > reach + TOLERANCE:
            break
        reach = max(reach, end)
    return reach >= high - TOLERANCE


def boxes_at(cell, layer, x, y):
    key = f"{layer[0]}/{layer[1]}"
    return [box for box in cell["boxes"].get(key, [])
            if box[0] - TOLERANCE <= x <= box[2] + TOLERANCE
            and box[1] - TOLERANCE <= y <= box[3] + TOLERANCE]


class Cells(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.cells, cls.results = {}, {}
        for name in BUSES:
            output = os.path.join(cls.folder.name, f"{name}.gds")
            say(f"drawing {name} into a scratch folder")
            result = draw(name, output)
            if result.returncode != 0:
                raise RuntimeError(f"layout/{name}.py failed:\n{result.stderr}")
            cls.results[name] = result
            cls.cells[name] = probe(name, output)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_one_top_cell_named_as_the_subcircuit(self):
        for name, cell in self.cells.items():
            say(f"{name}: top cell")
            self.assertEqual(cell["tops"], [name])

    def test_width_is_one_column(self):
        for name, cell in self.cells.items():
            say(f"{name}: outline against the array's column pitch")
            self.assertAlmostEqual(cell["width"], 2.06)
            self.assertAlmostEqual(cell["width"], cell["array"]["width"])
            outline = cell["boxes"]["189/4"]
            self.assertEqual(len(outline), 1)
            for drawn, expected in zip(outline[0], (0.0, 0.0, cell["width"], cell["height"])):
                self.assertAlmostEqual(drawn, expected, places=3)

    def test_labels_in_port_order(self):
        for name, cell in self.cells.items():
            say(f"{name}: labels against the ports of spice/{name}.sp")
            self.assertEqual(cell["ports"], port_order(name))
            self.assertEqual([text for text, *_ in cell["texts"]], cell["ports"])

    def test_labels_sit_on_metal_at_the_pins(self):
        for name, cell in self.cells.items():
            say(f"{name}: each label at its pin constant, on drawn metal inside the cell")
            for text, layer, x, y in cell["texts"]:
                metal = METAL2 if text.startswith("BL") else METAL1
                self.assertEqual(layer, metal[0], text)
                self.assertAlmostEqual(x, cell["pins"][text][0], places=3)
                self.assertAlmostEqual(y, cell["pins"][text][1], places=3)
                self.assertTrue(0 <= x <= cell["width"] and 0 <= y <= cell["height"], text)
                self.assertTrue(boxes_at(cell, metal, x, y), text)

    def test_lines_pass_through_at_the_array_columns(self):
        for name, cell in self.cells.items():
            say(f"{name}: Metal2 lines from the lower edge to the upper one")
            lines = cell["lines"]
            self.assertAlmostEqual(lines["BL"], cell["array"]["bl"])
            self.assertAlmostEqual(lines["BLB"], cell["array"]["blb"])
            self.assertAlmostEqual(lines["VSS"], 0.0)
            self.assertAlmostEqual(lines["VDD"], cell["width"])
            for line, x in lines.items():
                spans = [(box[1], box[3]) for box in cell["boxes"]["10/0"]
                         if abs((box[0] + box[2]) / 2 - x) < TOLERANCE]
                self.assertTrue(covered(spans, 0.0, cell["height"]), line)
            self.assertAlmostEqual(cell["pins"]["BL"][0], lines["BL"])
            self.assertAlmostEqual(cell["pins"]["BLB"][0], lines["BLB"])

    def test_control_bus_reaches_both_edges(self):
        for name, bus in BUSES.items():
            cell = self.cells[name]
            say(f"{name}: {bus} on Metal1 from the left edge to the right one")
            x, y = cell["pins"][bus]
            spans = [(box[0], box[2]) for box in boxes_at(cell, METAL1, x, y)]
            self.assertTrue(spans, bus)
            at_height = [(box[0], box[2]) for box in cell["boxes"]["8/0"]
                         if box[1] - TOLERANCE <= y <= box[3] + TOLERANCE]
            self.assertTrue(covered(at_height, 0.0, cell["width"]), bus)

    def test_cells_fit_the_slice(self):
        say("adding the two heights against the slice's share beside two amplifiers")
        height = sum(cell["height"] for cell in self.cells.values())
        self.assertLess(height, 40.0 - 2 * 17.0)

    def test_balance_islands_sit_inside_the_ladder(self):
        say("checking the write driver's BLB islands: tied to BLB, clear of both edges")
        cell = self.cells["write_driver"]
        width, blb = cell["width"], cell["lines"]["BLB"]
        for layer in (METAL3, METAL4):
            islands = [box for box in cell["boxes"][f"{layer[0]}/{layer[1]}"]
                       if box[0] > 0.1 + TOLERANCE and box[2] < width - 0.1 - TOLERANCE]
            self.assertEqual(len(islands), 3, layer)
            for left, bottom, right, top in islands:
                self.assertGreaterEqual(left, 0.1 + 0.21 - TOLERANCE)
                self.assertLessEqual(right, width - 0.1 - 0.21 + TOLERANCE)
                self.assertTrue(left < blb < right)
                self.assertTrue(boxes_at(cell, VIA2, blb, (bottom + top) / 2), (bottom, top))

    def test_reports_progress(self):
        for name, result in self.results.items():
            say(f"{name}: progress lines")
            self.assertIn("2.06 x", result.stderr)
            self.assertIn("wrote", result.stderr)


class Helpers(unittest.TestCase):

    def test_covered_needs_the_whole_span(self):
        say("covering 0..2 with pieces, with and without a gap")
        self.assertTrue(covered([(1.0, 2.0), (0.0, 1.0)], 0.0, 2.0))
        self.assertFalse(covered([(0.0, 0.9), (1.0, 2.0)], 0.0, 2.0))
        self.assertFalse(covered([(0.1, 2.0)], 0.0, 2.0))
        self.assertFalse(covered([(0.0, 1.9)], 0.0, 2.0))
        self.assertFalse(covered([], 0.0, 2.0))


class OutputPath(unittest.TestCase):

    def test_refuses_other_suffix(self):
        for name in BUSES:
            say(f"{name}: asking for a .txt output")
            with tempfile.TemporaryDirectory() as folder:
                output = os.path.join(folder, f"{name}.txt")
                result = draw(name, output)
                self.assertEqual(result.returncode, 2)
                self.assertFalse(os.path.exists(output))
                self.assertIn("must be a .gds file", result.stderr)

    def test_refuses_folder(self):
        for name in BUSES:
            say(f"{name}: asking for a folder named like a GDS file")
            with tempfile.TemporaryDirectory() as folder:
                output = os.path.join(folder, "taken.gds")
                os.mkdir(output)
                result = draw(name, output)
                self.assertEqual(result.returncode, 2)
                self.assertEqual(os.listdir(output), [])


if __name__ == "__main__":
    unittest.main()
