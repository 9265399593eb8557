"""Sense amplifier layout script tests"""

import json
import os
import subprocess
import tempfile
import unittest

import gds_records
import layout_scripts
from layout_scripts import layout_python, say

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "sense_amp.py")
NETLIST = os.path.join(ROOT, "spice", "sense_amp.sp")

METAL1, METAL2, VIA2, METAL3, VIA3, METAL4 = 8, 10, 29, 30, 49, 50
METAL_SPACE = 0.21
EPSILON = 1e-6


def draw(output):
    return layout_scripts.draw(SCRIPT, output)


def constants():
    code = ("import json, sys; sys.path.insert(0, sys.argv[1]); import sense_amp as s; "
            "print(json.dumps({k: getattr(s, k) for k in dir(s) if k.isupper()}))")
    result = subprocess.run([layout_python(), "-c", code, os.path.join(ROOT, "layout")],
                            capture_output=True, text=True, timeout=60, check=True)
    return json.loads(result.stdout)


def port_order():
    with open(NETLIST) as handle:
        for line in handle:
            if line.lower().startswith(".subckt sense_amp"):
                return line.split()[2:]
    raise AssertionError("no .subckt sense_amp line in spice/sense_amp.sp")


def read_top(path, top="sense_amp"):
    """Texts (name, layer, x, y) and boxes (layer, x1, y1, x2, y2) of one structure, in um."""
    texts, boxes, _ = gds_records.read_structure(path, top)
    return texts, boxes


def intruders(boxes, layers, x1, y1, x2, y2):
    """Boxes on the given layers that reach into the window."""
    return [box for box in boxes if box[0] in layers
            and box[1] < x2 - EPSILON and box[3] > x1 + EPSILON
            and box[2] < y2 - EPSILON and box[4] > y1 + EPSILON]


def track_window(x, width, height, depth=None):
    """A free track widened by the metal spacing, over the whole height or one band at each edge."""
    half = width / 2 + METAL_SPACE
    if depth is None:
        return [(x - half, 0.0, x + half, height)]
    band = depth + METAL_SPACE
    return [(x - half, 0.0, x + half, band), (x - half, height - band, x + half, height)]


