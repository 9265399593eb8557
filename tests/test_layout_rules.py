"""Latch-up and wide-metal rule tests."""

import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))

try:
    import klayout.db as db
except ImportError:
    db = None

import rules  # noqa: E402

TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.2, -0.2, 1.2, 1.2)), ("Cont", (0.42, 0.42, 0.58, 0.58))]


def write_gds(path, shapes, top="TOP", extra_tops=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name in extra_tops:
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    for layer, box in shapes:
        number, datatype = rules.LAYERS[layer] if isinstance(layer, str) else layer
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    layout.write(path)
    return path


def wide_line_with_neighbour(layer, width, space, run=5.0, length=5.0, neighbour_width=0.2):
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 0, width + space + neighbour_width, run))]


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="layout_rules_")

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def measure(self, name, shapes, **options):
        path = write_gds(os.path.join(self.folder, f"{name}.gds"), shapes, **options)
        print(f"\n  {name}:", flush=True)
        return {(result.rule, result.layer): result for result in rules.check(path)}


class TieDistance(Folder):

    def tied(self, name, *areas):
        return self.measure(name, TIE + [("Activ", area) for area in areas])[("LU.b", "Activ")]

    def test_19_and_21_um(self):
        near = self.tied("tie_19", (19, 0, 20, 1))
        self.assertTrue(near.passed)
        self.assertAlmostEqual(near.figure, 19.0, delta=0.005)
        far = self.tied("tie_21", (21, 0, 22, 1))
        self.assertFalse(far.passed)
        self.assertAlmostEqual(far.figure, 21.0, delta=0.005)

    def test_10_and_40_um(self):
        self.assertAlmostEqual(self.tied("tie_10", (10, 0, 11, 1)).figure, 10.0, delta=0.005)
        far = self.tied("tie_40", (0, 40, 1, 41))
        self.assertAlmostEqual(far.figure, 40.0, delta=0.005)
        self.assertAlmostEqual(far.place[1], 41.0, delta=0.01)

    def test_far_end_of_a_long_area(self):
        # The strip starts 1 um from the tie, so only its far end shows the distance.
        result = self.tied("tie_strip", (2, 0, 26, 1))
        self.assertAlmostEqual(result.figure, 25.0, delta=0.005)
        self.assertAlmostEqual(result.place[0], 26.0, delta=0.01)
        self.assertFalse(result.passed)

    def test_diagonal_distance_is_euclidean(self):
        result = self.tied("tie_diagonal", (15, 15, 16, 16))
        self.assertAlmostEqual(result.figure, 15 * 2 ** 0.5, delta=0.005)
        self.assertFalse(result.passed)

    def test_worst_in_either_order(self):
        first = self.tied("tie_order_a", (0, 12, 1, 13), (17, 0, 19, 1))
        second = self.tied("tie_order_b", (17, 0, 19, 1), (0, 12, 1, 13))
        self.assertAlmostEqual(first.figure, 18.0, delta=0.005)
        self.assertEqual((first.figure, first.place), (second.figure, second.place))

    def test_nwell_part_needs_no_tie(self):
        shapes = TIE + [("Activ", (2, 0, 30, 1)), ("NWell", (15, -5, 40, 5))]
        result = self.measure("tie_partly_in_nwell", shapes)[("LU.b", "Activ")]
        self.assertAlmostEqual(result.figure, 14.0, delta=0.005)
        self.assertTrue(result.passed)

    def test_nplus_inside_nwell_alone_passes(self):
        shapes = [("Activ", (0, 0, 2, 1)), ("NWell", (-1, -1, 3, 2))]
        result = self.measure("tie_nwell_only", shapes)[("LU.b", "Activ")]
        self.assertTrue(result.passed)
        self.assertIn("nothing measured", result.text)

    def test_no_tie_fails(self):
        result = self.measure("tie_missing", [("Activ", (0, 0, 2, 1))])[("LU.b", "Activ")]
        self.assertFalse(result.passed)
        self.assertIn("no substrate tie", result.text)

    def test_pplus_in_nwell_is_no_tie(self):
        shapes = [("Activ", (0, 0, 2, 1)), ("Activ", (5, 0, 6, 1)), ("pSD", (4.8, -0.2, 6.2, 1.2)),
                  ("NWell", (4, -1, 7, 2))]
        result = self.measure("tie_in_nwell", shapes)[("LU.b", "Activ")]
        self.assertFalse(result.passed)


    def test_areas_placed_in_subcells(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("TOP")
        device = layout.create_cell("device")
        device.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
        for name, box in TIE:
            top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(5, 0)), db.DVector(8, 0),
                                      db.DVector(0, 1), 3, 1))
        path = os.path.join(self.folder, "tie_subcells.gds")
        layout.write(path)
        print("\n  tie_subcells:", flush=True)
        result = rules.check(path)[0]
        self.assertAlmostEqual(result.figure, 21.0, delta=0.005)
        self.assertFalse(result.passed)


