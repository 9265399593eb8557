"""Sense offset bisection tests"""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "sense_offset.sp")
SENSE_AMP = os.path.join(ROOT, "spice", "sense_amp.sp")
COLUMN_BLOCKS = [os.path.join(ROOT, "spice", name) for name in ("precharge.sp", "write_driver.sp")]
DUT_LINE = "XSA BL BLB SAE Q VDD 0 sense_amp"

# Tolerance of a planted offset against the unplanted one, in mV
TOLERANCE_MV = 2.0


def kit_header(pdk_root):
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    stdcells = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
    return "\n".join([
        ".lib %s mos_tt" % os.path.join(models, "cornerMOSlv.lib"),
        ".lib %s cap_typ" % os.path.join(models, "cornerCAP.lib"),
        ".temp 27",
        ".param vdd=1.2",
        '.include "%s"' % stdcells,
        '.include "%s"' % SENSE_AMP,
    ] + ['.include "%s"' % path for path in COLUMN_BLOCKS]) + "\n"


def plant(body, offset_mv):
    """Put a DC source in series with the BL input, so the decision flips offset_mv later."""
    if DUT_LINE not in body:
        raise AssertionError("bench has no line '%s'" % DUT_LINE)
    planted = "XSA bl_planted BLB SAE Q VDD 0 sense_amp\nVPLANT bl_planted BL dc %gm" % -offset_mv
    return body.replace(DUT_LINE, planted)


class SenseOffsetBisection(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.pdk_root = os.environ.get("PDK_ROOT", "")
        spiceinit = os.path.join(cls.pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(spiceinit):
            raise AssertionError("kit start-up file not found: %s (set PDK_ROOT)" % spiceinit)
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not on the path")
        with open(DECK) as handle:
            lines = handle.read().splitlines(True)
        cls.title = lines[0]
        cls.body = "".join(lines[1:])
        cls.work = tempfile.mkdtemp(prefix="sense_offset_")
        with open(spiceinit) as handle:
            init = handle.read()
        with open(os.path.join(cls.work, ".spiceinit"), "w") as handle:
            handle.write(init + "\nset num_threads=1\n")
        cls.header = kit_header(cls.pdk_root)
        cls._reference = None

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    def simulate(self, name, body):
        """Run one deck and return the values it printed as 'name = number'."""
        path = os.path.join(self.work, name + ".sp")
        with open(path, "w") as handle:
            handle.write(self.title + self.header + body)
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=self.pdk_root)
        print("  running %s" % name, flush=True)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.work, env=environment,
                                capture_output=True, text=True, timeout=600)
        figures = {}
        for line in result.stdout.splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
        return figures

    def offset(self, figures):
        values = figures.get("offset_mv", [])
        self.assertEqual(len(values), 1, "expected exactly one offset_mv, got %s" % values)
        return values[0]

    def reference(self):
        if self._reference is None:
            type(self)._reference = self.offset(self.simulate("unplanted", self.body))
            print("  unplanted offset %.2f mV" % self._reference, flush=True)
        return self._reference

    # compare planted offsets of both signs with the unplanted circuit
    def test_positive_plant(self):
        found = self.offset(self.simulate("plant_plus_20", plant(self.body, 20)))
        print("  +20 mV planted, found %.2f mV" % found, flush=True)
        self.assertAlmostEqual(found - self.reference(), 20, delta=TOLERANCE_MV)

    def test_negative_plant(self):
        found = self.offset(self.simulate("plant_minus_35", plant(self.body, -35)))
        print("  -35 mV planted, found %.2f mV" % found, flush=True)
        self.assertAlmostEqual(found - self.reference(), -35, delta=TOLERANCE_MV)

    def test_timing_printed(self):
        figures = self.simulate("timing", self.body)
        for name in ("resolve_ps", "q_ps"):
            self.assertEqual(len(figures.get(name, [])), 1, name)
            self.assertGreater(figures[name][0], 10, name)
        self.assertLess(figures["resolve_ps"][0], figures["q_ps"][0])

    # a range without a flip must print nothing, for either sign
    def test_no_flip_above_range(self):
        figures = self.simulate("plant_plus_100", plant(self.body, 100))
        self.assertNotIn("offset_mv", figures)

    def test_no_flip_below_range(self):
        figures = self.simulate("plant_minus_100", plant(self.body, -100))
        self.assertNotIn("offset_mv", figures)

    # a latch left at its midpoint must print nothing
    def test_latch_without_initial_state(self):
        body = re.sub(r"^\.ic .*$", "", self.body, flags=re.M)
        self.assertNotEqual(body, self.body, "bench has no .ic line")
        body = body.replace(DUT_LINE, DUT_LINE + "\n.nodeset v(xsa.latch_q)={vdd/2} v(xsa.latch_qb)={vdd/2}")
        figures = self.simulate("no_initial_state", body)
        self.assertNotIn("offset_mv", figures)

    # a line that droops after precharge must print nothing
    def test_leaking_line(self):
        self.assertIn(DUT_LINE, self.body)
        body = self.body.replace(DUT_LINE, DUT_LINE + "\nRLEAK BL 0 3meg")
        figures = self.simulate("leaking_line", body)
        self.assertNotIn("offset_mv", figures)

    # a step left unresolved closes the bisection on itself
    def test_unresolved_step_taken_as_trip_point(self):
        self.assertEqual(self.body.count("meas tran apart_late find apart at=4.2n"), 1)
        body = self.body.replace("meas tran apart_late find apart at=4.2n", "meas tran apart_late find apart at=1.9n")
        path = os.path.join(self.work, "early_window.sp")
        with open(path, "w") as handle:
            handle.write(self.title + self.header + body)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.work, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=self.pdk_root), timeout=600)
        print("  running early_window", flush=True)
        self.assertIn("unresolved at the end of the window", result.stdout)
        found = [float(value) for value in re.findall(r"^offset_mv = (\S+)$", result.stdout, re.M)]
        self.assertEqual(len(found), 1, result.stdout[-2000:])
        print("  window 1 ns after SAE, trip point taken at %.2f mV" % found[0], flush=True)
        self.assertAlmostEqual(found[0], self.reference(), delta=0.5)

    # an amplifier that never decides must print nothing
    def test_no_sense_enable(self):
        line = "VSAE sae_in 0 pulse(0 {vdd} 0.8n 100p 100p 5n 10n)"
        self.assertIn(line, self.body)
        figures = self.simulate("no_sense_enable", self.body.replace(line, "VSAE sae_in 0 0"))
        self.assertNotIn("offset_mv", figures)

    # a deck that cannot run must print nothing
    def test_missing_sense_amp(self):
        figures = self.simulate("missing_cell", self.body.replace("sense_amp", "sense_amp_missing"))
        self.assertNotIn("offset_mv", figures)


if __name__ == "__main__":
    unittest.main(verbosity=2)
