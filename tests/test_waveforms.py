"""Whole-macro waveform figures"""

import pathlib
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import make_benches as plan  # noqa: E402
import waveforms  # noqa: E402

VDD = 1.2
NS = 1e-9
STEP = 10e-12


def ramp(time, start, stop, begin, end, width=0.1 * NS):
    """A level moving from begin to end, centred on start, held until stop."""
    rising = numpy.clip((time - (start - width / 2)) / width, 0, 1)
    values = begin + (end - begin) * rising
    if stop is not None:
        back = numpy.clip((time - (stop - width / 2)) / width, 0, 1)
        values = values + (begin - end) * back
    return values


class Pattern:
    """Synthetic waveforms of a clean run of the checkerboard pattern."""

    def __init__(self, access_ns=1.0, slow_bit=None, slow_ns=None, split_v=0.12,
                 pattern=None, start_q=plan.START_Q, start_levels=None, end_levels=None):
        self.pattern = pattern or plan.CHECKERBOARD
        self.stop = plan.edge_ns(len(self.pattern)) * NS
        self.time = numpy.arange(0, self.stop + STEP / 2, STEP)
        self.edges = [plan.edge_ns(cycle) * NS for cycle in range(len(self.pattern))]
        half = plan.PERIOD_NS / 2 * NS
        time = self.time
        waves = {"time": time}
        waves["v(clk)"] = sum(ramp(time, edge, edge + half, 0, VDD) for edge in self.edges)
        waves["v(xmacro.pch_b)"] = sum(ramp(time, edge + 0.1 * NS, edge + half + 0.6 * NS, 0, VDD)
                                       for edge in self.edges)
        waves["v(xmacro.wde)"] = sum(
            ramp(time, edge + 0.3 * NS, edge + half, 0, VDD)
            for edge, cycle in zip(self.edges, self.pattern) if cycle[0] != "read")
        waves["v(xmacro.sae)"] = sum(
            ramp(time, edge + 0.9 * NS, edge + half, 0, VDD)
            for edge, cycle in zip(self.edges, self.pattern) if cycle[0] == "read")
        for row in sorted({row for _, row, _ in self.pattern}):
            waves[f"v(xmacro.wl{row})"] = sum(
                ramp(time, edge + 0.4 * NS, edge + half + 0.3 * NS, 0, VDD)
                for edge, cycle in zip(self.edges, self.pattern) if cycle[1] == row)
        state = start_q
        q = {bit: numpy.full(time.shape, VDD * ((state >> bit) & 1)) for bit in range(plan.BITS)}
        line = {bit: numpy.full(time.shape, VDD) for bit in range(plan.BITS)}
        line_b = {bit: numpy.full(time.shape, VDD) for bit in range(plan.BITS)}
        for edge, (operation, _, word) in zip(self.edges, self.pattern):
            if operation != "read":
                continue
            for bit in range(plan.BITS):
                new = (word >> bit) & 1
                old = (state >> bit) & 1
                delay = slow_ns if bit == slow_bit else access_ns
                if new != old:
                    q[bit] = q[bit] + ramp(time, edge + delay * NS, None, 0, VDD * (new - old))
                droop = ramp(time, edge + 0.9 * NS, edge + half + 0.6 * NS, 0, -split_v,
                             width=1.8 * NS)
                if new:
                    line_b[bit] = line_b[bit] + droop
                else:
                    line[bit] = line[bit] + droop
            state = word
        for bit in range(plan.BITS):
            waves[f"v(q{bit})"] = q[bit]
            waves[f"v(xmacro.bl{bit})"] = line[bit]
            waves[f"v(xmacro.blb{bit})"] = line_b[bit]
        start_levels = start_levels or plan.expected_storage()
        waves.update(storage(time, start_levels))
        # a storage node whose end level differs from its start changes in the middle of the run
        for name, one in (end_levels or {}).items():
            waves[name] = waves[name] + ramp(time, self.stop / 2, None, 0,
                                             VDD * (one - start_levels[name]))
        self.waves = waves


def storage(time, levels):
    return {name: numpy.full(time.shape, VDD * one) for name, one in levels.items()}


