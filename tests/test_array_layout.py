"""Array layout script tests"""

import os
import tempfile
import unittest

import gds_records
import layout_scripts
from layout_scripts import say

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "array.py")
NETLIST = os.path.join(ROOT, "spice", "array.sp")


def draw(output):
    return layout_scripts.draw(SCRIPT, output)


def port_order():
    with open(NETLIST) as handle:
        for line in handle:
            if line.lower().startswith(".subckt array"):
                return line.split()[2:]
    raise AssertionError("no .subckt array line in spice/array.sp")


def read_top(path, top="array"):
    """Texts (name, layer, x, y) and referenced cell names of one structure, in um."""
    texts, _, references = gds_records.read_structure(path, top)
    return texts, references


class Drawing(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.output = os.path.join(cls.folder.name, "array.gds")
        say("drawing the array into a scratch folder")
        cls.result = draw(cls.output)
        if cls.result.returncode != 0:
            raise RuntimeError(f"layout/array.py failed:\n{cls.result.stderr}")
        cls.texts, cls.references = read_top(cls.output)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_labels_in_port_order(self):
        say("comparing the top cell's labels with the ports of spice/array.sp")
        self.assertEqual([name for name, *_ in self.texts], port_order())

    def test_label_layers(self):
        say("checking bitlines on Metal2 and the rest on Metal1")
        for name, layer, _, _ in self.texts:
            expected = 10 if name.startswith("BL") else 8
            self.assertEqual(layer, expected, name)

    def test_labels_follow_columns_and_rows(self):
        say("checking that column and row labels run in index order")
        where = {name: (x, y) for name, _, x, y in self.texts}
        for prefix, axis in (("BL", 0), ("BLB", 0), ("WL", 1)):
            places = [where[f"{prefix}{index}"][axis] for index in range(16)]
            self.assertEqual(places, sorted(places), prefix)
            self.assertEqual(len(set(places)), 16, prefix)

    def test_ring_rows_use_ring_cell(self):
        say("counting real and ring-row cells in the top cell")
        self.assertEqual(len(self.references), 16 * 16 + 68)
        self.assertEqual(self.references.count("bitcell_ring"), 2 * 18)
        self.assertEqual(self.references.count("bitcell"), 16 * 16 + 2 * 16)

    def test_reports_progress(self):
        say("checking the script's progress lines")
        self.assertIn("256 cells and 68 ring cells", self.result.stderr)
        self.assertIn("wrote", self.result.stderr)


class OutputPath(unittest.TestCase):

    def test_refuses_other_suffix(self):
        say("asking for a .txt output")
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "array.txt")
            result = draw(output)
            self.assertEqual(result.returncode, 2)
            self.assertFalse(os.path.exists(output))
            self.assertIn("must be a .gds file", result.stderr)

    def test_refuses_folder(self):
        say("asking for a folder named like a GDS file")
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "taken.gds")
            os.mkdir(output)
            result = draw(output)
            self.assertEqual(result.returncode, 2)
            self.assertEqual(os.listdir(output), [])


class Reader(unittest.TestCase):

    def test_truncated_file_fails(self):
        say("reading a GDS cut short inside a record header")
        with tempfile.NamedTemporaryFile(suffix=".gds") as handle:
            handle.write(b"\x00\x06\x02\x02\x02\x58\x00\x1c")
            handle.flush()
            with self.assertRaises(ValueError):
                read_top(handle.name)

    def test_missing_top_fails(self):
        say("reading a GDS without the array structure")
        with tempfile.NamedTemporaryFile(suffix=".gds") as handle:
            handle.write(b"\x00\x04\x04\x00")
            handle.flush()
            with self.assertRaises(ValueError):
                read_top(handle.name)


if __name__ == "__main__":
    unittest.main()
