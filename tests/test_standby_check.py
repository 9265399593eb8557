"""Standby state check of the leakage deck"""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_benches  # noqa: E402


def say(text):
    print(f"  {text}", file=sys.stderr, flush=True)


def run_check(levels, values, supply=1.2):
    """Run the check's control lines in ngspice on flat waveforms, each node held at its value in V;
    return (return code, output)."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    renamed = {name: f"v(n{index})" for index, name in enumerate(levels)}
    check = make_benches.standby_check({renamed[name]: level for name, level in levels.items()})
    lines = ["standby check on held nodes", f"Vcolumn vdd_column 0 {supply}", f"Varray vdd_array 0 {supply}"]
    for name, node in renamed.items():
        lines.append(f"V{node[2:-1]} {node[2:-1]} 0 {values[name]}")
    lines += [".control", f"tran 10p {make_benches.LEAK_START_NS + 1:g}n", "linearize"] + check
    lines += ["echo \"state held\"", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "check.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, timeout=120)
    return result.returncode, result.stdout + result.stderr


class Levels(unittest.TestCase):

    def test_every_node_listed(self):
        say("every cell's q and qb and seven nodes of each amplifier")
        levels = make_benches.standby_levels()
        self.assertEqual(len(levels), 16 * 16 * 2 + 16 * 7)
        self.assertEqual(sum(1 for level in levels.values() if level == "tail"), 16)
        self.assertEqual(sum(1 for level in levels.values() if level == "reset"), 64)

    def test_levels_follow_the_start_words(self):
        say("row 0 holds 0xAAAA and latch 1 holds a 1, with their complements")
        levels = make_benches.standby_levels()
        self.assertEqual(levels["v(xmacro.xarray.xr0c0_q)"], 0)
        self.assertEqual(levels["v(xmacro.xarray.xr0c1_q)"], 1)
        self.assertEqual(levels["v(xmacro.xarray.xr0c1_qb)"], 0)
        self.assertEqual(levels["v(xmacro.xarray.xr1c0_q)"], 1)
        self.assertEqual(levels["v(xmacro.xsense1.latch_q)"], 1)
        self.assertEqual(levels["v(xmacro.xsense0.latch_qb)"], 1)
        self.assertEqual(levels["v(xmacro.xsense0.drain_bl)"], "reset")

    def test_deck_checks_before_writing(self):
        say("the leakage deck checks its state before it writes any waveform")
        deck = make_benches.leakage().splitlines()
        check = deck.index("if wrong > 0")
        self.assertLess(deck.index("linearize"), check)
        self.assertLess(check, min(index for index, line in enumerate(deck) if line.startswith("wrdata")))
        saved = " ".join(line for line in deck if line.startswith(".save"))
        for name in make_benches.standby_levels():
            self.assertIn(name, saved)


class Check(unittest.TestCase):
    LEVELS = {"v(cell_q)": 0, "v(cell_qb)": 1, "v(xsense0.drain_bl)": "reset", "v(xsense0.tail)": "tail",
              "v(xsense0.latch_q)": 1}
    GOOD = {"v(cell_q)": 0.01, "v(cell_qb)": 1.19, "v(xsense0.drain_bl)": 1.195, "v(xsense0.tail)": 1.15,
            "v(xsense0.latch_q)": 1.18}

    def test_held_state_passes(self):
        say("every node at its level passes")
        code, output = run_check(self.LEVELS, self.GOOD)
        self.assertEqual(code, 0, output)
        self.assertIn("state held", output)

    def test_latch_at_midpoint_fails(self):
        say("a latch at mid-supply stops the run")
        code, output = run_check(self.LEVELS, dict(self.GOOD, **{"v(xsense0.latch_q)": 0.6}))
        self.assertNotEqual(code, 0, output)
        self.assertNotIn("state held", output)
        self.assertIn("off their standby level", output)

    def test_reset_node_below_fails(self):
        say("an amplifier's drain 2% under the supply stops the run")
        code, output = run_check(self.LEVELS, dict(self.GOOD, **{"v(xsense0.drain_bl)": 1.176}))
        self.assertNotEqual(code, 0, output)

    def test_tail_low_fails(self):
        say("a tail 0.2 V under the supply stops the run")
        code, output = run_check(self.LEVELS, dict(self.GOOD, **{"v(xsense0.tail)": 1.0}))
        self.assertNotEqual(code, 0, output)

    def test_cell_swapped_fails(self):
        say("a cell holding the other value stops the run")
        code, output = run_check(self.LEVELS, dict(self.GOOD, **{"v(cell_q)": 1.19, "v(cell_qb)": 0.01}))
        self.assertNotEqual(code, 0, output)


if __name__ == "__main__":
    unittest.main()
