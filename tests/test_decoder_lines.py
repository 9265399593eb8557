"""Row decoder line tracks and predecoder sizes"""

import json
import os
import subprocess
import sys
import unittest

from layout_scripts import layout_python, say

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "layout")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from test_row_layout import widths  # noqa: E402

# Print each line track's span and the slots that its gates sit in, in core um.
PROBE = r"""
import importlib.util
import json
import sys

folder = sys.argv[1]
sys.path.insert(0, folder)
spec = importlib.util.spec_from_file_location("decoder_probe", f"{folder}/row_decoder.py")
decoder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder)
spans = {x: [bottom, top] for x, bottom, top in decoder.track_spans()}
lines = []
for line, x in enumerate(decoder.LINE_TRACKS):
    if line < 4:
        rows = [row for row in range(decoder.ROWS) if row % 4 == line]
        source = line
    else:
        rows = [row for row in range(decoder.ROWS) if row // 4 == line - 4]
        source = decoder.HIGH_ROWS[line - 4]
    slots = [[decoder.slot_bottom(slot), decoder.slot_bottom(slot) + decoder.HEIGHT]
             for slot in [source] + rows]
    lines.append({"name": decoder.LINES[line], "span": spans[x], "slots": slots})
whole = [decoder.slot_bottom(decoder.LOW_INVERTER_SLOT),
         decoder.slot_bottom(decoder.ROWS) + decoder.HEIGHT]
print(json.dumps({"lines": lines, "whole": whole, "nand": decoder.PREDECODE_NAND,
                  "line_driver": decoder.LINE_DRIVER}))
"""


def probe():
    result = subprocess.run([layout_python(), "-c", PROBE, LAYOUT], capture_output=True, text=True,
                            timeout=120)
    if result.returncode:
        raise RuntimeError(result.stderr)
    return json.loads(result.stdout)


class DecoderLineTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        say("reading the decoder's line tracks")
        cls.found = probe()

    def test_every_gate_on_its_line(self):
        say("checking that each line's track reaches its predecoder and its four rows")
        self.assertEqual(len(self.found["lines"]), 8)
        for line in self.found["lines"]:
            bottom, top = line["span"]
            self.assertEqual(len(line["slots"]), 5, line["name"])
            for low, high in line["slots"]:
                self.assertLessEqual(bottom, low + 1e-6, line["name"])
                self.assertGreaterEqual(top, high - 1e-6, line["name"])

    def test_high_lines_are_short(self):
        say("checking that each high line runs over at most half the slice")
        bottom, top = self.found["whole"]
        for line in self.found["lines"]:
            if line["name"].startswith("HI"):
                low, high = line["span"]
                self.assertLess(high - low, 0.5 * (top - bottom), line["name"])

    def test_predecoder_sizes_follow_the_netlist(self):
        say("comparing the drawn predecoder and line drivers with spice/row_decoder.sp")
        path = os.path.join(ROOT, "spice", "row_decoder.sp")
        nmos, pmos, length_n, length_p = self.found["nand"]
        self.assertEqual(widths(path, r"XM(LO|HI)\dN\d"), (round(16 * nmos, 4), {length_n}))
        self.assertEqual(widths(path, r"XM(LO|HI)\dP\d"), (round(16 * pmos, 4), {length_p}))
        nmos, pmos, length_n, length_p = self.found["line_driver"]
        self.assertEqual(widths(path, r"XM(LO|HI)\dIN"), (round(8 * nmos, 4), {length_n}))
        self.assertEqual(widths(path, r"XM(LO|HI)\dIP"), (round(8 * pmos, 4), {length_p}))


if __name__ == "__main__":
    unittest.main()