class WideSpacing(Folder):

    def spacing(self, name, shapes, rule, layer):
        return self.measure(name, shapes)[(rule, layer)]

    def test_metal1_at_021_and_023(self):
        close = self.spacing("m1_021", wide_line_with_neighbour("Metal1", 0.5, 0.21), "M1.e", "Metal1")
        self.assertFalse(close.passed)
        self.assertAlmostEqual(close.figure, 0.21, delta=0.0005)
        clear = self.spacing("m1_023", wide_line_with_neighbour("Metal1", 0.5, 0.23), "M1.e", "Metal1")
        self.assertTrue(clear.passed)
        self.assertAlmostEqual(clear.figure, 0.23, delta=0.0005)

    def test_metal1_width_threshold(self):
        narrow = self.spacing("m1_narrow", wide_line_with_neighbour("Metal1", 0.3, 0.21), "M1.e", "Metal1")
        self.assertTrue(narrow.passed)
        self.assertIsNone(narrow.figure)
        wider = self.spacing("m1_031", wide_line_with_neighbour("Metal1", 0.31, 0.21), "M1.e", "Metal1")
        self.assertFalse(wider.passed)

    def test_metal1_run_09_and_11(self):
        short = self.spacing("m1_run_09", wide_line_with_neighbour("Metal1", 0.5, 0.21, run=0.9),
                             "M1.e", "Metal1")
        self.assertTrue(short.passed)
        long = self.spacing("m1_run_11", wide_line_with_neighbour("Metal1", 0.5, 0.21, run=1.1),
                            "M1.e", "Metal1")
        self.assertFalse(long.passed)
        self.assertAlmostEqual(long.figure, 0.21, delta=0.0005)

    def test_upper_metals_at_023_and_025(self):
        for number in range(2, 6):
            layer = f"Metal{number}"
            close = self.spacing(f"m{number}_023", wide_line_with_neighbour(layer, 0.5, 0.23), "Mn.e", layer)
            self.assertFalse(close.passed, layer)
            self.assertAlmostEqual(close.figure, 0.23, delta=0.0005)
            clear = self.spacing(f"m{number}_025", wide_line_with_neighbour(layer, 0.5, 0.25), "Mn.e", layer)
            self.assertTrue(clear.passed, layer)
            self.assertAlmostEqual(clear.figure, 0.25, delta=0.0005)

    def test_metal2_width_threshold(self):
        # A Metal2 line of 0.35 um is wide by the Metal1 figure but not by the Metal2 one.
        result = self.spacing("m2_035", wide_line_with_neighbour("Metal2", 0.35, 0.23), "Mn.e", "Metal2")
        self.assertTrue(result.passed)

    def test_ten_um_rule_at_055_and_065(self):
        for layer, rule in (("Metal1", "M1.f"), ("Metal4", "Mn.f")):
            close = self.spacing(f"{layer}_f_055", wide_line_with_neighbour(layer, 12, 0.55, 20, 20, 0.5),
                                 rule, layer)
            self.assertFalse(close.passed, layer)
            self.assertAlmostEqual(close.figure, 0.55, delta=0.0005)
            clear = self.spacing(f"{layer}_f_065", wide_line_with_neighbour(layer, 12, 0.65, 20, 20, 0.5),
                                 rule, layer)
            self.assertTrue(clear.passed, layer)
            self.assertAlmostEqual(clear.figure, 0.65, delta=0.0005)

    def test_ten_um_rule_run_9_and_11(self):
        short = self.spacing("m1_f_run_9", wide_line_with_neighbour("Metal1", 12, 0.55, 9, 20, 0.5),
                             "M1.f", "Metal1")
        self.assertTrue(short.passed)
        long = self.spacing("m1_f_run_11", wide_line_with_neighbour("Metal1", 12, 0.55, 11, 20, 0.5),
                            "M1.f", "Metal1")
        self.assertFalse(long.passed)

    def test_topmetal2_at_49_and_51(self):
        close = self.spacing("tm2_49", wide_line_with_neighbour("TopMetal2", 6, 4.9, 60, 60, 2),
                             "TM2.bR", "TopMetal2")
        self.assertFalse(close.passed)
        self.assertAlmostEqual(close.figure, 4.9, delta=0.0005)
        clear = self.spacing("tm2_51", wide_line_with_neighbour("TopMetal2", 6, 5.1, 60, 60, 2),
                             "TM2.bR", "TopMetal2")
        self.assertTrue(clear.passed)
        self.assertAlmostEqual(clear.figure, 5.1, delta=0.0005)

    def test_topmetal2_run_and_inductor(self):
        short = self.spacing("tm2_run_49", wide_line_with_neighbour("TopMetal2", 6, 4.9, 49, 60, 2),
                             "TM2.bR", "TopMetal2")
        self.assertTrue(short.passed)
        shapes = wide_line_with_neighbour("TopMetal2", 6, 4.9, 60, 60, 2) + [("IND", (-5, -5, 20, 65))]
        self.assertTrue(self.spacing("tm2_ind", shapes, "TM2.bR", "TopMetal2").passed)

    def test_least_in_either_order(self):
        left = ("Metal1", (-0.415, 0, -0.215, 5))
        right = ("Metal1", (0.71, 0, 0.91, 5))
        line = ("Metal1", (0, 0, 0.5, 5))
        first = self.spacing("m1_order_a", [line, left, right], "M1.e", "Metal1")
        second = self.spacing("m1_order_b", [right, left, line], "M1.e", "Metal1")
        self.assertAlmostEqual(first.figure, 0.21, delta=0.0005)
        self.assertEqual(first.violations, 2)
        self.assertEqual((first.figure, first.place), (second.figure, second.place))
        self.assertAlmostEqual(first.place[0], 0.605, delta=0.001)

    def test_notch_of_one_line(self):
        shapes = [("Metal1", (0, 0, 0.5, 3)), ("Metal1", (0.71, 0, 1.21, 3)), ("Metal1", (0, -0.5, 1.21, 0))]
        self.assertFalse(self.spacing("m1_notch", shapes, "M1.e", "Metal1").passed)

    def test_only_the_wide_part_counts(self):
        # The left side is straight, but the line is wide along it for 0.8 um and then 1.5 um.
        for wide_length, expected in ((0.8, True), (1.5, False)):
            shapes = [("Metal1", (0, 0, 0.5, wide_length)), ("Metal1", (0, 0, 0.2, 5)),
                      ("Metal1", (-0.41, 0, -0.21, 5))]
            result = self.spacing(f"m1_step_{wide_length}", shapes, "M1.e", "Metal1")
            self.assertEqual(result.passed, expected, wide_length)

    def test_shielded_neighbour(self):
        # A far line behind a short inner line is seen only where the inner line leaves a gap over 10 um.
        for gap, expected in (((9.5, 10.0), True), ((4.0, 15.0), False)):
            shapes = [("Metal1", (0, 0, 12, 20)), ("Metal1", (12.18, 0, 12.34, gap[0])),
                      ("Metal1", (12.18, gap[1], 12.34, 20)), ("Metal1", (12.52, 0, 12.72, 20))]
            result = self.spacing(f"m1_shield_{gap[1] - gap[0]:g}", shapes, "M1.f", "Metal1")
            self.assertEqual(result.passed, expected, gap)
            if not expected:
                self.assertAlmostEqual(result.figure, 0.52, delta=0.0005)

    def test_no_metal_is_nothing_measured(self):
        results = self.measure("no_metal", TIE + [("Activ", (5, 0, 6, 1))])
        for rule in rules.WIDE_RULES:
            result = results[(rule.name, rule.layer)]
            self.assertTrue(result.passed)
            self.assertIn("nothing measured", result.text)


