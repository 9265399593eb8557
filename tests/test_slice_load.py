"""Column slice load bench tests"""

import os
import sys
import unittest

import stand_in_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "slice_load.sp")
CASES = os.path.join(ROOT, "tests", "cases")
STAND_IN = os.path.join(CASES, "slice_load_stand_in.sp")
SHORTED = os.path.join(CASES, "slice_load_shorted.sp")

# Relative tolerance on a known capacitance
TOLERANCE = 0.005
DEFAULTS = {"core_bl0": 30, "core_blb0": 28, "core_bl1": 34, "core_blb1": 32,
            "array_bl0": 20, "array_blb0": 19, "array_bl1": 20, "array_blb1": 19, "pair": 4}


def say(text):
    print(f"  {text}", file=sys.stderr, flush=True)


def run_deck(netlist, values, latch_level=0):
    """Run the bench on stand-in cells, values in fF and the fifth amplifier's latch_q in V, and
    return (return code, figures, output)."""
    parameters = {name: f"{value}f" for name, value in values.items()}
    parameters["latch_level"] = f"{latch_level:g}"
    return stand_in_deck.run_deck(DECK, netlist, parameters)


class KnownAnswers(unittest.TestCase):

    def check(self, changes, largest):
        values = dict(DEFAULTS, **changes)
        code, figures, output = run_deck(STAND_IN, values)
        self.assertEqual(code, 0, output)
        expected = {f"slice_{line}_ff": values[f"core_{line}"] - values[f"array_{line}"]
                    for line in ("bl0", "blb0", "bl1", "blb1")}
        expected["core_bl0_ff"] = values["core_bl0"] + values["pair"]
        expected["slice_ff"] = expected[f"slice_{largest}_ff"]
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=TOLERANCE * value, msg=name)

    def test_odd_line_largest(self):
        say("BL1 adds the most: 14 fF over the array's 20 fF")
        self.check({}, "bl1")

    def test_even_line_largest(self):
        say("BLB0 adds the most: 18 fF over the array's 19 fF")
        self.check({"core_blb0": 37}, "blb0")


class BadInputs(unittest.TestCase):

    def test_shorted_line_fails(self):
        say("BL1 of the core shorted to VSS must stop the bench")
        code, figures, output = run_deck(SHORTED, DEFAULTS)
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("slice_ff", figures)
        self.assertIn("not at its bias", output)

    def test_missing_cells_fail(self):
        say("no core or array subcircuit must stop the bench")
        code, figures, output = run_deck(None, DEFAULTS)
        self.assertNotIn("slice_ff", figures)
        self.assertNotEqual(code, 0, output)

    def test_latch_at_midpoint_fails(self):
        say("an amplifier's latch at mid-supply must stop the bench")
        code, figures, output = run_deck(STAND_IN, DEFAULTS, latch_level=0.6)
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("slice_ff", figures)
        self.assertIn("away from their state", output)

    def test_latch_near_its_rail_passes(self):
        say("a latch 50 mV off its rail is still at its rail")
        code, figures, output = run_deck(STAND_IN, DEFAULTS, latch_level=0.05)
        self.assertEqual(code, 0, output)
        self.assertIn("slice_ff", figures)

    def test_array_heavier_fails(self):
        say("a core lighter than its own array is no measurement")
        values = {line: 10 for line in ("core_bl0", "core_blb0", "core_bl1", "core_blb1")}
        code, figures, output = run_deck(STAND_IN, dict(DEFAULTS, **values))
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("slice_ff", figures)


if __name__ == "__main__":
    unittest.main()
