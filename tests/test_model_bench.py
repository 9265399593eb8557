"""Model bench measurements"""

import math
import os
import pathlib
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_benches as plan  # noqa: E402
import model  # noqa: E402
import waveforms  # noqa: E402

VDD = 1.2
KIT_CONSTANTS = {
    ("lv_nmos", "delvto"): 0.0039, ("lv_nmos", "factuo"): 0.005, ("lv_nmos", "dw"): 4e-9, ("lv_nmos", "dl"): 2e-9,
    ("lv_pmos", "delvto"): 0.0022, ("lv_pmos", "factuo"): 0.0033, ("lv_pmos", "dw"): 4e-9, ("lv_pmos", "dl"): 2e-9,
}


def single(name, kind, width, length):
    return model.Device(kind, width, length, (model.Mos(name, kind, "d", "g", "s", width, length, 1),))


def ramp(time, start, stop, low, high):
    return numpy.interp(time, [start, stop], [low, high])


def column_waves(read_current=50e-6, capacitance=40e-15, wordline_at=5.6e-9, sae_at=5.9e-9):
    """Two clock edges at 0.45 and 5.45 ns, the wordline and SAE crossing half supply at the given times,
    and BL falling at I/C from the wordline to SAE."""
    time = numpy.arange(0, 8e-9, 1e-12)
    clock = numpy.where((time > 0.45e-9) & (time < 1.5e-9), VDD, 0.0) + numpy.where(time > 5.45e-9, VDD, 0.0)
    clock = numpy.minimum(clock, VDD)
    current = numpy.where((time >= wordline_at) & (time <= sae_at), read_current, 0.0)
    charge = numpy.cumsum(current) * 1e-12
    waves = {
        "time": time,
        "v(clk)": clock,
        "v(wl0)": ramp(time, wordline_at - 50e-12, wordline_at + 50e-12, 0, VDD),
        "v(sae)": ramp(time, sae_at - 50e-12, sae_at + 50e-12, 0, VDD),
        "v(bl0)": VDD - charge / capacitance,
        "v(blb0)": numpy.full(time.size, VDD),
        "i(vread)": current,
    }
    for name, one in plan.split_storage().items():
        waves[name] = numpy.full(time.size, VDD * one)
    return waves


class ColumnFigures(unittest.TestCase):
    def test_known_answer(self):
        figures = model.column_figures(column_waves(), VDD)
        self.assertAlmostEqual(figures["row_ns"], 0.15, delta=0.002)
        self.assertAlmostEqual(figures["sae_ns"], 0.45, delta=0.002)
        self.assertAlmostEqual(figures["read_current_ua"], 50.0, delta=0.5)
        self.assertAlmostEqual(figures["bitline_ff"], 40.0, delta=0.5)
        self.assertAlmostEqual(figures["column_split_mv"], 50e-6 * 0.3e-9 / 40e-15 * 1e3, delta=5)

    def test_sense_before_wordline_fails(self):
        with self.assertRaises(model.BenchError):
            model.column_figures(column_waves(wordline_at=5.9e-9, sae_at=5.6e-9), VDD)

    def test_missing_vector_fails(self):
        waves = column_waves()
        del waves["i(vread)"]
        with self.assertRaises(waveforms.MeasurementError):
            model.column_figures(waves, VDD)

    def test_cell_off_its_rail_fails(self):
        waves = column_waves()
        waves["v(xr0c0.q)"] = numpy.full(waves["time"].size, VDD / 2)
        with self.assertRaises(waveforms.MeasurementError):
            model.column_figures(waves, VDD)


class StandbyFigures(unittest.TestCase):
    def waves(self, cell=1e-9, column=3e-9, periphery=50e-9):
        time = numpy.linspace(0, 30e-9, 3001)
        return {
            "time": time,
            "i(vcell)": numpy.full(time.size, -cell / 2),
            "i(vcellbl)": numpy.full(time.size, -cell / 2),
            "i(vcolumn)": numpy.full(time.size, -column),
            "i(vperiphery)": numpy.full(time.size, -periphery),
            "v(xcell.q)": numpy.zeros(time.size),
            "v(xcell.qb)": numpy.full(time.size, VDD),
        }

    def test_known_answer(self):
        figures = model.standby_figures(self.waves(), VDD)
        self.assertAlmostEqual(figures["cell_leak_na"], 1.0, places=6)
        self.assertAlmostEqual(figures["column_leak_na"], 3.0, places=6)
        self.assertAlmostEqual(figures["periphery_leak_na"], 50.0, places=6)

    def test_current_of_the_wrong_sign_fails(self):
        with self.assertRaises(model.BenchError):
            model.standby_figures(self.waves(column=-3e-9), VDD)

    def test_short_waveform_fails(self):
        waves = self.waves()
        keep = waves["time"] <= 20e-9
        with self.assertRaises(model.BenchError):
            model.standby_figures({name: values[keep] for name, values in waves.items()}, VDD)


