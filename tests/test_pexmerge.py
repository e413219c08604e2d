import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import netlist
import pexmerge

COMMAND = ROOT / "bin" / "pexmerge"
CASES = ROOT / "tests" / "cases"
FINGERS = CASES / "pexmerge_fingers.spice"
GARBLED = CASES / "pexmerge_garbled.spice"


def merged(text, source="case"):
    return pexmerge.merge_text(text, source)[0]


def lines_by_name(text):
    """Each element line of the netlist by name, continuations joined."""
    lines = {}
    for definition in netlist.parse_definitions(text, "merged").values():
        for _, tokens in definition.body:
            lines[tokens[0]] = tokens
    return lines


def values_of(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


class MergeTest(unittest.TestCase):
    def setUp(self):
        self.source = FINGERS.read_text()
        self.text = merged(self.source)
        self.lines = lines_by_name(self.text)

    def test_four_fingers_by_net(self):
        # X1 (a to b) leads, X2 and X4 are swapped, and the outer X1 and X4 hold more area:
        # on a, X1 ad + X2 as + X3 ad + X4 as; on b, X1 as + X2 ad + X3 as + X4 ad
        tokens = self.lines["X1"]
        self.assertEqual(tokens[1:6], ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"])
        values = values_of(tokens)
        self.assertEqual(set(values), {"w", "l", "ad", "as", "pd", "ps", "m", "mult"})
        self.assertEqual((values["m"], values["mult"]), ("4", "4"))
        self.assertEqual((float(values["w"]), float(values["l"])), (4.0, 0.5))
        expected = {"ad": (2.4 + 0.8 + 0.9 + 3.0) / 4, "as": (0.6 + 0.7 + 1.0 + 1.1) / 4,
                    "pd": (10.2 + 3.6 + 3.9 + 12.6) / 4, "ps": (3.1 + 3.3 + 4.2 + 4.5) / 4}
        for name, value in expected.items():
            with self.subTest(name):
                self.assertAlmostEqual(float(values[name]), value, places=9)
        for name in ("X2", "X3", "X4"):
            self.assertNotIn(name, self.lines)

    def test_diffusion_kept_per_net(self):
        # the merged device holds every net's area and perimeter exactly once
        values = values_of(self.lines["X1"])
        self.assertAlmostEqual(4 * float(values["ad"]), 7.1, places=9)
        self.assertAlmostEqual(4 * float(values["as"]), 3.4, places=9)
        self.assertAlmostEqual(4 * float(values["pd"]), 30.3, places=9)
        self.assertAlmostEqual(4 * float(values["ps"]), 15.1, places=9)

    def test_other_gate_left_alone(self):
        self.assertIn("X5 a g2 b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.5 ps=2.5 w=4 l=0.5\n",
                      self.text)

    def test_dummies(self):
        # X6 and X9 have every terminal on one net; X7 and X8 keep their bulk apart
        self.assertNotIn("X6", self.lines)
        self.assertNotIn("X9", self.lines)
        tokens = self.lines["X7"]
        self.assertEqual(tokens[1:5], ["a", "a", "a", "vss"])
        values = values_of(tokens)
        self.assertEqual((values["m"], values["mult"]), ("2", "2"))
        # drain and source on one net: that net's total, split evenly over ad and as
        for name, total in (("ad", 0.5 + 6 + 0.5 + 0.5), ("as", 0.5 + 6 + 0.5 + 0.5),
                            ("pd", 2.5 + 25 + 2.5 + 2.5), ("ps", 2.5 + 25 + 2.5 + 2.5)):
            with self.subTest(name):
                self.assertAlmostEqual(float(values[name]), total / 4, places=9)
        self.assertNotIn("X8", self.lines)

    def test_other_lines_as_written(self):
        for line in ("C1 a b 1.5f", "C2 g vss 0.2f", "X10 a b sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66",
                     ".subckt pexmerge_pair vdd vss a b g g2", ".ends pexmerge_pair",
                     "* four-finger pair with its dummies and neighbours, as Magic writes fingers"):
            with self.subTest(line):
                self.assertIn(line + "\n", self.text)
        order = [name for name in self.lines]
        self.assertEqual(order, ["X1", "C1", "X5", "X7", "X10", "C2"])

    def test_first_line_names_the_source(self):
        first = self.text.splitlines()[0]
        self.assertEqual(first, "* pexmerge_pair, fingers merged by python/pexmerge.py from case")

    def test_merged_netlist_merges_to_itself(self):
        self.assertEqual(merged(self.text).splitlines()[1:], self.text.splitlines())

    def test_merged_line_joins_plain_fingers(self):
        # a line merged before counts as m fingers of its own per-finger areas
        text = merged(self.source.replace("X3 a g b", "X3 a g2 b"))
        values = values_of(lines_by_name(text)["X3"])
        self.assertEqual((values["m"], values["ad"], values["as"]), ("2", "0.7", "0.75"))
        text = text.replace(".ends", "X11 a g2 b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.9 as=1.2 "
                                     "ps=5.2 w=4 l=0.5 m=2 mult=2\n.ends")
        values = values_of(lines_by_name(merged(text))["X3"])
        self.assertEqual((values["m"], values["mult"]), ("4", "4"))
        self.assertAlmostEqual(float(values["ad"]), (0.9 + 0.5 + 2 * 0.3) / 4, places=9)
        self.assertAlmostEqual(float(values["as"]), (1.0 + 0.5 + 2 * 1.2) / 4, places=9)
        self.assertAlmostEqual(float(values["pd"]), (3.9 + 2.5 + 2 * 1.9) / 4, places=9)

    def test_counts(self):
        _, summaries = pexmerge.merge_text(self.source, "case")
        self.assertEqual([(s.cell, s.before, s.after, s.dropped) for s in summaries],
                         [("pexmerge_pair", 9, 3, 2)])

    def test_bad_lines_refused(self):
        model = "sky130_fd_pr__nfet_01v8"
        cases = (
            ("three nodes", ("X5 a g2 b vss", "X5 a g2 b"), "line 7: MOSFET X5 has 3 nodes, not 4"),
            ("width not a number", ("w=4 l=0.5\nX7", "w=four l=0.5\nX7"),
             "line 9: X4 has w=four, which is not a number"),
            ("no length", ("ps=4.2 w=4 l=0.5", "ps=4.2 w=4"), "line 6: X3 has no l="),
            ("parameter before a node", ("X1 a g b vss", "X1 a w=4 g b vss"),
             "line 3: X1 has a node after its parameters"),
            ("expression", (f"X1 a g b vss {model} ad=2.4", f"X1 a g b vss {model} ad={{2*x}}"),
             r"line 3: X1 has ad=\{2\*x\}, which is not a number"),
            ("m alone", ("w=4 l=0.5\nX7", "w=4 l=0.5 m=2\nX7"), "line 9: X4 has m=2 and mult=none"),
            ("m against mult", ("w=4 l=0.5\nX7", "w=4 l=0.5 m=2 mult=3\nX7"), "X4 has m=2 and mult=3"),
            ("fingers in one line", ("w=4 l=0.5\nX7", "w=4 l=0.5 nf=2\nX7"), "X4 carries nf=2"),
            ("twice", ("ps=4.2 w=4", "ps=4.2 w=4 w=4"), "X3 gives w twice"),
            ("model among the nodes", ("X5 a g2 b vss", f"X5 a g2 {model} b vss"),
             f"X5 has the device name {model} among its nodes"),
            ("outside", (".ends pexmerge_pair", f".ends pexmerge_pair\nX12 a g b vss {model} w=1 l=1"),
             "X12 is outside every subcircuit"),
            ("cut short", (".ends pexmerge_pair", ""), "has no .ends"),
        )
        for name, (old, new), message in cases:
            with self.subTest(name):
                self.assertIn(old, self.source)
                with self.assertRaisesRegex(netlist.NetlistError, message):
                    merged(self.source.replace(old, new, 1), "case")
        with self.assertRaisesRegex(netlist.NetlistError, "case holds no transistor"):
            merged(".subckt only a b\nC1 a b 1f\n.ends only\n", "case")


class CommandTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def run_command(self, *arguments):
        return subprocess.run([str(COMMAND), *map(str, arguments)], capture_output=True, text=True,
                              cwd=ROOT)

    def test_counts_printed(self):
        target = self.folder / "merged.spice"
        result = self.run_command(FINGERS.relative_to(ROOT), target)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "pexmerge_pair: 9 transistors, 3 after merging, 2 dummies dropped\n")
        self.assertEqual(target.read_text().splitlines()[0],
                         "* pexmerge_pair, fingers merged by python/pexmerge.py from "
                         "tests/cases/pexmerge_fingers.spice")
        self.assertEqual(sorted(path.name for path in self.folder.iterdir()), ["merged.spice"])

    def test_module_runs_as_in_the_makefile(self):
        target = self.folder / "merged.spice"
        result = subprocess.run([sys.executable, "python/pexmerge.py", str(FINGERS), str(target)],
                                capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("9 transistors, 3 after merging", result.stdout)

    def test_garbled_refused_without_output(self):
        target = self.folder / "merged.spice"
        result = self.run_command(GARBLED, target)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr,
                         r"^pexmerge: .*pexmerge_garbled\.spice line 4: MOSFET X2 has 3 nodes, not 4")
        self.assertEqual(list(self.folder.iterdir()), [])

    def test_missing_input_refused(self):
        result = self.run_command(self.folder / "absent.spice", self.folder / "merged.spice")
        self.assertEqual(result.returncode, 2)
        self.assertRegex(result.stderr, r"^pexmerge: cannot read .*absent\.spice")
        self.assertEqual(list(self.folder.iterdir()), [])

    def test_arguments_refused(self):
        result = self.run_command(FINGERS)
        self.assertEqual(result.returncode, 2)
        self.assertRegex(result.stderr, r"^pexmerge: .*OUT")


if __name__ == "__main__":
    unittest.main()
