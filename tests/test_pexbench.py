import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import netlist
import ngspice
import pexbench
import pexmerge

COMMAND = ROOT / "bin" / "pexbench"
CASES = ROOT / "tests" / "cases"
FINGERS = CASES / "pexmerge_fingers.spice"
GARBLED_RECORD = CASES / "chargesum_garbled.dat"

CS = 1e-12
CI = 2e-12
REFERENCE = 0.6
COLUMNS = ("cycle", "vinp", "vinn", "vrefp", "vrefn", "bit",
           "vsump", "vsumn", "voutp", "voutn", "cs", "ci")


def record(inputs, moved=None):
    """A transfer record whose output follows the ideal charges, shifted by moved[k] volts from row k on."""
    moved = moved or {}
    columns = {name: [] for name in COLUMNS}
    output = shift = 0.0
    for k in range(len(inputs) + 1):
        volts, bit = inputs[min(k, len(inputs) - 1)]
        shift += moved.get(k, 0.0)
        values = {"cycle": k + 2, "vinp": 0.9 + volts / 2, "vinn": 0.9 - volts / 2,
                  "vrefp": 0.9 + REFERENCE / 2, "vrefn": 0.9 - REFERENCE / 2, "bit": bit,
                  "vsump": 0.5, "vsumn": 0.5, "voutp": 0.9 + (output + shift) / 2,
                  "voutn": 0.9 - (output + shift) / 2, "cs": CS, "ci": CI}
        for name in COLUMNS:
            columns[name].append(values[name])
        output += CS / CI * (volts - (1 if bit else -1) * REFERENCE)
    return columns


# Input and bit pairs whose ideal charges reach +-1.2 Cs, that is full scale
FULL = [(0.6, 0), (-0.6, 1), (0.6, 1), (-0.6, 0)] * 4
SMALL = [(0.3, 0), (-0.3, 1)] * 8


def cell_text(source=FINGERS):
    return source.read_text().replace("pexmerge_pair", pexbench.CELL)


def subcircuit(text, source="case"):
    return netlist.parse_definitions(text, source)[pexbench.CELL]


class RecordTest(unittest.TestCase):
    def test_known_difference(self):
        magic = record(FULL)
        merged = record(FULL, {7: 3e-6})
        self.assertAlmostEqual(pexbench.step_difference(magic, merged), 100 * 3e-6 / 0.6, places=12)
        self.assertEqual(pexbench.step_difference(magic, magic), 0.0)
        self.assertAlmostEqual(pexbench.increments(magic)[0], CS / CI * 1.2, places=12)

    def test_full_scale_needed(self):
        pexbench.full_scale(record(FULL), "magic")
        with self.assertRaisesRegex(pexbench.BenchError, "the merged run: void run"):
            pexbench.full_scale(record(SMALL), "merged")

    def test_unlike_records_refused(self):
        with self.assertRaisesRegex(pexbench.BenchError, "different cycles"):
            pexbench.step_difference(record(FULL), record(FULL[:-1]))
        single = {name: values[:1] for name, values in record(FULL).items()}
        with self.assertRaisesRegex(pexbench.BenchError, "no transfer"):
            pexbench.step_difference(single, single)

    def test_garbled_record_refused(self):
        with self.assertRaisesRegex(pexbench.BenchError,
                                    "chargesum_garbled.dat line 5: vsump is not a number"):
            pexbench.read_record(GARBLED_RECORD)
        with self.assertRaisesRegex(pexbench.BenchError, "cannot read"):
            pexbench.read_record(CASES / "absent.dat")


class MergeCheckTest(unittest.TestCase):
    def setUp(self):
        self.magic = cell_text()
        self.merged = pexmerge.merge_text(self.magic, "case")[0]

    def check(self, merged, magic=None):
        pexbench.check_merge(subcircuit(magic or self.magic), subcircuit(merged, "merged"))

    def test_merge_accepted(self):
        self.check(self.merged)
        self.assertEqual(pexbench.transistors(subcircuit(self.magic)), 9)
        self.assertEqual(pexbench.transistors(subcircuit(self.merged)), 3)

    def test_bad_merges_refused(self):
        line = "w=4 l=0.5 ad=1.775 as=0.85 pd=7.575 ps=3.775 m=4 mult=4"
        self.assertIn(line, self.merged)
        cases = (
            ("mult missing", line.replace(" mult=4", ""), "X1 has m=4 and mult=none"),
            ("m alone one", line.replace(" mult=4", " mult=1"), "X1 has m=4 and mult=1"),
            ("total width", line.replace("w=4", "w=16").replace("m=4 mult=4", "m=1 mult=1"),
             "X1 stands for no fingers"),
            ("two fingers short", line.replace("m=4 mult=4", "m=2 mult=2"),
             "X1 is 4 um wide 2 times, but its 4 fingers in Magic's netlist make 16 um"),
            ("areas by position", line.replace("ad=1.775 as=0.85", "ad=1.275 as=1.35"),
             "X1 holds 5.1 of diffusion area on a, its fingers 7.1"),
            ("half the area", line.replace("ad=1.775", "ad=0.8875"), "X1 holds 3.55 of diffusion area on a"),
        )
        for name, new, message in cases:
            with self.subTest(name):
                with self.assertRaisesRegex((pexbench.BenchError, netlist.NetlistError), message):
                    self.check(self.merged.replace(line, new))

    def test_group_left_out_refused(self):
        text = self.merged.replace("X5 a g2 b", "X5 a g b")
        with self.assertRaisesRegex(pexbench.BenchError, "X1 and X5 of the merged netlist are one group"):
            self.check(text)
        text = self.merged.replace("X5 a g2 b", "* X5 a g2 b")
        with self.assertRaisesRegex(pexbench.BenchError, "X5 and its group have no merged device"):
            self.check(text)

    def test_merged_netlist_as_magic_refused(self):
        with self.assertRaisesRegex(pexbench.BenchError, "X1 has m=4, so this is not Magic's extraction"):
            self.check(self.merged, magic=self.merged)