class Sensitivities(unittest.TestCase):
    def test_term_sigmas_of_the_pull_down(self):
        self.assertAlmostEqual(model.term_sigma(KIT_CONSTANTS, "lv_nmos", 0.4, 0.13, "threshold"), 0.0171, places=4)
        self.assertAlmostEqual(model.term_sigma(KIT_CONSTANTS, "lv_nmos", 0.4, 0.13, "mobility"), 0.0219, places=4)
        self.assertEqual(model.term_sigma(KIT_CONSTANTS, "lv_pmos", 0.15, 0.25, "width"), 4e-9)
        self.assertAlmostEqual(model.term_sigma(KIT_CONSTANTS, "lv_pmos", 0.15, 0.25, "threshold"), 0.01136, places=5)

    def test_alter_lines_move_and_restore(self):
        devices = {"XM5": single("XM5", "lv_nmos", 0.2, 0.13), "XMP1": single("XMP1", "lv_pmos", 1.2, 0.3)}
        apply, undo = model.alter_lines("xcell", devices["XM5"], "width", 4e-9)
        self.assertEqual(apply, ["alter n.xcell.xm5.nsg13_lv_nmos w = 2.04e-07"])
        self.assertEqual(undo, ["alter n.xcell.xm5.nsg13_lv_nmos w = 2e-07"])
        apply, undo = model.alter_lines("xsa", devices["XMP1"], "mobility", -0.003)
        self.assertEqual(apply, ["alter n.xsa.xmp1.nsg13_lv_pmos factuo = 0.997"])

    def test_central_shares_are_half_the_difference(self):
        moves = model.perturbations({"XM1": single("XM1", "lv_nmos", 0.4, 0.13)}, ["XM1"], KIT_CONSTANTS)
        results = {"nominal": 200.0}
        for label, *_rest in moves[1:]:
            results[label] = 206.0 if label.endswith("_up") else 190.0
        shares = model.central_shares(results, moves)
        self.assertEqual(len(shares), 4)
        self.assertEqual(shares[("XM1", "threshold")], 8.0)

        # a falling margin gives a negative share, in either order of the two moves
        swapped = {label: (400.0 - value if label != "nominal" else value) for label, value in results.items()}
        self.assertEqual(model.central_shares(swapped, moves)[("XM1", "threshold")], -8.0)

    def test_missing_move_fails(self):
        moves = model.perturbations({"XM1": single("XM1", "lv_nmos", 0.4, 0.13)}, ["XM1"], KIT_CONSTANTS)
        with self.assertRaises(model.BenchError):
            model.central_shares({"nominal": 1.0}, moves)

    def test_root_sum(self):
        self.assertAlmostEqual(model.root_sum([3.0, -4.0]), 5.0)

    def test_unknown_device_fails(self):
        with self.assertRaises(model.BenchError):
            model.perturbations({"XM1": single("XM1", "lv_nmos", 0.4, 0.13)}, ["XM7"], KIT_CONSTANTS)


class NetlistAndKit(unittest.TestCase):
    def test_devices_of_one_subcircuit(self):
        text = "\n".join([
            ".subckt other A B", "XM1 a b c d sg13_lv_nmos w=9u l=9u", ".ends other",
            ".subckt bitcell BL BLB WL VDD VNW VSS",
            "XM1 q qb VSS VSS sg13_lv_nmos w=0.40u l=0.13u",
            "XM3 q qb VDD VNW sg13_lv_pmos w=0.15u l=0.25u", ".ends bitcell"])
        devices = model.subcircuit_devices(text, "bitcell")
        self.assertEqual(sorted(devices), ["XM1", "XM3"])
        self.assertEqual(devices["XM1"][:3], ("lv_nmos", 0.4, 0.13))
        self.assertEqual(devices["XM3"][:3], ("lv_pmos", 0.15, 0.25))
        self.assertEqual(devices["XM3"].fingers[0].gate, "qb")

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(model.BenchError):
            model.subcircuit_devices(".subckt other A\n.ends other\n", "bitcell")

    def test_kit_constants_read(self):
        constants = model.mismatch_constants(os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.assertEqual(constants[("lv_nmos", "delvto")], 0.0039)
        self.assertEqual(constants[("lv_pmos", "dl")], 2e-9)

    def test_wrong_kit_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.BenchError):
                model.mismatch_constants(pathlib.Path(folder) / "nokit")


