"""Datasheet plot tests"""

import os
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "doc", "plots.py")
CONFIG = os.path.join(ROOT, "signoff", "badlane.toml")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402

# The run in tests/cases/plots_run has the folders, logs and values.csv rows of a real run with the
# project's row names, but its numbers are made up and it keeps three samples a corner. Only sf has
# butterfly curves, those of tests/cases/butterfly_low_smaller_*.txt.
RUN = os.path.join(CASES, "plots_run")
PNG_NAMES = sorted(plots.FILES.values())


def run_script(run, folder, *options):
    result = subprocess.run([sys.executable, SCRIPT, run, "--folder", folder, *options],
                            capture_output=True, text=True)
    written = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    return result.returncode, result.stdout, result.stderr, written


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", head[16:24])


class Tools(unittest.TestCase):

    def test_matplotlib_installed(self):
        print(f"\n  matplotlib: {'missing' if plots.matplotlib is None else plots.matplotlib.__version__}",
              flush=True)
        self.assertIsNotNone(plots.matplotlib, "matplotlib is not installed")

    def test_script_without_matplotlib(self):
        hide = ("import runpy, sys; sys.modules['matplotlib'] = None; "
                f"sys.argv = [{SCRIPT!r}, {RUN!r}, '--folder', sys.argv[1]]; "
                f"runpy.run_path({SCRIPT!r}, run_name='__main__')")
        with tempfile.TemporaryDirectory() as scratch:
            folder = os.path.join(scratch, "out")
            result = subprocess.run([sys.executable, "-c", hide, folder], capture_output=True, text=True)
            written = os.listdir(folder) if os.path.isdir(folder) else []
        print(f"\n  matplotlib hidden: exit {result.returncode}, {result.stderr.strip()}", flush=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("matplotlib is not installed", result.stderr)
        self.assertEqual(written, [])


class Values(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.config = plots.Config(CONFIG)
        cls.signoff_run = plots.Run(RUN)

    def test_corners_from_configuration(self):
        self.assertEqual(self.config.corners, ["tt", "ss", "ff", "sf", "fs"])

    def test_nominal_figures(self):
        access = plots.row_values(self.signoff_run, self.config, "checkerboard.access_ns", "ns")
        split = plots.row_values(self.signoff_run, self.config, "checkerboard.split_mv", "mV")
        print(f"\n  access at ss {access[('ss', None)]} ns, checkerboard split at sf "
              f"{split[('sf', None)]} mV", flush=True)
        self.assertEqual(len(access), 5)
        self.assertEqual(access[("ss", None)], 2.31)
        self.assertEqual(access[("ff", None)], 1.18)
        self.assertEqual(len(split), 5)
        self.assertEqual(split[("sf", None)], 131.2)

    def test_sampled_figure(self):
        # bitline_split.split_mv has a row with samples and a nominal row at each corner
        split = plots.row_values(self.signoff_run, self.config, "bitline_split.split_mv", "mV")
        print(f"\n  bitline split at ss: sample 2 {split[('ss', 2)]} mV, nominal "
              f"{split[('ss', None)]} mV", flush=True)
        self.assertEqual(len(split), 5 * 3 + 5)
        self.assertEqual(split[("ss", 2)], 201.5)
        self.assertEqual(split[("ss", None)], 215.0)
        by_corner = plots.sampled(split, self.config.corners, "bitline_split.split_mv")
        self.assertEqual(by_corner[1], [209.8, 201.5, 226.0])

    def test_logged_samples(self):
        offsets = plots.logged_values(self.signoff_run, self.config, "sense_offset", "offset_mv",
                                      sampled=True)
        print(f"\n  offset at fs sample 3 {offsets[('fs', 3)]} mV, at ff sample 1 "
              f"{offsets[('ff', 1)]} mV", flush=True)
        self.assertEqual(len(offsets), 15)
        self.assertEqual(offsets[("fs", 3)], -9.4)
        self.assertEqual(offsets[("ff", 1)], 9.6)

    def test_limits(self):
        for corner in self.config.corners:
            self.assertEqual(self.config.limit("checkerboard.access_ns", corner, "max"), 4.5)
            self.assertEqual(self.config.limit("bitline_split.split_mv", corner, "min"), 80)
        self.assertEqual(self.config.limit("checkerboard.split_mv", "sf", "min"), 120)
        self.assertEqual(self.config.limit("checkerboard.split_mv", "tt", "min"), 80)

    def test_statistic_rows_are_not_samples(self):
        with self.assertRaises(plots.PlotError):
            plots.row_values(self.signoff_run, self.config, "sense_offset.offset_mv", "mV")


class Butterfly(unittest.TestCase):

    def test_weakest_corner_both_orders(self):
        corners = ["tt", "ss", "ff", "sf", "fs"]
        first = {"tt": 231.1, "ss": 252.7, "ff": 170.0, "sf": 222.6, "fs": 175.0}
        second = dict(first, ff=175.0, fs=170.0)
        print(f"\n  ff 170, fs 175: {plots.weakest_corner(first, corners)}; ff 175, fs 170: "
              f"{plots.weakest_corner(second, corners)}", flush=True)
        self.assertEqual(plots.weakest_corner(first, corners), "ff")
        self.assertEqual(plots.weakest_corner(second, corners), "fs")
        self.assertEqual(plots.weakest_corner(dict(reversed(list(first.items()))), corners), "ff")

    def test_corner_and_squares_of_run(self):
        data = plots.butterfly_data(plots.Run(RUN), plots.Config(CONFIG))
        sides = [side for _, _, side in data["squares"]]
        print(f"\n  corner {data['corner']}, sides {sides[0] * 1e3:.1f} and {sides[1] * 1e3:.1f} mV",
              flush=True)
        self.assertEqual(data["corner"], "sf")
        self.assertAlmostEqual(sides[0], 0.2992, delta=0.0005)
        self.assertAlmostEqual(sides[1], 0.5992, delta=0.0005)

    def test_squares_touch_both_curves(self):
        # The low lobe's square runs from the curve with QB forced to the one with Q forced, and the
        # high lobe's square the other way round.
        curve_q = plots.butterfly.read_curve(os.path.join(CASES, "butterfly_symmetric_q.txt"), "q")
        curve_qb = plots.butterfly.read_curve(os.path.join(CASES, "butterfly_symmetric_qb.txt"), "qb")
        (low_q, low_qb, low_side), (high_q, high_qb, high_side) = plots.lobe_squares(curve_q, curve_qb)
        print(f"\n  low square at ({low_q:.3f}, {low_qb:.3f}) side {low_side:.3f} V, high square at "
              f"({high_q:.3f}, {high_qb:.3f}) side {high_side:.3f} V", flush=True)
        self.assertAlmostEqual(low_side, 0.4, delta=0.0005)
        self.assertAlmostEqual(high_side, 0.4, delta=0.0005)
        self.assertLess(low_q, low_qb)
        self.assertGreater(high_q, high_qb)
        q_of_qb = lambda qb: numpy.interp(qb, curve_qb[1], curve_qb[0])  # noqa: E731
        qb_of_q = lambda q: numpy.interp(q, curve_q[0], curve_q[1])  # noqa: E731
        self.assertAlmostEqual(q_of_qb(low_qb), low_q, delta=1e-6)
        self.assertAlmostEqual(qb_of_q(low_q + low_side), low_qb + low_side, delta=1e-6)
        self.assertAlmostEqual(qb_of_q(high_q), high_qb, delta=1e-6)
        self.assertAlmostEqual(q_of_qb(high_qb + high_side), high_q + high_side, delta=1e-6)


class Refusals(unittest.TestCase):
    """Each run below is a copy of the test run with one fault, and no PNG may come of it."""

    def refused(self, describe, change):
        with tempfile.TemporaryDirectory() as scratch:
            run = os.path.join(scratch, "run")
            shutil.copytree(RUN, run)
            change(run)
            code, _, error, written = run_script(run, os.path.join(scratch, "out"))
        message = error.strip().splitlines()[-1] if error.strip() else "(nothing on stderr)"
        print(f"\n  {describe}: exit {code}, {message}", flush=True)
        self.assertNotEqual(code, 0)
        self.assertEqual(written, [])
        return message

    def edit_values(self, run, old, new):
        path = os.path.join(run, "spec", "values.csv")
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def test_missing_corner(self):
        def change(run):
            self.edit_values(run, "read_access,ff,1.18,ns,schematic\n", "")
            self.edit_values(run, "read_access_fast,ff,1.18,ns,schematic\n", "")
        self.assertIn("ff", self.refused("read access missing at ff", change))

    def test_garbled_value(self):
        def change(run):
            self.edit_values(run, "read_access,ss,2.31,", "read_access,ss,2.3l,")
        message = self.refused("garbled access at ss", change)
        self.assertIn("2.3l", message)

    def test_rows_disagree(self):
        def change(run):
            self.edit_values(run, "read_access_fast,tt,1.52,", "read_access_fast,tt,1.62,")
        self.refused("two access rows disagree at tt", change)

    def test_unknown_row(self):
        self.refused("row not in the configuration",
                     lambda run: self.edit_values(run, "read_access,tt,", "read_time,tt,"))

    def test_missing_values_file(self):
        self.refused("no values.csv", lambda run: os.remove(os.path.join(run, "spec", "values.csv")))

    def test_missing_sample(self):
        self.refused("offset sample 2 missing at tt",
                     lambda run: shutil.rmtree(os.path.join(run, "spec", "sense_offset", "tt_sample_2")))

    def test_sample_without_figure(self):
        def change(run):
            with open(os.path.join(run, "spec", "sense_offset", "sf_sample_1", "run.log"), "w") as handle:
                handle.write("no offset: decision did not flip inside the range\n")
        self.refused("offset not printed at sf sample 1", change)

    def test_missing_curve(self):
        self.refused("no QB curve at sf",
                     lambda run: os.remove(os.path.join(run, "spec", "read_snm", "sf", "butterfly_qb.txt")))

    def test_curves_of_another_run(self):
        def change(run):
            with open(os.path.join(run, "spec", "read_snm", "sf", "post.log"), "w") as handle:
                handle.write("snm_low_mv = 281.40\nsnm_high_mv = 599.20\nsnm_mv = 281.40\n")
        self.refused("curves disagree with the printed SNM", change)

    def test_model_missing_at_one_corner(self):
        self.refused("model bench without ss",
                     lambda run: shutil.rmtree(os.path.join(run, "spec", "model", "ss")))


class FullRun(unittest.TestCase):

    def test_three_plots(self):
        with tempfile.TemporaryDirectory() as scratch:
            outputs = []
            for attempt in ("first", "second"):
                folder = os.path.join(scratch, attempt)
                code, printed, error, written = run_script(RUN, folder, "--label", "test run")
                print(f"\n  {attempt} run: exit {code}, wrote {', '.join(written)}", flush=True)
                self.assertEqual(code, 0, error)
                self.assertEqual(written, PNG_NAMES)
                self.assertEqual(len([line for line in printed.splitlines() if "wrote" in line]), 3)
                images = {}
                for name in written:
                    self.assertEqual(png_size(os.path.join(folder, name)), (600, 400))
                    with open(os.path.join(folder, name), "rb") as handle:
                        images[name] = handle.read()
                outputs.append(images)
            self.assertEqual(outputs[0], outputs[1], "the same run gave different PNG bytes")

    def test_without_model(self):
        with tempfile.TemporaryDirectory() as scratch:
            run = os.path.join(scratch, "run")
            shutil.copytree(RUN, run)
            shutil.rmtree(os.path.join(run, "spec", "model"))
            code, printed, error, written = run_script(run, os.path.join(scratch, "out"),
                                                       "--only", "corners")
        print(f"\n  no model bench: exit {code}, {printed.strip()}", flush=True)
        self.assertEqual(code, 0, error)
        self.assertEqual(written, ["plot_corners.png"])
        self.assertNotIn("with the model", printed)


if __name__ == "__main__":
    unittest.main()
