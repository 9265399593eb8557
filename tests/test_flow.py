"""Flow report parsing tests."""

import os
import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "bist_flow.py"
sys.path.insert(0, str(ROOT / "flow"))

import bist_flow  # noqa: E402
from bist_flow import FlowError  # noqa: E402


def case(name):
    return bist_flow.read_report(CASES / f"flow_{name}")


class Slacks(unittest.TestCase):

    def slacks(self, name):
        setup, hold = bist_flow.worst_slacks(case(name))
        print(f"\n  {name}: setup {setup:.4f} ns, hold {hold:.4f} ns", flush=True)
        return setup, hold

    def test_slow_corner(self):
        # The recovery path (2.1125) comes first and the clk group path (1.6902) second
        setup, hold = self.slacks("slow.rpt")
        self.assertAlmostEqual(setup, 1.6902, delta=1e-4)
        self.assertAlmostEqual(hold, 0.2685, delta=1e-4)

    def test_fast_corner(self):
        setup, hold = self.slacks("fast.rpt")
        self.assertAlmostEqual(setup, 2.7531, delta=1e-4)
        self.assertAlmostEqual(hold, 0.1064, delta=1e-4)

    def test_negative_setup(self):
        setup, hold = self.slacks("violated.rpt")
        self.assertAlmostEqual(setup, -0.2140, delta=1e-4)
        self.assertAlmostEqual(hold, 0.3016, delta=1e-4)

    def test_worst_corner_either_order(self):
        # Setup is worst at slow and hold at fast, so each figure must come from its own corner
        slow = bist_flow.worst_slacks(case("slow.rpt"))
        fast = bist_flow.worst_slacks(case("fast.rpt"))
        for results in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            setup, hold = bist_flow.worst_over_corners(results)
            print(f"\n  {list(results)}: setup {setup:.4f} ns, hold {hold:.4f} ns", flush=True)
            self.assertAlmostEqual(setup, 1.6902, delta=1e-4)
            self.assertAlmostEqual(hold, 0.1064, delta=1e-4)

    def test_negative_corner_either_order(self):
        slow = bist_flow.worst_slacks(case("violated.rpt"))
        fast = bist_flow.worst_slacks(case("fast.rpt"))
        for results in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            setup, hold = bist_flow.worst_over_corners(results)
            self.assertAlmostEqual(setup, -0.2140, delta=1e-4)
            self.assertAlmostEqual(hold, 0.1064, delta=1e-4)


class Routing(unittest.TestCase):

    def test_drc_entries(self):
        count = bist_flow.drc_count(case("drc.rpt"))
        print(f"\n  drc.rpt: {count} violations", flush=True)
        self.assertEqual(count, 10)

    def test_clean_drc_report_is_empty(self):
        self.assertEqual(bist_flow.drc_count(""), 0)

    def test_clean_antenna_check(self):
        self.assertEqual(bist_flow.antenna_count(case("route_clean.log")), 0)

    def test_last_antenna_check_counts(self):
        # The repair loop saw 3 nets and the final check 1
        count = bist_flow.antenna_count(case("route_repaired.log"))
        print(f"\n  route_repaired.log: {count} antenna violations", flush=True)
        self.assertEqual(count, 1)

    def test_cell_count_and_area(self):
        cells, area = bist_flow.cell_count_and_area(case("metrics.json"))
        self.assertEqual(cells, 295)
        self.assertAlmostEqual(area, 4289.24, delta=0.01)


class BadReports(unittest.TestCase):

    def assert_refused(self, parse, name):
        with self.assertRaises(FlowError) as caught:
            parse(case(name))
        print(f"\n  {name}: {caught.exception}", flush=True)

    def test_missing_report(self):
        with self.assertRaises(FlowError) as caught:
            case("absent.rpt")
        print(f"\n  absent.rpt: {caught.exception}", flush=True)

    def test_port_without_delay(self):
        self.assert_refused(bist_flow.check_constraints, "missing_delay.rpt")

    def test_constraints_of_a_full_report(self):
        bist_flow.check_constraints(case("slow.rpt"))

    def test_truncated_timing(self):
        self.assert_refused(bist_flow.worst_slacks, "truncated.rpt")

    def test_verdict_against_sign(self):
        self.assert_refused(bist_flow.worst_slacks, "wrong_verdict.rpt")

    def test_no_paths(self):
        self.assert_refused(bist_flow.worst_slacks, "no_paths.rpt")

    def test_timing_report_is_no_drc_report(self):
        self.assert_refused(bist_flow.drc_count, "slow.rpt")

    def test_garbled_drc(self):
        self.assert_refused(bist_flow.drc_count, "drc_garbled.rpt")

    def test_route_log_without_antenna_check(self):
        self.assert_refused(bist_flow.antenna_count, "route_unfinished.log")

    def test_truncated_metrics(self):
        self.assert_refused(bist_flow.cell_count_and_area, "metrics_truncated.json")

    def test_no_corner(self):
        with self.assertRaises(FlowError):
            bist_flow.worst_over_corners({})

    def test_script_without_flow(self):
        environment = dict(os.environ, FLOW_HOME=str(CASES / "nokit"))
        result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                                env=environment)
        print(f"\n  no flow: exit {result.returncode}, {result.stderr.strip()}", flush=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