def write_waves(folder, prefix, waves, chunk=40):
    names = [name for name in waves if name != "time"]
    for index, start in enumerate(range(0, len(names), chunk)):
        part = names[start:start + chunk]
        rows = numpy.column_stack([waves["time"]] + [waves[name] for name in part])
        header = " ".join(["time"] + part)
        numpy.savetxt(pathlib.Path(folder) / f"{prefix}{index}", rows, header=header, comments="")


class CrossingTest(unittest.TestCase):
    def test_known_crossing(self):
        print("crossing of a ramp at a known time")
        time = numpy.linspace(0, 10 * NS, 1001)
        values = numpy.clip((time - 2 * NS) / (4 * NS), 0, 1) * VDD
        rising = waveforms.crossings(time, values, VDD / 2, rising=True)
        self.assertEqual(rising.size, 1)
        self.assertAlmostEqual(rising[0] / NS, 4.0, places=6)
        self.assertEqual(waveforms.crossings(time, values, VDD / 2, rising=False).size, 0)


def late_wordline(pattern, row, rise_ns):
    """Move the rise of one row's wordline to rise_ns after the clock edge in each of its cycles."""
    half = plan.PERIOD_NS / 2 * NS
    pattern.waves[f"v(xmacro.wl{row})"] = sum(
        ramp(pattern.time, edge + rise_ns * NS, edge + half + 0.3 * NS, 0, VDD)
        for edge, cycle in zip(pattern.edges, plan.CHECKERBOARD) if cycle[1] == row)


def add_pulse(pattern, row, cycle, start_ns, stop_ns, share):
    """Add a pulse to share of the supply on a row's wordline, timed from a cycle's edge."""
    edge = pattern.edges[cycle]
    name = f"v(xmacro.wl{row})"
    pattern.waves[name] = pattern.waves[name] + ramp(pattern.time, edge + start_ns * NS,
                                                     edge + stop_ns * NS, 0, share * VDD)


def extended_run(index, **changes):
    """Synthetic waveforms of one clean part of the extended run, with its start and end states."""
    pattern, words, q_word = plan.extended_part(index)
    end_words, end_q = plan.run_pattern(pattern, words, q_word)
    rows = range(plan.WORDS)
    start = plan.expected_storage(rows, words, q_word)
    end = plan.expected_storage(rows, end_words, end_q)
    end.update(changes)
    return Pattern(pattern=pattern, start_q=q_word, start_levels=start, end_levels=end)


class ExtendedTest(unittest.TestCase):
    def test_clean_part(self):
        print("extended: a clean part checks all 256 cells and 16 output latches at its start and end")
        for index in (2, 3):
            figures = waveforms.extended(extended_run(index).waves, VDD, index)
            self.assertEqual(figures["bit_errors"], 0)
            self.assertAlmostEqual(figures["access_ns"], 1.0, delta=0.02)
            self.assertEqual(figures["end_nodes_checked"], 2 * 256 + 2 * 16)

    def test_cell_flipped_by_the_end(self):
        print("extended: a cell that does not hold its last write fails the part")
        _, words, q_word = plan.extended_part(1)
        pattern, _, _ = plan.extended_part(1)
        end_words, end_q = plan.run_pattern(pattern, words, q_word)
        # row 3 of part 1 ends holding 0xAAAA, so bit 1 of its q is high; drop it
        name = next(name for name, one in plan.expected_storage([3], end_words, end_q).items()
                    if one == 1 and "xr3c1" in name)
        with self.assertRaisesRegex(waveforms.MeasurementError, "other rail"):
            waveforms.extended(extended_run(1, **{name: 0}).waves, VDD, 1)

    def test_untouched_row_must_hold(self):
        print("extended: a row that the part never writes must still hold its start word")
        pattern, words, q_word = plan.extended_part(1)
        self.assertNotIn(12, {row for _, row, _ in pattern})
        name = next(name for name in plan.expected_storage([12], words, q_word) if "xr12c0" in name)
        one = plan.expected_storage([12], words, q_word)[name]
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.extended(extended_run(1, **{name: 1 - one}).waves, VDD, 1)

    def test_wrong_start_state(self):
        print("extended: waveforms that start from another part's state fail")
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.extended(extended_run(1).waves, VDD, 3)

    def test_cut_short(self):
        print("extended: a waveform that ends before its last cycle does fails")
        waves = extended_run(2).waves
        keep = waves["time"] <= waves["time"][-1] - 0.5 * NS
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.extended({name: values[keep] for name, values in waves.items()}, VDD, 2)

    def test_missing_storage_vector(self):
        print("extended: a storage node missing from the waveforms fails")
        waves = extended_run(2).waves
        del waves[next(name for name in waves if "xr9c4" in name)]
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.extended(waves, VDD, 2)

    def test_no_such_part(self):
        print("extended: a part number outside 1 to 4 or not a number fails")
        with tempfile.TemporaryDirectory() as folder:
            for bench in ("extended_5", "extended_0", "extended_x"):
                with self.assertRaisesRegex(waveforms.MeasurementError, "parts 1 to 4"):
                    waveforms.figures(bench, folder, VDD)


