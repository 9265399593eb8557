"""Timed model tests"""

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "badlane.sv")
MODEL_BENCH = os.path.join(ROOT, "model", "model_tb.sv")
CASES = os.path.join(ROOT, "tests", "cases")
STORE_LINE = "    words[address] = data;\n"

# Hand-worked figures of model_round.params
ROUND_WINDOW_NS = 0.7 - 0.5
ROUND_SPLIT_MV = 20 * ROUND_WINDOW_NS / 20 * 1000
ROUND_RESOLVE_NS = 0.3 + 0.1 * math.log(100 / 200)
ROUND_ACCESS_NS = 0.5 + ROUND_WINDOW_NS + ROUND_RESOLVE_NS + 0.4


def case(name):
    return os.path.join(CASES, name)


def tail(sigmas):
    return 0.5 * math.erfc(sigmas / math.sqrt(2))


class TimedModel(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise AssertionError("%s is not on the path" % tool)
        cls.work = tempfile.mkdtemp(prefix="model_sv_")
        cls.benches = {}
        for name, bench in (("model_tb", MODEL_BENCH),
                            ("cycles", case("model_cycles.sv")),
                            ("timing", case("model_timing.sv")),
                            ("tail", case("model_tail.sv"))):
            cls.benches[name] = cls.compile(name, MODEL, bench)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    @classmethod
    def compile(cls, name, model, bench):
        """Build one bench and return its vvp file."""
        output = os.path.join(cls.work, name + ".vvp")
        print("  compiling %s" % name, flush=True)
        result = subprocess.run(["iverilog", "-g2012", "-o", output, model, bench],
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            raise AssertionError("iverilog failed on %s:\n%s" % (name, result.stderr))
        return output

    def simulate(self, vvp, *plusargs):
        """Run a bench and return its exit status, its output and its 'name = value' lines."""
        print("  running %s %s" % (os.path.basename(vvp), " ".join(plusargs)), flush=True)
        result = subprocess.run(["vvp", "-n", vvp] + list(plusargs), cwd=self.work,
                                capture_output=True, text=True, timeout=120)
        output = result.stdout + result.stderr
        figures = {}
        for line in result.stdout.splitlines():
            match = re.match(r"^(?:model: )?(\w[\w .-]*?) = (\S+)$", line.strip())
            if match:
                self.assertNotIn(match.group(1), figures, "figure printed twice")
                figures[match.group(1)] = match.group(2)
        return result.returncode, output, figures

    def run_model(self, params, bench="model_tb", *plusargs):
        """Run a bench that must succeed and return its figures."""
        status, output, figures = self.simulate(self.benches[bench], "+params=" + case(params),
                                                *plusargs)
        self.assertEqual(status, 0, output)
        return figures

    def assertFigure(self, figures, name, expected, tolerance):
        self.assertIn(name, figures)
        self.assertAlmostEqual(float(figures[name]), expected, delta=tolerance,
                               msg="%s = %s, expected %g" % (name, figures[name], expected))

    # Read path

    def test_access_is_the_stage_sum(self):
        figures = self.run_model("model_round.params")
        self.assertFigure(figures, "window_ns", 0.2, 1e-9)
        self.assertFigure(figures, "split_mv", 200.0, 1e-6)
        self.assertFigure(figures, "resolve_ns", ROUND_RESOLVE_NS, 1e-5)
        self.assertFigure(figures, "access_ns", ROUND_ACCESS_NS, 1e-5)
        self.assertFigure(figures, "simulated_access_ns", ROUND_ACCESS_NS, 0.0011)
        self.assertEqual(figures["read_errors"], "0")

    def test_smaller_split_is_slower(self):
        round_figures = self.run_model("model_round.params")
        small = self.run_model("model_small_split.params")
        self.assertFigure(small, "split_mv", 50.0, 1e-6)
        self.assertFigure(small, "resolve_ns", 0.3 + 0.1 * math.log(2), 1e-5)
        self.assertGreater(float(small["resolve_ns"]), float(round_figures["resolve_ns"]) + 0.1)
        self.assertGreater(float(small["simulated_access_ns"]),
                           float(round_figures["simulated_access_ns"]) + 0.1)

    def test_sae_before_wordline_fails(self):
        status, output, _ = self.simulate(self.benches["model_tb"],
                                          "+params=" + case("model_sae_early.params"))
        self.assertNotEqual(status, 0)
        self.assertIn("does not follow the wordline", output)

    # Cycles

    def test_q_holds_through_write_and_idle(self):
        figures = self.run_model("model_round.params", "cycles")
        self.assertEqual(figures["q_read_1"], "00ff")
        self.assertEqual(figures["q_moves"], "0")
        self.assertEqual(figures["q_after_writes"], "00ff")

    def test_read_with_write_enable_is_a_write(self):
        figures = self.run_model("model_round.params", "cycles")
        self.assertEqual(figures["q_after_writes"], "00ff")
        self.assertEqual(figures["q_read_3"], "0f0f")
        self.assertEqual(figures["q_read_2"], "f0f0")

    def test_unknown_until_written_and_read(self):
        figures = self.run_model("model_round.params", "cycles")
        for name in ("q_at_start", "q_unwritten", "q_after_first_write", "q_read_0"):
            self.assertEqual(figures[name], "xxxx", name)

    def test_supply_off_at_an_edge_loses_the_storage(self):
        figures = self.run_model("model_round.params", "cycles")
        self.assertEqual(figures["q_power_off"], "xxxx")
        self.assertEqual(figures["q_after_power"], "xxxx")

    # Timing checks

    def timing(self, cycle, pin, skew=None):
        plusargs = ["+cycle=" + cycle, "+pin=" + pin]
        if skew is not None:
            plusargs.append("+skew=%g" % skew)
        figures = self.run_model("model_round.params", "timing", *plusargs)
        self.assertEqual(figures["q_before"], "1234")
        return figures["q_after"], figures["word_3"], figures["word_4"]

    def test_inputs_clear_of_the_window_are_taken(self):
        self.assertEqual(self.timing("read", "D", -0.6), ("4321", "1234", "4321"))
        self.assertEqual(self.timing("read", "A", 0.6), ("4321", "1234", "4321"))
        self.assertEqual(self.timing("write", "D", 0.6), ("1234", "1234", "5a5a"))

    def test_setup_violation_gives_x(self):
        self.assertEqual(self.timing("read", "D", -0.2), ("xxxx", "1234", "4321"))
        self.assertEqual(self.timing("idle", "RE", -0.2), ("xxxx", "1234", "4321"))
        self.assertEqual(self.timing("write", "D", -0.2), ("xxxx", "1234", "xxxx"))

    def test_hold_violation_gives_x(self):
        self.assertEqual(self.timing("read", "A", 0.2), ("xxxx", "1234", "4321"))
        self.assertEqual(self.timing("idle", "WE", 0.2), ("xxxx", "1234", "xxxx"))
        self.assertEqual(self.timing("write", "A", 0.2), ("xxxx", "xxxx", "xxxx"))

    def test_unknown_input_gives_x(self):
        self.assertEqual(self.timing("read", "A"), ("xxxx", "1234", "4321"))
        self.assertEqual(self.timing("write", "WE"), ("xxxx", "1234", "xxxx"))
        self.assertEqual(self.timing("write", "A"), ("xxxx", "xxxx", "xxxx"))

    # Margins and yield

    def test_read_margin_takes_the_smaller_lobe(self):
        low_smaller = self.run_model("model_round.params")
        high_smaller = self.run_model("model_lobes_swapped.params")
        self.assertFigure(low_smaller, "read_low_sigma", 5.0, 1e-9)
        self.assertFigure(low_smaller, "read_high_sigma", 6.0, 1e-9)
        self.assertFigure(low_smaller, "read_margin_sigma", 5.0, 1e-9)
        self.assertFigure(high_smaller, "read_low_sigma", 6.0, 1e-9)
        self.assertFigure(high_smaller, "read_high_sigma", 5.0, 1e-9)
        self.assertFigure(high_smaller, "read_margin_sigma", 5.0, 1e-9)

    def test_tail_known_answers(self):
        figures = self.run_model("model_round.params", "tail")
        self.assertFigure(figures, "tail 0.00", 0.5, 1e-7)
        self.assertFigure(figures, "tail 5.00", 2.8665e-7, 0.00005e-7)
        for name, value in figures.items():
            if name.startswith("tail "):
                expected = tail(float(name.split()[1]))
                self.assertLess(abs(float(value) / expected - 1), 2e-7, name)

    def test_yield_known_answer(self):
        figures = self.run_model("model_round.params")
        cell = 3 * tail(5) + tail(6)
        column = tail(200 / math.sqrt(20 ** 2 + 40 ** 2))
        self.assertFigure(figures, "write_margin_sigma", 5.0, 1e-9)
        self.assertFigure(figures, "split_sigma_mv", 20.0, 1e-9)
        self.assertFigure(figures, "sense_margin_sigma", 200 / math.sqrt(2000), 1e-5)
        self.assertFigure(figures, "cell_failure", cell, cell * 1e-6)
        self.assertFigure(figures, "column_failure", column, column * 1e-6)
        self.assertFigure(figures, "yield_pct", 100 * (1 - cell) ** 256 * (1 - column) ** 16, 1e-6)

    def test_leakage_known_answer(self):
        figures = self.run_model("model_round.params")
        self.assertFigure(figures, "leakage_na_per_bit", (256 * 2 + 16 * 48 + 256) / 256, 1e-9)

    # Parameter file

    def assertRefused(self, plusargs, message):
        status, output, _ = self.simulate(self.benches["model_tb"], *plusargs)
        self.assertNotEqual(status, 0, output)
        self.assertIn(message, output)
        self.assertNotIn("simulated_access_ns", output)

    def test_missing_file_fails(self):
        self.assertRefused(["+params=" + case("model_absent.params")], "cannot open")
        self.assertRefused([], "no parameter file")

    def test_missing_key_fails(self):
        self.assertRefused(["+params=" + case("model_missing_key.params")], "no key bitline_ff")

    def test_unknown_key_fails(self):
        self.assertRefused(["+params=" + case("model_unknown_key.params")],
                           "unknown key bitline_pf")

    def test_repeated_key_fails(self):
        self.assertRefused(["+params=" + case("model_repeated_key.params")], "repeats key sae_ns")

    def test_unparsable_value_fails(self):
        self.assertRefused(["+params=" + case("model_garbled_value.params")], "0.5ns, not a number")

    # Access bench

    def faulty_bench(self, name, statement):
        """Build model_tb around a copy of the model whose store does something else."""
        with open(MODEL) as handle:
            text = handle.read()
        self.assertEqual(text.count(STORE_LINE), 1)
        copy = os.path.join(self.work, name + ".sv")
        with open(copy, "w") as handle:
            handle.write(text.replace(STORE_LINE, "    %s\n" % statement))
        return self.compile(name, copy, MODEL_BENCH)

    def test_bench_fails_on_a_stuck_bit(self):
        vvp = self.faulty_bench("stuck_bit", "words[address] = data | 16'h0001;")
        status, output, figures = self.simulate(vvp, "+params=" + case("model_round.params"))
        self.assertNotEqual(status, 0)
        self.assertEqual(figures["read_errors"], "1")
        self.assertIn("aaab", output)

    def test_bench_fails_when_nothing_is_stored(self):
        vvp = self.faulty_bench("no_store", "words[address] = words[address];")
        status, output, _ = self.simulate(vvp, "+params=" + case("model_round.params"))
        self.assertNotEqual(status, 0)
        self.assertIn("never changed", output)

    def test_bench_fails_when_q_is_late(self):
        status, output, _ = self.simulate(self.benches["model_tb"],
                                          "+params=" + case("model_slow_output.params"))
        self.assertNotEqual(status, 0)
        self.assertIn("never changed", output)


if __name__ == "__main__":
    unittest.main()