class ExtractedAmplifier(unittest.TestCase):
    def setUp(self):
        self.text = (ROOT / "tests" / "cases" / "sense_amp_extracted.spice").read_text()

    def devices(self, text=None):
        return model.devices_by_nets(text or self.text, "sense_amp", model.AMP_DEVICES)

    def test_fingers_grouped_and_dummies_left_out(self):
        devices = self.devices()
        self.assertEqual([mos.name for mos in devices["XMIN1"].fingers], ["X0", "X1"])
        self.assertEqual(devices["XMIN1"][:3], ("lv_nmos", 6.0, 0.3))
        self.assertEqual([mos.name for mos in devices["XMN1"].fingers], ["X7", "X8"])
        self.assertEqual(devices["XMN1"].width, 4.0)
        self.assertEqual([mos.name for mos in devices["XMR3"].fingers], ["X15"])
        self.assertEqual(devices["XMB1P"][:3], ("lv_pmos", 0.6, 0.25))

    def test_lines_in_either_order(self):
        lines = self.text.splitlines()
        joined = []
        for line in lines[2:-1]:
            if line.startswith("+"):
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        reversed_text = "\n".join(lines[:2] + joined[::-1] + lines[-1:])
        self.assertEqual(self.devices(reversed_text), self.devices())

    def test_schematic_devices_found_by_their_nets(self):
        devices = self.devices((ROOT / "spice" / "sense_amp.sp").read_text())
        for name, device in devices.items():
            self.assertEqual([mos.name for mos in device.fingers], [name])
        self.assertEqual(devices["XMIN1"][:3], ("lv_nmos", 6.0, 0.3))
        self.assertEqual(devices["XMB1N"][:3], ("lv_nmos", 0.15, 0.13))

    def test_missing_device_fails(self):
        text = self.text.replace("X18 VDD out_bl sense_bl", "X18 VDD out_blb sense_bl")
        with self.assertRaises(model.BenchError):
            self.devices(text)

    def test_fingers_of_unequal_length_fail(self):
        text = self.text.replace("X1 drain_bl BL tail VSS sg13_lv_nmos ad=0.9p pd=6.6u as=0.51p ps=3.34u w=3u l=0.3u",
                                 "X1 drain_bl BL tail VSS sg13_lv_nmos ad=0.9p pd=6.6u as=0.51p ps=3.34u w=3u l=0.35u")
        with self.assertRaises(model.BenchError):
            self.devices(text)

    def test_every_finger_moves_by_the_whole_device(self):
        device = self.devices()["XMIN1"]
        sigma = model.term_sigma(KIT_CONSTANTS, device.kind, device.width, device.length, "threshold")
        self.assertAlmostEqual(sigma, 0.0039 / math.sqrt(1.8), places=9)
        apply, undo = model.alter_lines("xsa", device, "threshold", sigma)
        self.assertEqual(apply, ["alter n.xsa.x0.nsg13_lv_nmos delvto = 0.00290689",
                                 "alter n.xsa.x1.nsg13_lv_nmos delvto = 0.00290689"])
        self.assertEqual(undo, ["alter n.xsa.x0.nsg13_lv_nmos delvto = 0", "alter n.xsa.x1.nsg13_lv_nmos delvto = 0"])

        # the device's W moves by 4 nm, 2 nm on each of two equal fingers
        apply, undo = model.alter_lines("xsa", device, "width", 4e-9)
        self.assertEqual(apply, ["alter n.xsa.x0.nsg13_lv_nmos w = 3.002e-06",
                                 "alter n.xsa.x1.nsg13_lv_nmos w = 3.002e-06"])
        self.assertEqual(undo, ["alter n.xsa.x0.nsg13_lv_nmos w = 3e-06", "alter n.xsa.x1.nsg13_lv_nmos w = 3e-06"])
        apply, _ = model.alter_lines("xsa", device, "length", 2e-9)
        self.assertEqual(apply, ["alter n.xsa.x0.nsg13_lv_nmos l = 3.02e-07",
                                 "alter n.xsa.x1.nsg13_lv_nmos l = 3.02e-07"])

    def test_multiplier_counts_in_the_width(self):
        text = ".subckt sense_amp BL BLB SAE Q VDD VSS\nX0 drain_bl BL tail VSS sg13_lv_nmos w=1.5u l=0.3u m=4\n.ends\n"
        devices = model.devices_by_nets(text, "sense_amp", {"XMIN1": model.AMP_DEVICES["XMIN1"]})
        self.assertEqual(devices["XMIN1"].width, 6.0)

    def test_spice_numbers(self):
        self.assertAlmostEqual(model.spice_number("0.4u"), 4e-7, places=15)
        self.assertAlmostEqual(model.spice_number("86.49999f"), 86.49999e-15, places=22)
        self.assertAlmostEqual(model.spice_number("4e-07"), 4e-7, places=15)
        self.assertAlmostEqual(model.spice_number("1meg"), 1e6)
        with self.assertRaises(model.BenchError):
            model.spice_number("u0.4")