class NetlistTest(unittest.TestCase):
    def test_cell_replaced_as_written(self):
        cells = ("* cells\n.subckt other a\nR1 a 0 1k\n.ends other\n"
                 + pexmerge.merge_text(cell_text(), "case")[0] + ".subckt last b\nC1 b 0 1f\n.ends last\n")
        spliced = pexbench.with_cell(cells, "cells", cell_text(), "magic")
        self.assertTrue(spliced.startswith("* cells\n.subckt other a\nR1 a 0 1k\n.ends other\n"))
        self.assertTrue(spliced.endswith(
            ".ends ankercharge_core\n.subckt last b\nC1 b 0 1f\n.ends last\n"))
        self.assertIn("X4 b g a vss sky130_fd_pr__nfet_01v8 ad=1.1 pd=4.5 as=3 ps=12.6\n+ w=4 l=0.5\n",
                      spliced)
        self.assertNotIn("mult=", spliced)
        self.assertEqual(pexbench.transistors(subcircuit(spliced)), 9)

    def test_unlike_cells_refused(self):
        cells = pexmerge.merge_text(cell_text(), "case")[0]
        with self.assertRaisesRegex(pexbench.BenchError, "has the ports vdd vss a b g in magic"):
            pexbench.with_cell(cells, "cells", cell_text().replace(" g2\n", "\n", 1), "magic")
        with self.assertRaisesRegex(pexbench.BenchError, "magic has no subcircuit ankercharge_core"):
            pexbench.with_cell(cells, "cells", FINGERS.read_text(), "magic")

    def test_transfer_deck(self):
        deck = pexbench.transfer_deck("/run/header.spice", "/run/cells.spice")
        lines = deck.splitlines()
        self.assertEqual(lines[:3], ["ankercharge transfer bench", ".include /run/header.spice",
                                     ".include /run/cells.spice"])
        self.assertNotIn(f".include {pexbench.CORE}", lines)
        self.assertIn(".param cycles = 32", lines)
        self.assertIn(f".include {ROOT / 'benches' / 'core_fixture.inc'}", lines)
        self.assertIn(f".include {ROOT / 'tests' / 'cases' / 'transfer_stimulus.inc'}", lines)
        includes = [line for line in lines if line.startswith(".include")]
        cells = [line for line in includes if "/circuits/" in line]
        self.assertEqual(cells, [])
        self.assertFalse([line for line in includes if "$" in line])
        self.assertIn("set num_threads=1", lines)
        # inner nets of the flat core by Magic's names
        self.assertIn("v(xcore.xintegrator_sump)", deck)
        self.assertNotIn("xcore.xintegrator.", deck)

    def test_transfer_deck_template_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            template = Path(folder) / "transfer.sp"
            template.write_text(pexbench.TRANSFER.read_text().replace(".param cycles = 100\n", ""))
            with self.assertRaisesRegex(pexbench.BenchError, "set .param cycles once"):
                pexbench.transfer_deck("h", "c", template=template)


class CommandTest(unittest.TestCase):
    def test_outside_signoff_refused(self):
        clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        result = subprocess.run([str(COMMAND)], capture_output=True, text=True, cwd=ROOT, env=clean)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^pexbench: SIGNOFF_HEADER is not set")

    def test_failed_simulation_refused(self):
        # a header without the kit's models makes ngspice stop on the first device
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            header = folder / "header.spice"
            header.write_text("* no models\n.param vdd=1.8\n")
            magic = folder / "magic.spice"
            magic.write_text(cell_text())
            cells = folder / "cells.spice"
            cells.write_text(pexmerge.merge_text(cell_text(), "case")[0])
            with self.assertRaisesRegex(ngspice.SimulationError,
                                        r"^magic: ngspice exit code 1, .*; merged: ngspice exit code 1, "):
                pexbench.bench(header, cells, folder / "run", magic)
            self.assertTrue((folder / "run" / "magic" / "run.log").exists())
            self.assertFalse((folder / "run" / "merged" / pexbench.RECORD).exists())


if __name__ == "__main__":
    unittest.main()