class CheckerboardTest(unittest.TestCase):
    def test_clean_pattern(self):
        print("checkerboard: clean pattern with a 1.0 ns access")
        figures = waveforms.checkerboard(Pattern().waves, VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["access_ns"], 1.0, delta=0.02)
        self.assertEqual(figures["bit_errors"], 0)
        self.assertAlmostEqual(figures["split_mv"], 60, delta=6)
        self.assertAlmostEqual(figures["wl_off_to_precharge_ps"], 220, delta=5)
        self.assertAlmostEqual(figures["precharge_off_to_wde_ps"], 120, delta=5)

    def test_wordline_delay(self):
        print("checkerboard: the slowest wordline sets the delay, whichever row it is")
        self.assertAlmostEqual(waveforms.checkerboard(Pattern().waves, VDD, plan.CHECKERBOARD)
                               ["wl_delay_ps"], 400, delta=5)
        for slow in (0, 15):
            pattern = Pattern()
            late_wordline(pattern, slow, 0.9)
            figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
            self.assertAlmostEqual(figures["wl_delay_ps"], 900, delta=5)

    def test_sense_window(self):
        print("checkerboard: SAE after the wordline, the shortest window of either row")
        self.assertAlmostEqual(waveforms.checkerboard(Pattern().waves, VDD, plan.CHECKERBOARD)
                               ["sae_after_wl_ps"], 500, delta=5)
        for late in (0, 15):
            pattern = Pattern()
            late_wordline(pattern, late, 0.7)
            figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
            self.assertAlmostEqual(figures["sae_after_wl_ps"], 200, delta=5)

    def test_sense_before_wordline(self):
        print("checkerboard: SAE ahead of the wordline gives a negative window")
        pattern = Pattern()
        late_wordline(pattern, 15, 1.2)
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["sae_after_wl_ps"], -300, delta=5)

    def test_slowest_bit_is_taken(self):
        print("checkerboard: the slowest bit sets the access, whichever bit it is")
        for bit in (0, 15):
            figures = waveforms.checkerboard(Pattern(slow_bit=bit, slow_ns=2.3).waves, VDD,
                                             plan.CHECKERBOARD)
            self.assertAlmostEqual(figures["access_ns"], 2.3, delta=0.02)

    def test_wrong_bit_counts(self):
        print("checkerboard: an output that never reaches its value is an error")
        pattern = Pattern(slow_bit=3, slow_ns=7.9)
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        reads = sum(1 for operation, _, _ in plan.CHECKERBOARD if operation == "read")
        self.assertEqual(reads, 6)
        self.assertEqual(figures["bit_errors"], reads)

    def test_output_moving_in_write(self):
        print("checkerboard: an output that moves in a write cycle is an error")
        pattern = Pattern()
        edge = pattern.edges[4]
        pattern.waves["v(q2)"] = pattern.waves["v(q2)"] + ramp(pattern.time, edge + 1 * NS,
                                                               edge + 2 * NS, 0, 0.5)
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        self.assertEqual(figures["bit_errors"], 1)

    def test_wrong_split_sign(self):
        print("checkerboard: a split the wrong way is negative")
        pattern = Pattern()
        bl = pattern.waves["v(xmacro.bl5)"]
        pattern.waves["v(xmacro.bl5)"] = pattern.waves["v(xmacro.blb5)"]
        pattern.waves["v(xmacro.blb5)"] = bl
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        self.assertLess(figures["split_mv"], -50)

    def test_precharge_too_early(self):
        print("checkerboard: precharge before the wordline is low gives a negative gap")
        pattern = Pattern()
        half = plan.PERIOD_NS / 2 * NS
        pattern.waves["v(xmacro.wl15)"] = sum(
            ramp(pattern.time, edge + 0.4 * NS, edge + half + 0.9 * NS, 0, VDD)
            for edge, cycle in zip(pattern.edges, plan.CHECKERBOARD) if cycle[1] == 15)
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        self.assertLess(figures["wl_off_to_precharge_ps"], -200)

    def test_precharge_on_at_ninety_percent(self):
        print("checkerboard: precharge counts as on once PCH_B falls below 90% of the supply")
        pattern = Pattern()
        half = plan.PERIOD_NS / 2 * NS
        # a slow PCH_B fall, 1 ns from rail to rail: 90% comes 400 ps ahead of 50%
        pattern.waves["v(xmacro.pch_b)"] = sum(
            ramp(pattern.time, edge + 0.1 * NS, edge + half + 0.9 * NS, 0, VDD, width=1.0 * NS)
            for edge in pattern.edges)
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["wl_off_to_precharge_ps"], 160, delta=5)

    def test_write_enable_window(self):
        print("checkerboard: write enable after precharge is off, the shortest window of any write")
        writes = [cycle for cycle, (operation, _, _) in enumerate(plan.CHECKERBOARD)
                  if operation != "read"]
        half = plan.PERIOD_NS / 2 * NS
        for early in (writes[0], writes[-1]):
            pattern = Pattern()
            edge = pattern.edges[early]
            pattern.waves["v(xmacro.wde)"] = pattern.waves["v(xmacro.wde)"] + (
                ramp(pattern.time, edge + 0.2 * NS, edge + half, 0, VDD)
                - ramp(pattern.time, edge + 0.3 * NS, edge + half, 0, VDD))
            figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
            self.assertAlmostEqual(figures["precharge_off_to_wde_ps"], 20, delta=5)

    def test_write_enable_ahead_of_precharge(self):
        print("checkerboard: write enable ahead of precharge off gives a negative window")
        pattern = Pattern()
        edge = pattern.edges[1]
        half = plan.PERIOD_NS / 2 * NS
        pattern.waves["v(xmacro.wde)"] = pattern.waves["v(xmacro.wde)"] + (
            ramp(pattern.time, edge + 0.05 * NS, edge + half, 0, VDD)
            - ramp(pattern.time, edge + 0.3 * NS, edge + half, 0, VDD))
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["precharge_off_to_wde_ps"], -130, delta=5)

    def test_write_enable_missing(self):
        print("checkerboard: no write enable vector, or one that never rises, fails")
        pattern = Pattern()
        del pattern.waves["v(xmacro.wde)"]
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        pattern = Pattern()
        pattern.waves["v(xmacro.wde)"][:] = 0.0
        with self.assertRaisesRegex(waveforms.MeasurementError, "write enable"):
            waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)

    def test_first_wordline_after_precharge(self):
        print("checkerboard: precharge off to the first wordline at 10%, shortest of either row")
        figures = waveforms.checkerboard(Pattern().waves, VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["precharge_off_to_wl_ps"], 220, delta=5)
        for early, other in ((0, 15), (15, 0)):
            pattern = Pattern()
            late_wordline(pattern, early, 0.25)
            late_wordline(pattern, other, 0.3)
            figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
            self.assertAlmostEqual(figures["precharge_off_to_wl_ps"], 70, delta=5)

    def test_wordline_ahead_of_precharge(self):
        print("checkerboard: a wordline at 10% before precharge is off gives a negative window")
        pattern = Pattern()
        late_wordline(pattern, 0, 0.1)
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["precharge_off_to_wl_ps"], -80, delta=5)

    def test_unselected_wordline_pulse(self):
        print("checkerboard: the highest pulse on an unselected wordline, whichever row it is on")
        self.assertEqual(waveforms.checkerboard(Pattern().waves, VDD, plan.CHECKERBOARD)
                         ["unselected_wl_peak_pct"], 0)
        # cycle 3 selects row 15 after row 0, cycle 5 row 0 after row 15
        for first, second in ((0.3, 0.2), (0.2, 0.3)):
            pattern = Pattern()
            add_pulse(pattern, 0, 3, 0.5, 0.7, first)
            add_pulse(pattern, 15, 5, 0.5, 0.7, second)
            figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
            self.assertAlmostEqual(figures["unselected_wl_peak_pct"], 30, delta=0.5)
            self.assertAlmostEqual(figures["precharge_off_to_wl_ps"], 220, delta=5)

    def test_pulse_before_the_selected_row(self):
        print("checkerboard: a pulse on the previous row ahead of precharge off sets the window")
        pattern = Pattern()
        add_pulse(pattern, 0, 3, 0.05, 0.35, 0.3)
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["unselected_wl_peak_pct"], 30, delta=0.5)
        # 10% of the supply is a third of the way up a 100 ps edge to 30%, at 33 ps, and PCH_B
        # passes 90% at 140 ps
        self.assertAlmostEqual(figures["precharge_off_to_wl_ps"], -107, delta=5)

    def test_pulse_in_the_low_phase(self):
        print("checkerboard: a pulse just before the edge counts in the cycle it leads into")
        pattern = Pattern()
        add_pulse(pattern, 15, 5, -0.15, -0.05, 0.5)
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["unselected_wl_peak_pct"], 50, delta=1)
        self.assertLess(figures["precharge_off_to_wl_ps"], -200)

    def test_only_selected_rows_saved(self):
        print("checkerboard: a run that saved only the selected row has no unselected figure")
        pattern = Pattern(pattern=plan.WRITE_READ)
        figures = waveforms.checkerboard(pattern.waves, VDD, plan.WRITE_READ)
        self.assertNotIn("unselected_wl_peak_pct", figures)
        self.assertAlmostEqual(figures["precharge_off_to_wl_ps"], 220, delta=5)

    def test_precharge_never_off(self):
        print("checkerboard: a PCH_B that never rises fails")
        pattern = Pattern()
        pattern.waves["v(xmacro.pch_b)"][:] = 0.0
        with self.assertRaisesRegex(waveforms.MeasurementError, "precharge"):
            waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)

    def test_storage_between_rails(self):
        print("checkerboard: a cell at mid-supply as the window opens fails")
        pattern = Pattern()
        pattern.waves["v(xmacro.xarray.xr0c7_q)"][:] = VDD / 2
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)

    def test_storage_on_wrong_rail(self):
        print("checkerboard: a cell that powered up in the other state fails")
        pattern = Pattern()
        name = "v(xmacro.xarray.xr15c3_q)"
        pattern.waves[name] = VDD - pattern.waves[name]
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)

    def test_missing_vector(self):
        print("checkerboard: a missing vector fails")
        pattern = Pattern()
        del pattern.waves["v(q9)"]
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.checkerboard(pattern.waves, VDD, plan.CHECKERBOARD)


