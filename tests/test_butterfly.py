"""Butterfly SNM measurement tests."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "butterfly.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import butterfly  # noqa: E402


def case(name):
    return os.path.join(CASES, f"butterfly_{name}.txt")


def run_script(q_path, qb_path):
    result = subprocess.run([sys.executable, SCRIPT, q_path, qb_path],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


class KnownAnswers(unittest.TestCase):

    def measure(self, name):
        code, figures, _ = run_script(case(f"{name}_q"), case(f"{name}_qb"))
        print(f"\n  {name}: exit {code}, {figures}", flush=True)
        self.assertEqual(code, 0)
        return figures

    def test_symmetric_pwl(self):
        # Two inverters falling linearly from 1 V at 0.4 V to 0 V at 0.6 V leave a 400 mV square in each lobe.
        figures = self.measure("symmetric")
        self.assertAlmostEqual(figures["snm_low_mv"], 400.0, delta=0.5)
        self.assertAlmostEqual(figures["snm_high_mv"], 400.0, delta=0.5)
        self.assertAlmostEqual(figures["snm_mv"], 400.0, delta=0.5)

    def test_low_lobe_smaller(self):
        # Steps at q = 0.3 V and qb = 0.6 V leave squares of 0.3 V (q low) and 0.6 V (q high).
        figures = self.measure("low_smaller")
        self.assertAlmostEqual(figures["snm_low_mv"], 300.0, delta=2.0)
        self.assertAlmostEqual(figures["snm_high_mv"], 600.0, delta=2.0)
        self.assertEqual(figures["snm_mv"], figures["snm_low_mv"])

    def test_high_lobe_smaller(self):
        # Steps at q = 0.65 V and qb = 0.35 V leave squares of 0.65 V (q low) and 0.35 V (q high).
        figures = self.measure("high_smaller")
        self.assertAlmostEqual(figures["snm_low_mv"], 650.0, delta=2.0)
        self.assertAlmostEqual(figures["snm_high_mv"], 350.0, delta=2.0)
        self.assertEqual(figures["snm_mv"], figures["snm_high_mv"])

    def test_lobes_direct(self):
        low, high = butterfly.lobes(butterfly.read_curve(case("low_smaller_q"), "q"),
                                    butterfly.read_curve(case("low_smaller_qb"), "qb"))
        print(f"\n  lobes: low {low * 1e3:.2f} mV, high {high * 1e3:.2f} mV", flush=True)
        self.assertLess(low, high)
        self.assertAlmostEqual(low, 0.300, delta=0.002)


class BadInputs(unittest.TestCase):

    def assert_refused(self, q_path, qb_path):
        code, figures, error = run_script(q_path, qb_path)
        print(f"\n  {os.path.basename(q_path)}, {os.path.basename(qb_path)}: exit {code}, "
              f"{error.strip().splitlines()[-1]}", flush=True)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_file(self):
        self.assert_refused(case("absent_q"), case("symmetric_qb"))

    def test_empty_file(self):
        self.assert_refused(case("empty"), case("symmetric_qb"))

    def test_garbled_number(self):
        self.assert_refused(case("garbled_q"), case("symmetric_qb"))

    def test_truncated_row(self):
        self.assert_refused(case("truncated_q"), case("symmetric_qb"))

    def test_wrong_column(self):
        self.assert_refused(case("wrong_column_q"), case("symmetric_qb"))

    def test_swapped_files(self):
        self.assert_refused(case("low_smaller_qb"), case("low_smaller_q"))

    def test_no_two_lobes(self):
        self.assert_refused(case("monostable_q"), case("monostable_qb"))

    def test_no_arguments(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                env=environment)
        print(f"\n  no arguments: exit {result.returncode}", flush=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=2)
