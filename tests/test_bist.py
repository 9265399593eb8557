"""Self-test bench tests"""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "bist.py"
sys.path.insert(0, str(ROOT / "benches"))

import bist  # noqa: E402

FAULTS = {fault.name: fault for fault in bist.FAULTS}


def case(name):
    return (CASES / name).read_text()


def require_tools(test):
    for tool in ("iverilog", "vvp"):
        test.assertIsNotNone(shutil.which(tool), f"{tool} not found")


class RunResults(unittest.TestCase):

    def test_fault_free(self):
        result = bist.read_run(case("bist_fault_free.log"))
        self.assertEqual((result["done"], result["fail"]), ("1", "0"))
        self.assertEqual((result["reads"], result["writes"], result["cycles"]), (160, 160, 323))
        self.assertAlmostEqual(result["access_ns"], 4.5)
        self.assertEqual(bist.judge_run(result), [])

    def test_not_done(self):
        reasons = bist.judge_run(bist.read_run(case("bist_not_done.log")))
        print(f"  {reasons}", flush=True)
        self.assertEqual(len(reasons), 1)
        self.assertIn("done is 0", reasons[0])

    def test_caught_fault(self):
        result = bist.read_run(case("bist_stuck_at_0.log"))
        self.assertEqual((result["address"], result["bit"]), (5, 3))
        self.assertEqual(bist.judge_run(result, FAULTS["stuck_at_0"]), [])

    def test_uncaught_fault(self):
        result = bist.read_run(case("bist_fault_free.log"))
        reasons = bist.judge_run(result, FAULTS["stuck_at_0"])
        self.assertEqual(len(reasons), 1)
        self.assertIn("not caught", reasons[0])

    def test_fault_caught_at_another_word(self):
        result = bist.read_run(case("bist_stuck_at_0.log"))
        reasons = bist.judge_run(result, FAULTS["stuck_at_1"])
        self.assertEqual(len(reasons), 1)
        self.assertIn("expected word 10 bit 12", reasons[0])

    def test_fail_without_fault(self):
        result = bist.read_run(case("bist_stuck_at_0.log"))
        self.assertEqual(len(bist.judge_run(result)), 1)

    def test_results_not_held(self):
        log = case("bist_fault_free.log").replace("held 1", "held 0")
        self.assertEqual(len(bist.judge_run(bist.read_run(log))), 1)

    def test_operations_out_of_order(self):
        log = case("bist_fault_free.log").replace("order_errors 0", "order_errors 128")
        self.assertEqual(len(bist.judge_run(bist.read_run(log))), 1)

    def test_operation_count(self):
        log = case("bist_fault_free.log").replace("reads 160", "reads 80")
        self.assertEqual(len(bist.judge_run(bist.read_run(log))), 1)

    def test_model_violation(self):
        log = "model: setup violation at 100.000 ns\n" + case("bist_fault_free.log")
        self.assertEqual(len(bist.judge_run(bist.read_run(log))), 1)

    def test_unknown_done(self):
        log = case("bist_fault_free.log").replace("done 1 fail 0", "done x fail x")
        self.assertEqual(len(bist.judge_run(bist.read_run(log))), 2)

    def test_access(self):
        result = bist.read_run(case("bist_fault_free.log"))
        bist.check_access(result, 4.5)
        for access_ns in (1.0, 2.25, 4.48, 9.0):
            with self.assertRaises(bist.BenchError):
                bist.check_access(result, access_ns)


class Counting(unittest.TestCase):

    def test_fault_free(self):
        tally = bist.Tally()
        tally.add_run(bist.read_run(case("bist_fault_free.log")))
        tally.add_run(bist.read_run(case("bist_stuck_at_0.log")), FAULTS["stuck_at_0"])
        tally.add_reset(bist.read_reset(case("bist_reset_passed.log")))
        self.assertEqual(tally.figures(), ["failures = 0", "unknown_outputs = 0"])
        self.assertEqual(tally.unfinished, 0)

    def test_not_done(self):
        tally = bist.Tally()
        tally.add_run(bist.read_run(case("bist_fault_free.log")))
        tally.add_run(bist.read_run(case("bist_not_done.log")))
        self.assertEqual((tally.failures, tally.unfinished), (1, 1))

    def test_uncaught_faults(self):
        tally = bist.Tally()
        result = bist.read_run(case("bist_fault_free.log"))
        for name in ("stuck_at_0", "idempotent_aggressor_above"):
            tally.add_run(result, FAULTS[name])
        self.assertEqual((tally.failures, tally.unfinished), (2, 0))

    def test_unknown_outputs(self):
        tally = bist.Tally()
        tally.add_reset(bist.read_reset(case("bist_reset_passed.log")))
        tally.add_reset(bist.read_reset(case("bist_reset_unknown.log")))
        self.assertEqual(tally.figures(), ["failures = 1", "unknown_outputs = 997"])