class FileTest(unittest.TestCase):
    def test_round_trip(self):
        print("files: written vectors read back")
        pattern = Pattern()
        with tempfile.TemporaryDirectory() as folder:
            write_waves(folder, "pattern", pattern.waves)
            waves = waveforms.read_waves(folder, "pattern")
        self.assertEqual(set(waves), set(pattern.waves))
        figures = waveforms.checkerboard(waves, VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["access_ns"], 1.0, delta=0.02)

    def test_missing_files(self):
        print("files: no files fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(waveforms.MeasurementError):
                waveforms.read_waves(folder, "pattern")

    def test_garbled_file(self):
        print("files: a garbled sample fails")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "pattern0"
            path.write_text("time v(clk)\n0 0\n1e-9 zero\n2e-9 1.2\n")
            with self.assertRaises(waveforms.MeasurementError):
                waveforms.read_waves(folder, "pattern")

    def test_short_row(self):
        print("files: a row of the wrong width fails")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "pattern0"
            path.write_text("time v(clk) v(q0)\n0 0 0\n1e-9 1.2\n2e-9 1.2 0\n")
            with self.assertRaises(waveforms.MeasurementError):
                waveforms.read_waves(folder, "pattern")


class SupplyTest(unittest.TestCase):
    def supply_waves(self, current):
        pattern = Pattern()
        waves = {name: value for name, value in pattern.waves.items()
                 if name in ("time", "v(clk)") or ".xr" in name or "latch" in name}
        waves["v(vdd)"] = numpy.full(pattern.time.shape, VDD)
        waves["i(vsupply)"] = numpy.full(pattern.time.shape, -current)
        return waves

    def test_power_known(self):
        print("power: 0.5 mA at 1.2 V is 0.6 mW")
        figures = waveforms.power(self.supply_waves(0.5e-3), VDD, plan.CHECKERBOARD)
        self.assertAlmostEqual(figures["power_mw"], 0.6, places=3)

    def test_power_late_clock(self):
        print("power: the window follows the clock as buffered, and a run that stops short fails")
        waves = self.supply_waves(0.5e-3)
        time = waves["time"]
        late = {name: numpy.interp(time - 0.05 * NS, time, value) for name, value in waves.items()
                if name != "time"}
        late["time"] = time
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.power(late, VDD, plan.CHECKERBOARD)

    def test_power_wrong_sign(self):
        print("power: a supply that takes power back fails")
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.power(self.supply_waves(-0.5e-3), VDD, plan.CHECKERBOARD)

    def test_leakage_known(self):
        print("leakage: parts add up and divide by 256 bits")
        time = numpy.arange(0, (plan.LEAK_START_NS + plan.LEAK_WINDOW_NS) * NS + STEP / 2, STEP)
        waves = {"time": time,
                 "i(varray)": numpy.full(time.shape, -512e-9),
                 "i(vcolumn)": numpy.full(time.shape, -200e-9),
                 "i(vrow)": numpy.full(time.shape, -56e-9)}
        waves.update(storage(time, plan.expected_storage()))
        figures = waveforms.leakage(waves, VDD)
        self.assertAlmostEqual(figures["leak_cells_na"], 512, places=3)
        self.assertAlmostEqual(figures["leak_columns_na"], 200, places=3)
        self.assertAlmostEqual(figures["leak_rows_na"], 56, places=3)
        self.assertAlmostEqual(figures["leak_na_per_bit"], 3.0, places=4)

    def test_leakage_short_run(self):
        print("leakage: a run shorter than the window fails")
        time = numpy.arange(0, 10 * NS, STEP)
        waves = {"time": time, "i(varray)": -numpy.ones(time.shape) * 1e-9,
                 "i(vcolumn)": -numpy.ones(time.shape) * 1e-9,
                 "i(vrow)": -numpy.ones(time.shape) * 1e-9}
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.leakage(waves, VDD)


class SplitTest(unittest.TestCase):
    def waves(self, warm=True):
        """An idle clock edge at 0.5 ns, the read's edge at 5.5 ns, SAE 1 ns after it."""
        time = numpy.arange(0, 8 * NS, STEP)
        edge = 5.5 * NS
        clock = ramp(time, edge, None, 0, VDD)
        if warm:
            clock = clock + ramp(time, 0.5 * NS, 1.5 * NS, 0, VDD)
        waves = {"time": time,
                 "v(clk)": clock,
                 "v(sae)": ramp(time, edge + 1.0 * NS, None, 0, VDD),
                 "v(blb0)": numpy.full(time.shape, VDD),
                 "v(bl0)": VDD - numpy.clip((time - edge - 0.5 * NS) / NS, 0, None) * 0.2}
        waves.update(storage(time, plan.split_storage()))
        return waves

    def test_known_split(self):
        print("bitline split: read at the sense-enable crossing after the second edge")
        waves = self.waves()
        figures = waveforms.bitline_split(waves, VDD)
        self.assertAlmostEqual(figures["split_mv"], 100, delta=1)
        waves["v(bl0)"], waves["v(blb0)"] = waves["v(blb0)"], waves["v(bl0)"]
        self.assertAlmostEqual(waveforms.bitline_split(waves, VDD)["split_mv"], -100, delta=1)
        waves["v(xr0c0.q)"] = VDD - waves["v(xr0c0.q)"]
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.bitline_split(waves, VDD)

    def test_one_edge_fails(self):
        print("bitline split: a run without its idle cycle fails")
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.bitline_split(self.waves(warm=False), VDD)

    def test_sense_in_idle_cycle_fails(self):
        print("bitline split: sense enable in the idle cycle fails")
        waves = self.waves()
        waves["v(sae)"] = waves["v(sae)"] + ramp(waves["time"], 1.0 * NS, 1.5 * NS, 0, VDD)
        with self.assertRaises(waveforms.MeasurementError):
            waveforms.bitline_split(waves, VDD)


if __name__ == "__main__":
    unittest.main(verbosity=2)