class WriteSides(unittest.TestCase):
    devices = {"XM5": single("XM5", "lv_nmos", 0.2, 0.13), "XM6": single("XM6", "lv_nmos", 0.2, 0.13)}

    def flips(self, moves, nominal=(440.0, 440.0), bl_share=20.0, blb_share=20.0, starts=(VDD, VDD)):
        """The BL side moved by XM5's threshold alone, the BLB side by XM6's alone."""
        flips = {}
        for label, device, term, sign, _ in moves:
            bl, blb = nominal
            if term == "threshold" and device == "XM5":
                bl -= sign * bl_share
            if term == "threshold" and device == "XM6":
                blb -= sign * blb_share
            flips[label] = [bl, blb, *starts]
        return flips

    def moves(self):
        return model.perturbations(self.devices, ["XM5", "XM6"], KIT_CONSTANTS)

    def test_independent_sides_of_equal_nominal(self):
        figures, _ = model.write_figures(self.flips(self.moves()), self.moves(), VDD)
        self.assertEqual(figures["write_bl_sigma_mv"], 20.0)
        self.assertEqual(figures["write_blb_sigma_mv"], 20.0)
        self.assertAlmostEqual(figures["write_min_sigma_mv"], 20.0 * math.sqrt(1 - 1 / math.pi), places=6)

    def test_model_takes_the_smaller_margin_in_sigma_in_either_order(self):
        moves = self.moves()
        figures, _ = model.write_figures(self.flips(moves, nominal=(300.0, 440.0), blb_share=25.0), moves, VDD)
        self.assertEqual((figures["write_mv"], figures["write_sigma_mv"]), (300.0, 20.0))
        figures, _ = model.write_figures(self.flips(moves, nominal=(440.0, 300.0), bl_share=25.0), moves, VDD)
        self.assertEqual((figures["write_mv"], figures["write_sigma_mv"]), (300.0, 20.0))

        # a smaller flip voltage with a smaller sigma can still be the larger margin
        figures, _ = model.write_figures(self.flips(moves, nominal=(300.0, 440.0), bl_share=10.0, blb_share=40.0),
                                         moves, VDD)
        self.assertEqual((figures["write_mv"], figures["write_sigma_mv"]), (440.0, 40.0))

    def test_never_flipped_fails(self):
        moves = self.moves()
        flips = self.flips(moves)
        flips["xm6_threshold_up"][1] = -1000.0
        with self.assertRaises(model.BenchError):
            model.write_figures(flips, moves, VDD)

    def test_storage_off_its_rail_fails(self):
        moves = self.moves()
        with self.assertRaises(model.BenchError):
            model.write_figures(self.flips(moves, starts=(VDD, 0.5)), moves, VDD)

    def test_missing_move_fails(self):
        moves = self.moves()
        flips = self.flips(moves)
        del flips["xm5_width_down"]
        with self.assertRaises(model.BenchError):
            model.write_figures(flips, moves, VDD)

    def test_smaller_of_two(self):
        # equal and independent: the mean falls by sigma over the root of pi
        mean, sigma = model.smaller_of_two(400.0, 20.0, 400.0, 20.0, 20.0 * math.sqrt(2))
        self.assertAlmostEqual(mean, 400.0 - 20.0 / math.sqrt(math.pi), places=6)
        self.assertAlmostEqual(sigma, 20.0 * math.sqrt(1 - 1 / math.pi), places=6)

        # far apart: the lower one, in either order
        for order in ((100.0, 10.0, 400.0, 30.0), (400.0, 30.0, 100.0, 10.0)):
            mean, sigma = model.smaller_of_two(*order, math.hypot(10.0, 30.0))
            self.assertAlmostEqual(mean, 100.0, places=6)
            self.assertAlmostEqual(sigma, 10.0, places=6)

        # moving together: the lower one
        self.assertEqual(model.smaller_of_two(300.0, 20.0, 310.0, 20.0, 0.0), (300.0, 20.0))
        self.assertEqual(model.smaller_of_two(310.0, 25.0, 300.0, 20.0, 0.0), (300.0, 20.0))
        with self.assertRaises(model.BenchError):
            model.smaller_of_two(300.0, -1.0, 300.0, 20.0, 10.0)

    def test_deck_ramps_match_the_bench(self):
        deck = (ROOT / "benches" / "write_margin.sp").read_text()
        self.assertIn(f"tran 50p {model.WRITE_STOP_NS:g}n", deck)
        self.assertIn(f"at={model.WRITE_BL_START_NS:g}n", deck)
        self.assertIn(f"at={model.WRITE_BLB_START_NS:g}n", deck)
        circuit = model.write_circuit()
        self.assertIn("Vblb blbdrive", circuit)
        self.assertNotIn(".control", circuit)
        control = model.write_control(self.moves()[:2], self.devices)
        self.assertIn("alter n.xcell.xm5.nsg13_lv_nmos delvto", control)
        self.assertEqual(control.count(f"tran 50p {model.WRITE_STOP_NS:g}n"), 2)


