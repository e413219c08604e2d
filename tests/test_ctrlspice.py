import copy
import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import ctrlspice

CASES = ROOT / "tests" / "cases"


class ConvertTest(unittest.TestCase):
    def setUp(self):
        self.design = json.loads((CASES / "ctrlspice_design.json").read_text())
        self.ports = ctrlspice.cell_ports((CASES / "ctrlspice_cells.spice").read_text())

    def test_kit_port_order_and_supplies(self):
        lines = ctrlspice.convert(self.design, self.ports, "toy")
        self.assertEqual(lines[0], ".subckt toy vdd vss a clk q")
        self.assertEqual(lines[1], "X0 a vss vss vdd vdd n5 sky130_fd_sc_hd__inv_1")
        self.assertEqual(lines[2], "X1 clk n5 vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1")
        self.assertEqual(lines[-1], ".ends toy")

    def test_unknown_cell_fails(self):
        design = copy.deepcopy(self.design)
        design["modules"]["toy"]["cells"]["$abc$1"]["type"] = "nokit_inv"
        with self.assertRaises(ctrlspice.NetlistError):
            ctrlspice.convert(design, self.ports, "toy")

    def test_open_or_constant_pin_fails(self):
        design = copy.deepcopy(self.design)
        del design["modules"]["toy"]["cells"]["$dff$2"]["connections"]["D"]
        with self.assertRaises(ctrlspice.NetlistError):
            ctrlspice.convert(design, self.ports, "toy")
        design = copy.deepcopy(self.design)
        design["modules"]["toy"]["cells"]["$dff$2"]["connections"]["D"] = ["1"]
        with self.assertRaises(ctrlspice.NetlistError):
            ctrlspice.convert(design, self.ports, "toy")

    def test_missing_top_fails(self):
        with self.assertRaises(ctrlspice.NetlistError):
            ctrlspice.convert(self.design, self.ports, "ankercharge_ctrl")

    def test_garbled_json_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "design.json"
            garbled.write_text('{"modules": {"toy": ')
            output = Path(folder) / "out.spice"
            code = ctrlspice.main([str(garbled), str(CASES / "ctrlspice_cells.spice"), str(output),
                                   "--top", "toy"])
            self.assertEqual(code, 1)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
