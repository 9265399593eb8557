"""Row slice layout script tests"""

import json
import os
import re
import subprocess
import sys
import unittest

from layout_scripts import layout_python, say

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "layout")
sys.path.insert(0, os.path.join(ROOT, "spice"))

import make_core  # noqa: E402

# Print the row slice's constants and each driver's WL pad, the array's bars and straps, in core um.
PROBE = r"""
import json
import sys

folder, spacing = sys.argv[1], sys.argv[2]
sys.path.insert(0, folder)

# take the blocks' scripts as the core loads them
import core

array = core.array_layout
driver = core.wordline_driver
decoder = core.row_decoder
pads, bars, straps = [], [], []
for row in range(array.ROWS):
    bottom = array.row_bottom(row + 1)
    bars.append([bottom + 0.30, bottom + array.HEIGHT - 0.30])
    placed = bottom if spacing == "array" else (row + 1) * driver.HEIGHT
    middle = placed + (driver.HEIGHT - driver.GAP_Y if row % 2 else driver.GAP_Y)
    pads.append([middle - 0.15, middle + 0.15])
for y0 in array.tie_row_bottoms():
    straps += [[y0 + 0.40, y0 + 0.64], [y0 + 0.88, y0 + 1.12]]
print(json.dumps({"pads": pads, "bars": bars, "straps": straps,
                  "slice": decoder.SLICE_WIDTH, "stages": driver.STAGES,
                  "row_gate": decoder.ROW_GATE, "address": decoder.ADDRESS_INVERTER}))
"""


def probe(spacing="array"):
    result = subprocess.run([layout_python(), "-c", PROBE, LAYOUT, spacing], capture_output=True,
                            text=True, timeout=120)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return json.loads(result.stdout)


def landings(found):
    """For each driver, the rows whose joined bands its WL pad meets and the straps it touches."""
    rows = []
    for low, high in found["pads"]:
        bars = [k for k, (b_low, b_high) in enumerate(found["bars"]) if low < b_high and high > b_low]
        straps = [k for k, (s_low, s_high) in enumerate(found["straps"]) if low < s_high and high > s_low]
        rows.append((bars, straps))
    return rows


def widths(path, pattern):
    """Total width (um) and length of the devices whose names match pattern in a netlist."""
    total, lengths = 0.0, set()
    with open(path) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if words and re.fullmatch(pattern, words[0]):
                values = dict(word.split("=") for word in words[6:])
                total += float(values["w"].rstrip("u"))
                lengths.add(float(values["l"].rstrip("u")))
    return round(total, 4), lengths


class RowSliceTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        say("reading the row slice's scripts")
        cls.found = probe()

    def test_each_driver_meets_its_own_wordline(self):
        say("checking each driver's WL pad against the array's rows")
        for row, (bars, straps) in enumerate(landings(self.found)):
            self.assertEqual(bars, [row], f"driver {row}")
            self.assertEqual(straps, [], f"driver {row}")

    def test_uniform_pitch_is_caught(self):
        say("checking that a uniform pitch lands driver 8 on a strap")
        found = probe("uniform")
        rows = landings(found)
        self.assertEqual(rows[7][0], [7])
        self.assertEqual(rows[8][0], [])
        self.assertEqual(rows[8][1], [3])

    def test_slice_width(self):
        say("checking the slice width")
        self.assertLessEqual(self.found["slice"], 20.0)
        self.assertGreater(self.found["slice"], 15.0)

    def test_driver_sizes_follow_the_netlist(self):
        say("comparing the drawn driver stages with spice/wordline_driver.sp")
        path = os.path.join(ROOT, "spice", "wordline_driver.sp")
        pairs = (("XM1", "XM2"), ("XM3", "XM4"), ("XM5", "XM6"))
        for (fingers, nmos, pmos, length_n, length_p), (n_name, p_name) in zip(self.found["stages"],
                                                                             pairs):
            self.assertAlmostEqual(widths(path, n_name)[0], fingers * nmos, places=3)
            self.assertAlmostEqual(widths(path, p_name)[0], fingers * pmos, places=3)
            self.assertEqual(widths(path, n_name)[1], {length_n})
            self.assertEqual(widths(path, p_name)[1], {length_p})

    def test_decoder_sizes_follow_the_netlist(self):
        say("comparing the drawn row gate and address inverters with spice/row_decoder.sp")
        path = os.path.join(ROOT, "spice", "row_decoder.sp")
        nmos, pmos, length_n, length_p = self.found["row_gate"]
        self.assertEqual(widths(path, r"XMR\d+N\d"), (round(48 * nmos, 4), {length_n}))
        self.assertEqual(widths(path, r"XMR\d+P\d"), (round(48 * pmos, 4), {length_p}))
        nmos, pmos, length_n, length_p = self.found["address"]
        self.assertEqual(widths(path, r"XMA\dN"), (round(4 * nmos, 4), {length_n}))

    def test_row_gate_copy_in_the_control(self):
        say("comparing the control's replica row gate with the decoder's")
        path = os.path.join(ROOT, "spice", "control.sp")
        nmos, pmos, _, _ = self.found["row_gate"]
        self.assertEqual(widths(path, r"XNF[678]")[0], round(3 * nmos, 4))
        self.assertEqual(widths(path, r"XPF[678]")[0], round(3 * pmos, 4))

    def test_core_ports_and_rows(self):
        say("checking the core netlist's row slice")
        ports = make_core.ports()
        for name in ("A0", "A1", "A2", "A3", "WLEN", "WL0", "WL15"):
            self.assertIn(name, ports)
        self.assertEqual(ports[-2:], ["VDD", "VSS"])
        text = make_core.netlist_text()
        self.assertEqual(len(re.findall(r"^Xwldrv\d+ ROW_B(\d+) WL\1 VDD VSS wordline_driver$", text,
                                        re.M)), 16)
        self.assertEqual(text.count("row_decoder"), 1)


if __name__ == "__main__":
    unittest.main()
