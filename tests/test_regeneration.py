"""Regeneration time constant tests"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import regeneration  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "regeneration.py")


def say(text):
    print(f"  {text}", file=sys.stderr, flush=True)


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_script(log):
    """Run the post script on a log as a sign-off run folder holds it."""
    with tempfile.TemporaryDirectory() as folder:
        if log is not None:
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(log)
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=folder), timeout=60)
    return result.returncode, result.stdout, result.stderr


class KnownAnswers(unittest.TestCase):

    def test_fitted_time_constant(self):
        say("steps timed as 500 - 40 ln(d / 1 mV) ps give 40 ps")
        self.assertAlmostEqual(regeneration.time_constant(*regeneration.read_steps(read("regeneration_tau40.log"))),
                               40.0, delta=0.05)

    def test_inputs_on_a_line(self):
        say("inputs a factor of e^3 apart, 150 ps apart in time, give 50 ps")
        steps = [(1.0 + 5.0, 200.0), (1.0 + 5.0 * math.exp(-1.5), 275.0), (1.0 + 5.0 * math.exp(-3), 350.0)]
        self.assertAlmostEqual(regeneration.time_constant(steps, 1.0), 50.0, delta=1e-6)

    def test_trip_point_on_either_side(self):
        say("steps below the trip point count by their distance as well")
        steps = [(2.0 - 0.2, 300.0), (2.0 + 1.6, 300.0 - 30 * math.log(8)), (2.0 - 5.0, 300.0 - 30 * math.log(25))]
        self.assertAlmostEqual(regeneration.time_constant(steps, 2.0), 30.0, delta=1e-6)

    def test_unresolved_step_left_out(self):
        say("an unresolved step closes the bisection and does not enter the fit")
        steps, offset = regeneration.read_steps(read("regeneration_unresolved.log"))
        self.assertIn((-1.5, None), steps)
        self.assertAlmostEqual(regeneration.time_constant(steps, offset), 40.0, delta=0.05)

    def test_script_prints_figure(self):
        say("the post script prints tau_ps from the run's log")
        code, output, errors = run_script(read("regeneration_tau40.log"))
        self.assertEqual(code, 0, errors)
        self.assertRegex(output, r"^tau_ps = 40\.0\d*\n$")


class BadInputs(unittest.TestCase):

    def test_faster_small_inputs_fail(self):
        say("a decision that is faster near the trip point is no regeneration")
        steps = [(1.2, 300.0), (2.0, 320.0), (5.0, 350.0)]
        with self.assertRaises(regeneration.RegenerationError):
            regeneration.time_constant(steps, 1.0)

    def test_too_few_steps_fail(self):
        say("too few steps between 0.1 and 10 mV from the trip point")
        with self.assertRaises(regeneration.RegenerationError):
            regeneration.time_constant(*regeneration.read_steps(read("regeneration_few_steps.log")))

    def test_narrow_span_fails(self):
        say("steps within a factor of 2 of each other cannot give a slope")
        steps = [(1.5, 300.0), (1.8, 290.0), (2.0, 285.0)]
        with self.assertRaises(regeneration.RegenerationError):
            regeneration.time_constant(steps, 1.0)

    def test_missing_offset_fails(self):
        say("a log without its offset, as a refused run leaves it, gives no figure")
        log = read("regeneration_tau40.log").replace("offset_mv = -1.5\n", "no offset: a line lost its level\n")
        code, output, errors = run_script(log)
        self.assertNotEqual(code, 0)
        self.assertNotIn("tau_ps", output)

    def test_garbled_step_fails(self):
        say("a garbled resolve time fails")
        log = read("regeneration_tau40.log").replace("resolve 4", "resolve x4", 1)
        with self.assertRaises(regeneration.RegenerationError):
            regeneration.read_steps(log)

    def test_missing_log_fails(self):
        say("a run folder without its log fails")
        code, output, errors = run_script(None)
        self.assertNotEqual(code, 0)
        self.assertNotIn("tau_ps", output)


if __name__ == "__main__":
    unittest.main()