class LogsAndModel(unittest.TestCase):
    def test_tagged_values(self):
        text = "offset nominal 0.125\nread nominal 60.0 0.13\nnoise\noffset xmn1_threshold_up 3.4\n"
        self.assertEqual(model.tagged_values(text, "offset"), {"nominal": [0.125], "xmn1_threshold_up": [3.4]})
        self.assertEqual(model.tagged_values(text, "read", 2), {"nominal": [60.0, 0.13]})

    def test_garbled_tagged_value_fails(self):
        with self.assertRaises(model.BenchError):
            model.tagged_values("offset nominal 1.2.3\n", "offset")

    def model_output(self, **changes):
        figures = {"simulated_access_ns": "1.25", "read_errors": "0", "access_ns": "1.2", "read_margin_sigma": "15",
                   "write_margin_sigma": "20", "sense_margin_sigma": "17", "yield_pct": "100",
                   "leakage_na_per_bit": "0.1", "split_mv": "250", "cell_failure": "1e-12",
                   "column_failure": "1e-15", "resolve_ns": "0.3"}
        figures.update(changes)
        lines = [f"model: {name} = {value}" for name, value in figures.items() if value is not None]
        return "VCD info: nothing\n" + "\n".join(lines) + "\n"

    def test_model_figures_read(self):
        figures = model.model_figures(self.model_output())
        self.assertEqual(figures["simulated_access_ns"], 1.25)
        self.assertEqual(figures["sense_margin_sigma"], 17.0)

    def test_missing_model_figure_fails(self):
        with self.assertRaises(model.BenchError):
            model.model_figures(self.model_output(yield_pct=None))

    def test_garbled_model_figure_fails(self):
        with self.assertRaises(model.BenchError):
            model.model_figures(self.model_output(access_ns="fast"))

    def test_model_read_errors_fail(self):
        with self.assertRaises(model.BenchError):
            model.model_figures(self.model_output(read_errors="2"))

    def test_failing_ppm(self):
        self.assertAlmostEqual(model.failing_ppm(1e-9, 0.0), 256e-3, places=6)
        self.assertAlmostEqual(model.failing_ppm(0.0, 1e-8), 16e-2, places=6)
        with self.assertRaises(model.BenchError):
            model.failing_ppm(-1e-9, 0.0)

    def test_parameter_file_needs_every_value(self):
        values = {name: 1.0 for name in model.PARAMETER_ORDER}
        text = model.parameter_text("tt", 1.2, values)
        self.assertIn("corner tt\n", text)
        self.assertIn("bitline_ff 1\n", text)
        del values["bitline_ff"]
        with self.assertRaises(model.BenchError):
            model.parameter_text("tt", 1.2, values)

    def test_unknown_option_fails(self):
        self.assertEqual(model.main(["model.py", "--margin"]), 2)

    def test_not_run_by_signoff_fails(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        try:
            with self.assertRaises(model.BenchError):
                model.environment()
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