class ResetResults(unittest.TestCase):

    def test_passed(self):
        result = bist.read_reset(case("bist_reset_passed.log"))
        self.assertEqual((result["unknown"], result["reset_errors"]), (0, 0))
        self.assertGreater(result["checks"], 800)
        self.assertEqual(bist.judge_reset(result), [])

    def test_unknown_output(self):
        result = bist.read_reset(case("bist_reset_unknown.log"))
        print(f"  {result['unknown']} unknown outputs in {result['checks']} checks", flush=True)
        self.assertEqual(result["unknown"], result["checks"])
        self.assertEqual(result["bit"], "x")
        self.assertEqual(len(bist.judge_reset(result)), 1)

    def test_output_away_from_reset_value(self):
        log = case("bist_reset_passed.log").replace("reset_errors 0", "reset_errors 4")
        self.assertEqual(len(bist.judge_reset(bist.read_reset(log))), 1)

    def test_failing_after_reset(self):
        log = case("bist_reset_passed.log").replace("fail 0", "fail 1")
        self.assertEqual(len(bist.judge_reset(bist.read_reset(log))), 1)


class BrokenOutput(unittest.TestCase):

    def test_garbled(self):
        with self.assertRaisesRegex(bist.BenchError, "reads"):
            bist.read_run(case("bist_garbled.log"))

    def test_truncated(self):
        with self.assertRaisesRegex(bist.BenchError, "found 0"):
            bist.read_run(case("bist_truncated.log"))

    def test_empty(self):
        with self.assertRaises(bist.BenchError):
            bist.read_run("")
        with self.assertRaises(bist.BenchError):
            bist.read_reset("")

    def test_fatal(self):
        with self.assertRaisesRegex(bist.BenchError, "FATAL"):
            bist.read_run(case("bist_no_params.log"))

    def test_two_results(self):
        log = case("bist_fault_free.log")
        with self.assertRaisesRegex(bist.BenchError, "found 2"):
            bist.read_run(log + log)

    def test_reset_garbled(self):
        log = case("bist_reset_passed.log").replace("unknown 0", "unknown none")
        with self.assertRaises(bist.BenchError):
            bist.read_reset(log)

    def test_address_out_of_range(self):
        log = case("bist_stuck_at_0.log").replace("address 5", "address 16")
        with self.assertRaises(bist.BenchError):
            bist.read_run(log)


class FaultCopies(unittest.TestCase):

    MODEL = "task automatic store();\n  words[address] = data;\nendtask\n"

    def test_planted(self):
        copy = bist.plant(self.MODEL, "words[address] = data | 16'h1000;")
        self.assertIn("words[address] = data | 16'h1000;", copy)
        self.assertNotIn(bist.STATEMENT, copy)

    def test_missing(self):
        with self.assertRaisesRegex(bist.BenchError, "0 times"):
            bist.plant(self.MODEL.replace("data;", "data ;"), "words[address] = 0;")

    def test_doubled(self):
        with self.assertRaisesRegex(bist.BenchError, "2 times"):
            bist.plant(self.MODEL + self.MODEL, "words[address] = 0;")

    def test_committed_model(self):
        text = (ROOT / "model" / "badlane.sv").read_text()
        for fault in bist.FAULTS:
            self.assertIn(fault.statement, bist.plant(text, fault.statement))


class Simulation(unittest.TestCase):

    def simulate(self, testbench, old, new):
        """The log of a testbench around a copy of the controller with one line changed."""
        require_tools(self)
        text = (ROOT / "rtl" / "bist.sv").read_text()
        self.assertEqual(text.count(old), 1)
        with tempfile.TemporaryDirectory() as folder:
            controller = pathlib.Path(folder) / "bist.sv"
            controller.write_text(text.replace(old, new))
            executable = pathlib.Path(folder) / "bench.vvp"
            bist.compile_bench([controller, bist.MODEL, testbench], executable)
            params = bist.ACCESSES[0][0]
            return bist.simulate(executable, params, pathlib.Path(folder) / "log")

    def reset_test(self, old, new):
        return bist.read_reset(self.simulate(bist.RESET_TESTBENCH, old, new))

    def test_never_done(self):
        log = self.simulate(bist.TESTBENCH, "      if (check_last) done <= 1'b1;\n", "")
        result = bist.read_run(log)
        print(f"  done left at 0: stopped after {result['cycles']} cycles", flush=True)
        self.assertEqual((result["done"], result["cycles"], result["held"]), ("0", 400, 0))
        tally = bist.Tally()
        tally.add_run(result)
        self.assertEqual((tally.failures, tally.unfinished), (1, 1))

    def test_unreset_output(self):
        result = self.reset_test("      fail_bit     <= 4'd0;\n", "")
        print(f"  fail_bit left out of reset: {result['unknown']} unknown outputs", flush=True)
        self.assertEqual(result["unknown"], result["checks"])

    def test_write_in_reset(self):
        result = self.reset_test("      mem_we     <= 1'b0;\n      mem_a      <= 4'd0;",
                                 "      mem_we     <= 1'b1;\n      mem_a      <= 4'd0;")
        print(f"  write enable set in reset: {result['reset_errors']} reset errors", flush=True)
        self.assertGreater(result["reset_errors"], 0)
        self.assertEqual(result["unknown"], 0)
        self.assertNotEqual(bist.judge_reset(result), [])

    def test_bench(self):
        require_tools(self)
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = [line for line in result.stdout.splitlines() if "=" in line]
        print(f"  {figures}", flush=True)
        self.assertEqual(figures, ["failures = 0", "unknown_outputs = 0"])
        caught = [line for line in result.stdout.splitlines() if line.endswith(", caught")]
        self.assertEqual(len(caught), 2 * len(bist.FAULTS))


if __name__ == "__main__":
    unittest.main()