class Drawing(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.output = os.path.join(cls.folder.name, "sense_amp.gds")
        say("drawing the sense amplifier into a scratch folder")
        cls.result = draw(cls.output)
        if cls.result.returncode != 0:
            raise RuntimeError(f"layout/sense_amp.py failed:\n{cls.result.stderr}")
        cls.texts, cls.boxes = read_top(cls.output)
        cls.values = constants()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_outline(self):
        say("checking the outline against WIDTH and HEIGHT")
        xs = [box[1] for box in self.boxes] + [box[3] for box in self.boxes]
        ys = [box[2] for box in self.boxes] + [box[4] for box in self.boxes]
        self.assertAlmostEqual(min(xs), 0.0, places=3)
        self.assertAlmostEqual(max(xs), 4.12, places=3)
        self.assertAlmostEqual(self.values["WIDTH"], 4.12, places=3)
        self.assertAlmostEqual(min(ys), 0.0, places=3)
        self.assertAlmostEqual(max(ys), self.values["HEIGHT"], places=3)
        self.assertLessEqual(self.values["HEIGHT"], 17.10 + EPSILON)

    def test_labels_in_port_order(self):
        say("comparing the top cell's labels with the ports of spice/sense_amp.sp")
        self.assertEqual([name for name, *_ in self.texts], port_order())

    def test_pins_at_constants(self):
        say("checking each label against the script's pin constants")
        where = {name: (layer, x, y) for name, layer, x, y in self.texts}
        expected = {"BL": (METAL2, "BL_X", "BL_Y"), "BLB": (METAL2, "BLB_X", "BLB_Y"),
                    "SAE": (METAL1, "SAE_X", "SAE_Y"), "Q": (METAL1, "Q_X", "Q_Y"),
                    "VDD": (METAL1, "VDD_X", "VDD_Y"), "VSS": (METAL1, "VSS_X", "VSS_Y")}
        for name, (layer, x, y) in expected.items():
            self.assertEqual(where[name][0], layer, name)
            self.assertAlmostEqual(where[name][1], self.values[x], places=3, msg=name)
            self.assertAlmostEqual(where[name][2], self.values[y], places=3, msg=name)

    def test_inputs_leave_top_edge(self):
        say("checking that BL and BLB meet the top edge on Metal2 at the slice's x")
        height = self.values["HEIGHT"]
        for x in (0.48, 1.27):
            found = [box for box in self.boxes if box[0] == METAL2
                     and abs(box[1] - (x - 0.10)) < EPSILON and abs(box[3] - (x + 0.10)) < EPSILON
                     and abs(box[4] - height) < EPSILON]
            self.assertTrue(found, f"no Metal2 line at x = {x} on the top edge")

    def test_rails_edge_to_edge(self):
        say("checking that SAE, VDD and VSS run edge to edge on Metal1")
        width = self.values["WIDTH"]
        for name in ("SAE", "VDD", "VSS"):
            _, x, y = next((layer, x, y) for text, layer, x, y in self.texts if text == name)
            rails = [box for box in self.boxes if box[0] == METAL1 and box[1] < EPSILON
                     and box[3] > width - EPSILON and box[2] <= y <= box[4]]
            self.assertTrue(rails, name)

    def test_rails_match_constant(self):
        say("comparing the full-width Metal1 rails with RAILS, which the core reads")
        width = self.values["WIDTH"]
        drawn = sorted(round((box[2] + box[4]) / 2, 3) for box in self.boxes if box[0] == METAL1
                       and box[1] < EPSILON and box[3] > width - EPSILON)
        listed = sorted(round(y, 3) for heights in self.values["RAILS"].values() for y in heights)
        self.assertEqual(drawn, listed)

    def test_metal4_tracks_free(self):
        say("looking for Metal4 on the odd column's crossing tracks")
        for x in self.values["CROSSING_TRACKS"]:
            for window in track_window(x, self.values["FREE_TRACK_WIDTH"], self.values["HEIGHT"]):
                self.assertEqual(intruders(self.boxes, {METAL4}, *window), [], x)

    def test_metal3_steps_free(self):
        say("looking for Metal3 and Via3 where the odd column's lines step to Metal4")
        for entry, crossing in zip(self.values["FREE_TRACKS"], self.values["CROSSING_TRACKS"]):
            for x in (entry, crossing):
                for window in track_window(x, self.values["FREE_TRACK_WIDTH"], self.values["HEIGHT"],
                                           self.values["STEP_BAND"]):
                    self.assertEqual(intruders(self.boxes, {METAL3, VIA3}, *window), [], x)

    def test_shield_under_tracks(self):
        say("checking that a Metal3 shield lies under each crossing track, mirrored on the other half")
        width = self.values["WIDTH"]
        wide = [box for box in self.boxes if box[0] == METAL3 and box[3] - box[1] > 1.0]
        for x in self.values["CROSSING_TRACKS"]:
            under = [box for box in wide if box[1] < x - 0.10 and box[3] > x + 0.10]
            self.assertEqual(len(under), 1, x)
            left, bottom, right, top = under[0][1:]
            mirrored = [box for box in wide if abs(box[1] - (width - right)) < EPSILON
                        and abs(box[3] - (width - left)) < EPSILON
                        and abs(box[2] - bottom) < EPSILON and abs(box[4] - top) < EPSILON]
            self.assertEqual(len(mirrored), 1, x)

    def test_metal2_bands_free(self):
        say("looking for Metal2 and Via2 near the edges on the odd column's tracks")
        for x in self.values["FREE_TRACKS"]:
            for window in track_window(x, self.values["FREE_TRACK_WIDTH"], self.values["HEIGHT"],
                                       self.values["FREE_BAND"]):
                self.assertEqual(intruders(self.boxes, {METAL2, VIA2}, *window), [], x)

    def test_reports_progress(self):
        say("checking the script's progress lines")
        self.assertIn("4.12 x 17.10 um", self.result.stderr)
        self.assertIn("wrote", self.result.stderr)


class Windows(unittest.TestCase):

    def test_track_in_the_way_is_found(self):
        say("placing Metal3 across a free track and beside it")
        boxes = [(METAL3, 2.60, 5.0, 2.70, 6.0), (METAL3, 1.0, 5.0, 2.54, 6.0)]
        window = track_window(2.85, 0.20, 17.10)[0]
        self.assertEqual(intruders(boxes, {METAL3}, *window), [boxes[0]])

    def test_band_covers_both_edges(self):
        say("placing Metal2 on a track near the bottom and in the middle")
        boxes = [(METAL2, 3.60, 0.5, 3.70, 0.7), (METAL2, 3.60, 8.0, 3.70, 9.0)]
        found = [box for window in track_window(3.64, 0.20, 17.10, 0.60)
                 for box in intruders(boxes, {METAL2}, *window)]
        self.assertEqual(found, [boxes[0]])


if __name__ == "__main__":
    unittest.main()
