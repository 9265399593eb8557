"""Crossing offset bench tests"""

import os
import re
import sys
import tempfile
import unittest

import stand_in_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "crossing_offset.sp")
STAND_IN = os.path.join(ROOT, "tests", "cases", "crossing_offset_stand_in.sp")

# Half a bisection step of 0.02 mV, and a little for the lines
TOLERANCE_MV = 0.011
DEFAULTS = {"offset6": 0.0, "offset10": 0.0, "reset_drop6": 0.0, "latch_level3": 0.0,
            "cell_level": 0.0, "wl_level": 0.0, "stuck_ohms": 1e12, "latch_gain6": 1.0}


def say(text):
    print(f"  {text}", file=sys.stderr, flush=True)


def run_deck(changes, netlist=STAND_IN):
    """Run the bench on the stand-in core, offsets in mV, and return (code, figures, output)."""
    values = dict(DEFAULTS, **changes)
    parameters = {name: f"{value:g}" for name, value in values.items()}
    for name in ("offset6", "offset10"):
        parameters[name] = f"{values[name]:g}m"
    return stand_in_deck.run_deck(DECK, netlist, parameters)


class KnownAnswers(unittest.TestCase):

    def check(self, bl_low, blb_low):
        code, figures, output = run_deck({"offset6": bl_low, "offset10": blb_low})
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(figures["offset_bl_low_mv"], bl_low, delta=TOLERANCE_MV)
        self.assertAlmostEqual(figures["offset_blb_low_mv"], blb_low, delta=TOLERANCE_MV)
        return figures

    def test_bl_low_column_worse(self):
        say("column 6 at +0.737 mV, column 10 at -0.412 mV: the row takes column 6")
        figures = self.check(0.737, -0.412)
        self.assertEqual(figures["offset_mv"], figures["offset_bl_low_mv"])

    def test_blb_low_column_worse(self):
        say("column 6 at +0.412 mV, column 10 at -0.737 mV: the row takes column 10, sign kept")
        figures = self.check(0.412, -0.737)
        self.assertEqual(figures["offset_mv"], figures["offset_blb_low_mv"])
        self.assertLess(figures["offset_mv"], 0)

    def test_unresolved_step_is_the_trip_point(self):
        say("a trip point exactly on the third step's input stops that column's bisection there")
        code, figures, output = run_deck({"offset6": 0.64, "offset10": -1.3})
        self.assertEqual(code, 0, output)
        self.assertIn("column 6 unresolved, trip point taken", output)
        self.assertAlmostEqual(figures["offset_bl_low_mv"], 0.64, delta=0.001)
        self.assertAlmostEqual(figures["offset_mv"], -1.3, delta=TOLERANCE_MV)


class StateChecks(unittest.TestCase):

    def refuse(self, changes, message):
        code, figures, output = run_deck(dict({"offset6": 0.3, "offset10": -0.2}, **changes))
        self.assertNotIn("offset_mv", figures, output)
        self.assertIn(message, output)

    def test_reset_node_two_percent_low_fails(self):
        say("column 6's reset nodes 24 mV under VDD must stop the bench")
        self.refuse({"reset_drop6": 0.024}, "reset nodes away from VDD")

    def test_reset_node_half_a_percent_low_passes(self):
        say("column 6's reset nodes 6 mV under VDD are still reset")
        code, figures, output = run_deck({"offset6": 0.3, "reset_drop6": 0.006})
        self.assertEqual(code, 0, output)
        self.assertIn("offset_mv", figures)

    def test_latch_at_midpoint_fails(self):
        say("column 3's latch at mid-supply must stop the bench")
        self.refuse({"latch_level3": 0.6}, "nodes away from their state before SAE")

    def test_cell_at_midpoint_fails(self):
        say("a cell of column 6 at mid-supply must stop the bench")
        self.refuse({"cell_level": 0.6}, "nodes away from their state before SAE")

    def test_wordline_on_fails(self):
        say("WL5 at mid-supply must stop the bench")
        self.refuse({"wl_level": 0.6}, "nodes away from their state before SAE")

    def test_odd_column_not_reading_fails(self):
        say("BL7 held at VDD, so column 7 does not read, must stop the bench")
        self.refuse({"stuck_ohms": 1}, "column 7: the read line is 5.97 mV below")

    def test_latch_not_following_fails(self):
        say("column 6's latch stuck at 60% of the supply after a clear decision must stop the bench")
        self.refuse({"latch_gain6": 0.6}, "column 6: resolved, but the latch or Q is off its rails")

    def test_trip_point_outside_the_range_fails(self):
        say("a trip point at +3 mV, outside the 2.56 mV range, gives no figure")
        self.refuse({"offset6": 3.0}, "did not hold the trip point")


class BadInputs(unittest.TestCase):

    def test_missing_core_fails(self):
        say("no core subcircuit must stop the bench")
        code, figures, output = run_deck({}, netlist=None)
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("offset_mv", figures)

    def test_core_short_of_a_port_fails(self):
        say("a core without its VSS port must stop the bench")
        with open(STAND_IN) as handle:
            text = handle.read()
        text, count = re.subn(r"(\.subckt core .*?) VSS\n", r"\1\n", text, count=1, flags=re.S)
        self.assertEqual(count, 1)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "short.sp")
            with open(path, "w") as handle:
                handle.write(text)
            code, figures, output = run_deck({}, netlist=path)
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("offset_mv", figures)


if __name__ == "__main__":
    unittest.main()
