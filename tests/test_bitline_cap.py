"""Bitline capacitance bench tests"""

import os
import sys
import unittest

import stand_in_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "bitline_cap.sp")
CASES = os.path.join(ROOT, "tests", "cases")
STAND_IN = os.path.join(CASES, "bitline_cap_array.sp")
SHORTED = os.path.join(CASES, "bitline_cap_shorted.sp")
MIDPOINT = os.path.join(CASES, "bitline_cap_midpoint.sp")

# Relative tolerance on a known capacitance
TOLERANCE = 0.005


def say(text):
    print(f"  {text}", file=sys.stderr, flush=True)


def run_deck(array_file, parameters):
    """Run the bench on a stand-in array and return (return code, figures, output)."""
    return stand_in_deck.run_deck(DECK, array_file, parameters)


class KnownAnswers(unittest.TestCase):

    def check(self, values, largest):
        code, figures, output = run_deck(STAND_IN, {f"c_{k}": f"{v}f" for k, v in values.items()})
        self.assertEqual(code, 0, output)
        expected = {
            "cap_bl0": values["bl0"] + values["pair"],
            "cap_blb0": values["blb0"] + values["pair"],
            "cap_bl8": values["bl8"],
            "cap_wl0": values["wl0"],
            "wordline_cap_ff": values["wl0"],
        }
        expected["cap_ff"] = expected[f"cap_{largest}"]
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=TOLERANCE * value, msg=name)

    def test_bl0_largest(self):
        say("BL0 largest: 12 fF plus 1 fF to BLB0")
        self.check({"bl0": 12, "blb0": 7, "bl8": 9, "wl0": 30, "pair": 1}, "bl0")

    def test_blb0_largest(self):
        say("BLB0 largest: 14 fF plus 1 fF to BL0")
        self.check({"bl0": 5, "blb0": 14, "bl8": 9, "wl0": 30, "pair": 1}, "blb0")

    def test_bl8_largest(self):
        say("BL8 largest, wordline smaller than every bitline")
        self.check({"bl0": 5, "blb0": 7, "bl8": 21, "wl0": 3, "pair": 2}, "bl8")


class BadInputs(unittest.TestCase):

    def test_shorted_bitline_fails(self):
        say("BL0 shorted to VSS must stop the bench")
        code, figures, output = run_deck(SHORTED, {})
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("cap_ff", figures)
        self.assertIn("not at its bias", output)

    def test_cell_at_midpoint_fails(self):
        say("a cell at its midpoint must stop the bench")
        values = {"bl0": 12, "blb0": 7, "bl8": 9, "wl0": 30, "pair": 1}
        code, figures, output = run_deck(MIDPOINT, {f"c_{k}": f"{v}f" for k, v in values.items()})
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("cap_ff", figures)
        self.assertIn("away from their rails", output)

    def test_missing_array_fails(self):
        say("no array subcircuit must stop the bench")
        code, figures, output = run_deck(None, {})
        self.assertNotIn("cap_ff", figures)
        self.assertNotEqual(code, 0, output)


if __name__ == "__main__":
    unittest.main()
