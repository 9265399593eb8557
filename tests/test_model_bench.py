"""Model bench measurements"""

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
        apply, undo = model.alter_lines("xcell", "XM5", "lv_nmos", 0.2, 0.13, "width", 4e-9)
        self.assertEqual(apply, ["alter n.xcell.xm5.nsg13_lv_nmos w = 2.04e-07"])
        self.assertEqual(undo, ["alter n.xcell.xm5.nsg13_lv_nmos w = 2e-07"])
        apply, undo = model.alter_lines("xsa", "XMP1", "lv_pmos", 1.2, 0.3, "mobility", -0.003)
        self.assertEqual(apply, ["alter n.xsa.xmp1.nsg13_lv_pmos factuo = 0.997"])

    def test_central_shares_are_half_the_difference(self):
        moves = model.perturbations({"XM1": ("lv_nmos", 0.4, 0.13)}, ["XM1"], KIT_CONSTANTS)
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
        moves = model.perturbations({"XM1": ("lv_nmos", 0.4, 0.13)}, ["XM1"], KIT_CONSTANTS)
        with self.assertRaises(model.BenchError):
            model.central_shares({"nominal": 1.0}, moves)

    def test_root_sum(self):
        self.assertAlmostEqual(model.root_sum([3.0, -4.0]), 5.0)

    def test_unknown_device_fails(self):
        with self.assertRaises(model.BenchError):
            model.perturbations({"XM1": ("lv_nmos", 0.4, 0.13)}, ["XM7"], KIT_CONSTANTS)


class NetlistAndKit(unittest.TestCase):
    def test_devices_of_one_subcircuit(self):
        text = "\n".join([
            ".subckt other A B", "XM1 a b c d sg13_lv_nmos w=9u l=9u", ".ends other",
            ".subckt bitcell BL BLB WL VDD VNW VSS",
            "XM1 q qb VSS VSS sg13_lv_nmos w=0.40u l=0.13u",
            "XM3 q qb VDD VNW sg13_lv_pmos w=0.15u l=0.25u", ".ends bitcell"])
        devices = model.subcircuit_devices(text, "bitcell")
        self.assertEqual(devices, {"XM1": ("lv_nmos", 0.4, 0.13), "XM3": ("lv_pmos", 0.15, 0.25)})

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

    def test_not_run_by_signoff_fails(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        try:
            with self.assertRaises(model.BenchError):
                model.environment()
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
