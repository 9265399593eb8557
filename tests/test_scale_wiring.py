"""Wire capacitance scaled in a copy of an extracted netlist"""

import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import scale_wiring  # noqa: E402

NETLIST = """* array, extracted by Magic
.subckt array BL0 BLB0 WL0 VDD VSS
X0 q WL0 BL0 VSS sg13_lv_nmos ad=86.5f pd=0.895u as=78f ps=0.93u w=0.2u l=0.13u
Cw0 BL0 BLB0 4.18488e-15
Cw1 BL0 VSS 10f
.ends array
"""


class ScaleWiring(unittest.TestCase):
    def test_known_values(self):
        print("scale_wiring: each wire capacitor times 1.2, devices untouched")
        text, count = scale_wiring.scale(NETLIST, 1.2)
        self.assertEqual(count, 2)
        lines = text.splitlines()
        self.assertIn("Cw0 BL0 BLB0 5.02186e-15", lines)
        self.assertIn("Cw1 BL0 VSS 1.2e-14", lines)
        self.assertIn("X0 q WL0 BL0 VSS sg13_lv_nmos ad=86.5f pd=0.895u as=78f ps=0.93u w=0.2u l=0.13u",
                      lines)

    def test_no_capacitor_fails(self):
        print("scale_wiring: a netlist with no wire capacitor fails")
        with self.assertRaises(scale_wiring.NetlistError):
            scale_wiring.scale(".subckt x a b\n.ends x\n", 1.2)

    def test_garbled_value_fails(self):
        print("scale_wiring: an unreadable capacitance fails")
        with self.assertRaises(scale_wiring.NetlistError):
            scale_wiring.scale("Cw0 a b 4.1ff\n", 1.2)

    def test_missing_file_fails(self):
        print("scale_wiring: a missing netlist fails")
        with tempfile.TemporaryDirectory() as folder:
            code = scale_wiring.main(["--factor", "1.2", "--output", folder, f"{folder}/none.spice"])
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
