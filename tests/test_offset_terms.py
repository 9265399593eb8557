"""Sense offset term tests"""

import csv
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "offset_terms.py"
SENSE_AMP = ROOT / "spice" / "sense_amp.sp"
sys.path.insert(0, str(ROOT / "benches"))

import offset_terms as terms  # noqa: E402

# The kit's mismatch constants (sg13g2_moslv_mismatch.lib), typed in
KIT_MISMATCH = """
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""

KIT_MODELS = pathlib.Path("/kit/ihp-sg13g2/libs.tech/ngspice/models")

LOG = """
run 17 input -1.20000 mV decision 0
offset_mv = -1.1953125
resolve_ps = 301.2
q_ps = 672.5
"""


def device(name, kind, width, length):
    return {"name": name, "kind": kind, "w": width, "l": length, "nodes": ("d", "g", "s", "b")}


class MismatchConstants(unittest.TestCase):

    def test_kit_constants(self):
        constants = terms.read_mismatch(KIT_MISMATCH)
        self.assertEqual(constants[("lv_nmos", "threshold")], 0.0039)
        self.assertEqual(constants[("lv_pmos", "mobility")], 0.0033)
        self.assertEqual(constants[("lv_pmos", "width")], 4e-9)
        self.assertEqual(constants[("lv_nmos", "length")], 2e-9)

    def test_missing_constant(self):
        text = KIT_MISMATCH.replace(".param sg13g2_lv_pmos_dl_mm      = 2e-9", "")
        with self.assertRaisesRegex(ValueError, "missing"):
            terms.read_mismatch(text)

    def test_garbled_constant(self):
        with self.assertRaises(ValueError):
            terms.read_mismatch(KIT_MISMATCH.replace("= 0.0039", "= 0.00x39"))

    def test_empty_file(self):
        with self.assertRaises(ValueError):
            terms.read_mismatch("")


class DeviceList(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.text = SENSE_AMP.read_text()

    def test_committed_amplifier(self):
        devices = terms.read_devices(self.text)
        kinds = [device["kind"] for device in devices]
        print(f"  {kinds.count('lv_nmos')} NMOS, {kinds.count('lv_pmos')} PMOS, "
              f"{kinds.count('cmim')} MIM", flush=True)
        self.assertEqual(kinds.count("cmim"), 2)
        self.assertGreaterEqual(kinds.count("lv_nmos") + kinds.count("lv_pmos"), 20)
        by_name = {device["name"]: device for device in devices}
        self.assertEqual((by_name["XMIN1"]["w"], by_name["XMIN1"]["l"]), (6.0, 0.3))
        self.assertEqual(by_name["XMIN1"]["nodes"], ("drain_bl", "BL", "tail", "VSS"))
        self.assertEqual(by_name["XMP2"]["kind"], "lv_pmos")

    def test_continuation_line_fails(self):
        text = self.text.replace("XMIN1 drain_bl BL tail VSS sg13_lv_nmos w=6u l=0.3u",
                                 "XMIN1 drain_bl BL tail VSS sg13_lv_nmos w=6u l=0.3u\n+ ng=2")
        self.assertNotEqual(text, self.text)
        with self.assertRaisesRegex(ValueError, "not understood"):
            terms.read_devices(text)

    def test_multiplier_fails(self):
        text = self.text.replace("w=6u l=0.3u", "w=3u l=0.3u m=2", 1)
        self.assertNotEqual(text, self.text)
        with self.assertRaises(ValueError):
            terms.read_devices(text)

    def test_missing_ends_fails(self):
        with self.assertRaisesRegex(ValueError, "ends"):
            terms.read_devices(self.text.replace(".ends sense_amp", ""))

    def test_missing_subcircuit_fails(self):
        with self.assertRaisesRegex(ValueError, "subcircuit"):
            terms.read_devices(self.text.replace(".subckt sense_amp", ".subckt other_amp"))

    def test_repeated_name_fails(self):
        text = self.text.replace("XMIN2 drain_blb", "XMIN1 drain_blb")
        with self.assertRaisesRegex(ValueError, "twice"):
            terms.read_devices(text)


class Arithmetic(unittest.TestCase):

    def setUp(self):
        self.constants = terms.read_mismatch(KIT_MISMATCH)

    # check one sigma of each term against Pelgrom figures worked by hand
    def test_threshold_sigma(self):
        nmos = device("XA", "lv_nmos", 6.0, 0.3)
        pmos = device("XB", "lv_pmos", 1.2, 0.3)
        self.assertAlmostEqual(terms.term_sigma(nmos, "threshold", self.constants), 2.9069e-3, delta=1e-6)
        self.assertAlmostEqual(terms.term_sigma(pmos, "threshold", self.constants), 3.6667e-3, delta=1e-6)

    def test_mobility_and_spreads(self):
        nmos = device("XA", "lv_nmos", 4.0, 0.4)
        self.assertAlmostEqual(terms.term_sigma(nmos, "mobility", self.constants), 0.005 / math.sqrt(1.6))
        self.assertEqual(terms.term_sigma(nmos, "width", self.constants), 4e-9)
        self.assertEqual(terms.term_sigma(nmos, "length", self.constants), 2e-9)

    def test_capacitor_sigma(self):
        capacitor = device("XC", "cmim", 4.2, 4.2)
        self.assertAlmostEqual(terms.term_sigma(capacitor, "capacitance", self.constants), 0.01 / 4.2)

    # take the central difference, both signs
    def test_share_known_answer(self):
        self.assertAlmostEqual(terms.share(3.0, -1.0, 2.0), 1.0)
        self.assertAlmostEqual(terms.share(-1.0, 3.0, 2.0), -1.0)
        self.assertAlmostEqual(terms.share(2.9, -2.9, 1.0), 2.9)

    def test_share_needs_positive_sigmas(self):
        with self.assertRaises(ValueError):
            terms.share(1.0, -1.0, 0)

    def test_root_sum(self):
        self.assertAlmostEqual(terms.root_sum([3.0, -4.0]), 5.0)
        self.assertEqual(terms.root_sum([]), 0.0)

    # rank the largest first, whatever the input order and sign
    def test_ranked_both_orders(self):
        small = ("XMN1", "threshold", 1.5)
        large = ("XMIN2", "threshold", -2.9)
        for order in ([small, large], [large, small]):
            self.assertEqual(terms.ranked(order), [large, small])

    def test_variance_shares(self):
        fractions = terms.variance_shares([("XA", "threshold", 3.0), ("XB", "length", -4.0)])
        self.assertAlmostEqual(fractions[("XA", "threshold")], 0.36)
        self.assertAlmostEqual(fractions[("XB", "length")], 0.64)

    def test_variance_shares_all_zero(self):
        with self.assertRaises(ValueError):
            terms.variance_shares([("XA", "threshold", 0.0)])

    # write the moved device lines
    def test_shifted_lines(self):
        nmos = device("XA", "lv_nmos", 6.0, 0.3)
        self.assertIn("shifted_lv_nmos w=6.0u l=0.3u dvt=0.0029", terms.shifted_line(nmos, "threshold", 0.0029))
        self.assertIn("dmu=0.9963", terms.shifted_line(nmos, "mobility", -0.0037))
        self.assertIn("dl=-2e-09", terms.shifted_line(nmos, "length", -2e-9))
        capacitor = {"name": "XC", "kind": "cmim", "w": 4.2, "l": 4.2, "nodes": ("p", "m")}
        self.assertTrue(terms.shifted_line(capacitor, "capacitance", 0.0024).endswith("scale=1.0024"))


class OffsetLog(unittest.TestCase):

    def test_offset_read(self):
        self.assertEqual(terms.read_offset(LOG), -1.1953125)

    def test_missing_offset_fails(self):
        with self.assertRaises(terms.SimulationFailed):
            terms.read_offset(LOG.replace("offset_mv = -1.1953125\n", ""))

    def test_second_offset_fails(self):
        with self.assertRaises(terms.SimulationFailed):
            terms.read_offset(LOG + "offset_mv = 2.0\n")

    def test_garbled_offset_fails(self):
        for garbled in ("offset_mv = -1.19x", "offset_mv = nan"):
            with self.assertRaises(terms.SimulationFailed):
                terms.read_offset(LOG.replace("offset_mv = -1.1953125", garbled))

    def test_bench_refusal_fails(self):
        with self.assertRaises(terms.SimulationFailed):
            terms.read_offset(LOG + "no offset: decision did not flip inside the range\n")

    def test_simulator_error_fails(self):
        for line in ("Error: no such vector v(xsa.latch_q)", "doAnalyses: TRAN:  Timestep too small"):
            with self.assertRaises(terms.SimulationFailed):
                terms.read_offset(line + "\n" + LOG)

    def test_deck_bisects_finer(self):
        deck = terms.build_deck("ss", SENSE_AMP.read_text(), KIT_MODELS, terms.BENCH.read_text())
        self.assertIn("let resolution = 2e-7", deck)
        self.assertNotIn("let resolution = 2e-5", deck)
        self.assertIn(".subckt precharge", deck)
        self.assertIn(".subckt write_driver", deck)
        self.assertIn(".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss", deck)
        self.assertIn(".param vdd=1.08", deck)

    def test_bench_without_loop_fails(self):
        bench = terms.BENCH.read_text().replace("let resolution = 2e-5", "let resolution = 3e-5")
        with self.assertRaisesRegex(ValueError, "bisection"):
            terms.build_deck("tt", SENSE_AMP.read_text(), KIT_MODELS, bench)


class Command(unittest.TestCase):
    """Short runs of the script itself through ngspice."""

    @classmethod
    def setUpClass(cls):
        if not os.environ.get("PDK_ROOT"):
            raise AssertionError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not on the path")
        cls.work = pathlib.Path(tempfile.mkdtemp(prefix="offset_terms_"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    def run_script(self, name, *arguments):
        print(f"  running {name}", flush=True)
        result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(self.work / name), *arguments],
                                capture_output=True, text=True)
        print("\n".join("    " + line for line in result.stdout.splitlines()[-4:]), flush=True)
        return result

    # expect each input threshold back as one sigma at the input, with opposite signs
    def test_input_pair_threshold(self):
        result = self.run_script("input_pair", "--device", "XMIN1", "--device", "XMIN2",
                                 "--term", "threshold", "-j", "3")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.work / "input_pair" / "tt" / "terms.csv") as handle:
            rows = {row["device"]: float(row["shift_mv"]) for row in csv.DictReader(handle)}
        sigma = 3.9 / math.sqrt(6 * 0.3)
        self.assertAlmostEqual(rows["XMIN1"], sigma, delta=0.1 * sigma)
        self.assertAlmostEqual(rows["XMIN2"], -sigma, delta=0.1 * sigma)
        self.assertIn("offset_sigma_estimate_mv", result.stdout)

    # fail on a term moved past the bisection range, which gives no offset
    def test_offset_out_of_range(self):
        result = self.run_script("out_of_range", "--device", "XMIN1", "--term", "threshold",
                                 "--sigmas", "40", "-j", "2")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("gave no offset", result.stderr)

    # fail on a netlist that ngspice cannot load
    def test_simulation_error(self):
        amp = self.work / "broken_amp.sp"
        amp.write_text(".include /nonexistent/models.lib\n" + SENSE_AMP.read_text())
        result = self.run_script("broken", "--amp", str(amp), "--device", "XCD1", "-j", "2")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("gave no offset", result.stderr)

    # fail on a garbled or missing netlist before any run
    def test_garbled_netlist(self):
        amp = self.work / "garbled_amp.sp"
        amp.write_text(SENSE_AMP.read_text().replace("w=6u l=0.3u", "w=6u l=0.3u ng=2", 1))
        result = self.run_script("garbled", "--amp", str(amp))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not understood", result.stderr)

    def test_missing_netlist(self):
        result = self.run_script("missing", "--amp", str(self.work / "no_such_amp.sp"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_unknown_device(self):
        result = self.run_script("unknown", "--device", "XNOPE")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such device", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