class CommandLine(Folder):

    def run_script(self, path, *options):
        result = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True)
        print(f"\n  {os.path.basename(path)} {' '.join(options)}: exit {result.returncode}, "
              f"{result.stdout.strip().splitlines()[-1] if result.stdout.strip() else result.stderr[-200:]}",
              flush=True)
        return result

    def test_clean_layout_passes(self):
        path = write_gds(os.path.join(self.folder, "clean.gds"),
                         TIE + [("Activ", (5, 0, 6, 1))] + wide_line_with_neighbour("Metal1", 0.5, 0.25))
        result = self.run_script(path)
        self.assertEqual(result.returncode, 0)
        verdicts = [match.group(1) for match in re.finditer(r"^\S+ +\S+ +(PASS|FAIL) ", result.stdout, re.M)]
        self.assertEqual(verdicts, ["PASS"] * (len(rules.WIDE_RULES) + 1))

    def test_violation_exits_one(self):
        shapes = wide_line_with_neighbour("Metal3", 0.5, 0.2)
        path = write_gds(os.path.join(self.folder, "violation.gds"), shapes)
        result = self.run_script(path)
        self.assertEqual(result.returncode, 1)
        self.assertIn("FAIL", result.stdout)

    def test_missing_file(self):
        result = self.run_script(os.path.join(self.folder, "missing.gds"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stdout)

    def test_garbled_file(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(bytes(random.Random(7).getrandbits(8) for _ in range(4096)))
        self.assertNotEqual(self.run_script(path).returncode, 0)

    def test_empty_file(self):
        path = os.path.join(self.folder, "empty.gds")
        open(path, "wb").close()
        self.assertNotEqual(self.run_script(path).returncode, 0)

    def test_top_cell(self):
        path = write_gds(os.path.join(self.folder, "named.gds"), TIE, top="array")
        self.assertNotEqual(self.run_script(path, "--top", "nokit_array").returncode, 0)
        self.assertEqual(self.run_script(path, "--top", "array").returncode, 0)

    def test_several_top_cells(self):
        path = write_gds(os.path.join(self.folder, "several.gds"), TIE, extra_tops=("spare",))
        self.assertNotEqual(self.run_script(path).returncode, 0)
        self.assertEqual(self.run_script(path, "--top", "TOP").returncode, 0)

    def test_cell_without_shapes(self):
        path = write_gds(os.path.join(self.folder, "blank.gds"), [])
        self.assertNotEqual(self.run_script(path).returncode, 0)

    def test_no_rule_layer(self):
        path = write_gds(os.path.join(self.folder, "other_layer.gds"), [((235, 4), (0, 0, 5, 5))])
        self.assertNotEqual(self.run_script(path).returncode, 0)


class KlayoutElsewhere(unittest.TestCase):

    def test_through_python_exe(self):
        interpreter = os.environ.get("PYTHON_EXE", "")
        if not interpreter or os.environ.get("LAYOUT_RULES_RERUN"):
            self.fail(f"klayout.db cannot be imported by {sys.executable}, "
                      "and PYTHON_EXE names no Python that has it")
        print(f"\n  klayout.db is missing here, running the tests with {interpreter}", flush=True)
        result = subprocess.run([interpreter, "-m", "unittest", "-v", "test_layout_rules"],
                                cwd=os.path.dirname(os.path.abspath(__file__)), capture_output=True,
                                text=True, env=dict(os.environ, LAYOUT_RULES_RERUN="1"))
        print(result.stderr[-3000:], flush=True)
        self.assertEqual(result.returncode, 0, f"the layout rule tests failed under {interpreter}")


def load_tests(loader, tests, pattern):
    # Run the whole file under PYTHON_EXE when this Python has no klayout module.
    if db is None:
        return loader.loadTestsFromTestCase(KlayoutElsewhere)
    suite = unittest.TestSuite()
    for case in (TieDistance, WideSpacing, CommandLine):
        suite.addTests(loader.loadTestsFromTestCase(case))
    return suite
