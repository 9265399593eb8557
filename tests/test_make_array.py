"""Array netlist generator tests"""

import importlib.util
import os
import re
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "spice", "make_array.py")
NETLIST = os.path.join(ROOT, "spice", "array.sp")

spec = importlib.util.spec_from_file_location("make_array", SCRIPT)
make_array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_array)

PORTS = ("BL", "BLB", "WL", "VDD", "VNW", "VSS")


def say(text):
    print(f"  {text}", file=sys.stderr, flush=True)


def instances(text):
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            cells[fields[0]] = fields[1:]
    return cells


def ic_values(lines):
    values = {}
    for line in lines:
        for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
            values[node] = float(value)
    return values


class Netlist(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.text = make_array.netlist_text()
        cls.cells = instances(cls.text)

    def test_header(self):
        say("checking the generated-file notice and the port list")
        first = self.text.splitlines()[0]
        self.assertIn("make_array.py", first)
        self.assertIn("do not edit", first.lower())
        header = next(line for line in self.text.splitlines() if line.startswith(".subckt"))
        expected = (["array"] + [f"BL{c}" for c in range(16)] + [f"BLB{c}" for c in range(16)]
                    + [f"WL{r}" for r in range(16)] + ["VDD", "VSS"])
        self.assertEqual(header.split()[1:], expected)

    def test_counts(self):
        say("counting bitcell instances")
        self.assertEqual(len(self.cells), 324)
        self.assertTrue(all(ports[-1] == "bitcell" and len(ports) == 7 for ports in self.cells.values()))
        real = [name for name in self.cells if re.fullmatch(r"xr\d+c\d+", name)]
        ring = [name for name in self.cells if name.startswith("xring_")]
        self.assertEqual(len(real), 256)
        self.assertEqual(len(ring), 68)

    def test_real_cells(self):
        say("checking every real cell's row and column")
        for row in range(16):
            for column in range(16):
                ports = dict(zip(PORTS, self.cells[f"xr{row}c{column}"]))
                self.assertEqual(ports, {"BL": f"BL{column}", "BLB": f"BLB{column}", "WL": f"WL{row}",
                                         "VDD": "VDD", "VNW": "VDD", "VSS": "VSS"})

    def test_ring(self):
        say("checking the dummy ring is unpowered, its side cells on the row wordlines")
        for side in ("t", "b"):
            for column in range(16):
                ports = dict(zip(PORTS, self.cells[f"xring_{side}{column}"]))
                self.assertEqual(ports, {"BL": f"BL{column}", "BLB": f"BLB{column}", "WL": "VSS",
                                         "VDD": "VSS", "VNW": "VDD", "VSS": "VSS"})
        for side in ("l", "r"):
            for position in range(18):
                ports = dict(zip(PORTS, self.cells[f"xring_{side}{position}"]))
                wordline = f"WL{position - 1}" if 1 <= position <= 16 else "VSS"
                self.assertEqual(ports, {"BL": "VSS", "BLB": "VSS", "WL": wordline,
                                         "VDD": "VSS", "VNW": "VDD", "VSS": "VSS"})

    def test_nothing_extra(self):
        say("checking for includes and multipliers")
        self.assertNotIn(".include", self.text.lower())
        self.assertIsNone(re.search(r"\bm\s*=", self.text.lower()))

class InitialConditions(unittest.TestCase):

    def test_known_pattern(self):
        say("checking .ic lines for 0x5555 on row 0 and 0x8001 on row 15")
        words = [0x5555] + [0] * 14 + [0x8001]
        values = ic_values(make_array.ic_lines("xmacro.xarray", words, 1.08))
        self.assertEqual(len(values), 2 * 324)
        for column in range(16):
            node = f"xmacro.xarray.xr0c{column}"
            expected = 1.08 if column % 2 == 0 else 0.0
            self.assertEqual(values[f"{node}.q"], expected, node)
            self.assertEqual(values[f"{node}.qb"], 1.08 - expected, node)
        self.assertEqual(values["xmacro.xarray.xr15c0.q"], 1.08)
        self.assertEqual(values["xmacro.xarray.xr15c15.q"], 1.08)
        self.assertEqual(values["xmacro.xarray.xr15c1.q"], 0.0)
        self.assertEqual(values["xmacro.xarray.xr15c14.qb"], 1.08)
        self.assertEqual(values["xmacro.xarray.xr7c3.q"], 0.0)
        self.assertEqual(values["xmacro.xarray.xr7c3.qb"], 1.08)
        held = ic_values(line for line in make_array.ic_lines("xmacro.xarray", words, 1.08)
                         if line.startswith(".ic "))
        self.assertEqual(len([node for node in held if node.endswith(".q")]), 324)
        ring = [value for node, value in values.items() if ".xring_" in node]
        self.assertEqual(len(ring), 2 * 68)
        self.assertTrue(all(value == 0 for value in ring))

    def test_line_form(self):
        say("checking the form of one .ic line")
        lines = make_array.ic_lines("xarray", [1] + [0] * 15, 1.2)
        self.assertEqual(lines[0], ".ic v(xarray.xr0c0.q)=1.2")
        self.assertEqual(lines[1], ".nodeset v(xarray.xr0c0.qb)=0")
        self.assertEqual(lines[-1], ".ic v(xarray.xring_r17.q)=0 v(xarray.xring_r17.qb)=0")

    def test_flat_names(self):
        say("checking the node names of the extracted, flat array")
        lines = make_array.ic_lines("xmacro.xarray", [1] + [0] * 15, 1.2, flat=True)
        self.assertEqual(lines[0], ".ic v(xmacro.xarray.xr0c0_q)=1.2")
        self.assertEqual(lines[1], ".nodeset v(xmacro.xarray.xr0c0_qb)=0")
        self.assertEqual(lines[-1], ".nodeset v(xmacro.xarray.xr15c15_qb)=1.2")
        self.assertEqual(len(lines), 2 * 256)
        self.assertFalse(any(".q)" in line or ".qb)" in line or "xring" in line for line in lines))

    def test_parameter_supply(self):
        say("checking that a bench parameter stands as the supply")
        lines = make_array.ic_lines("xarray", [2] + [0] * 15, "{vdd}")
        self.assertEqual(lines[0], ".ic v(xarray.xr0c0.q)=0")
        self.assertEqual(lines[1], ".nodeset v(xarray.xr0c0.qb)={vdd}")
        self.assertEqual(lines[2], ".ic v(xarray.xr0c1.q)={vdd}")
        self.assertEqual(lines[3], ".nodeset v(xarray.xr0c1.qb)=0")

    def test_bad_patterns(self):
        say("checking that bad patterns are refused")
        bad = [
            [0] * 15,
            [0] * 17,
            [0x10000] + [0] * 15,
            [-1] + [0] * 15,
            ["0x5555"] + [0] * 15,
            [1.0] + [0] * 15,
            [],
        ]
        for words in bad:
            with self.assertRaises(ValueError, msg=repr(words)[:40]):
                make_array.ic_lines("xarray", words, 1.2)
        for prefix in ("", "x array", "xarray."):
            with self.assertRaises(ValueError, msg=prefix):
                make_array.ic_lines(prefix, [0] * 16, 1.2)
        for vdd in (0, -1.2, "1.2", "{}", "vdd", None):
            with self.assertRaises(ValueError, msg=repr(vdd)):
                make_array.ic_lines("xarray", [0] * 16, vdd)


class CommandLine(unittest.TestCase):

    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)

    def test_ic_mode(self):
        say("running the ic mode from the command line")
        words = ["0x5555"] + ["0"] * 14 + ["0xAAAA"]
        result = self.run_script("ic", "--prefix", "xmacro.xarray", "--vdd", "1.2", "--words", *words)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = ic_values(result.stdout.splitlines())
        self.assertEqual(values["xmacro.xarray.xr0c0.q"], 1.2)
        self.assertEqual(values["xmacro.xarray.xr0c1.q"], 0.0)
        self.assertEqual(values["xmacro.xarray.xr15c0.q"], 0.0)
        self.assertEqual(values["xmacro.xarray.xr15c1.q"], 1.2)

    def test_ic_mode_refuses(self):
        say("checking the command line fails on bad input")
        cases = [
            ["--words"] + ["0"] * 15,
            ["--words"] + ["0x10000"] + ["0"] * 15,
            ["--words"] + ["0xZZ"] + ["0"] * 15,
        ]
        for extra in cases:
            result = self.run_script("ic", "--prefix", "xarray", "--vdd", "1.2", *extra)
            self.assertNotEqual(result.returncode, 0, extra)
            self.assertEqual(result.stdout, "")
        result = self.run_script("ic", "--prefix", "xarray", "--words", *["0"] * 16)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
