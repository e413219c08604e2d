import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import clockends
import netlist

CASES = ROOT / "tests" / "cases"
RC = CASES / "clockends_rc.spice"
SCHEMATIC = CASES / "clockends_c.spice"
MISSING = CASES / "clockends_missing.spice"
GARBLED = CASES / "clockends_garbled.spice"

SUPPLY = 1.8
PERIOD = 200e-9


def by_name(lines):
    return {line.name: line for line in lines}


def lines_of(text, source="case"):
    return clockends.find_lines(netlist.parse_definitions(text, source))


# GATE ENDS

class GateEndTest(unittest.TestCase):
    def test_rc_pieces(self):
        lines = by_name(clockends.read_lines(RC))
        self.assertEqual(list(lines), list(clockends.LINES))
        self.assertEqual(lines["p1"].ends, ["p1__label2xt1", "p1__label2xt2"])
        self.assertEqual(lines["p1"].drivers, ["p1__label2xt0"])
        self.assertEqual(lines["p1a"].ends, ["p1a__label25xt1"])
        self.assertTrue(all(line.form == "rc" for line in lines.values()))

    def test_clocks_gates_left_out(self):
        lines = by_name(clockends.read_lines(RC))
        self.assertEqual(lines["p2b"].ends, ["p2b__label28xt1"])
        self.assertEqual(lines["p2b"].clocks_gates, 1)
        self.assertEqual(lines["p2"].clocks_gates, 0)

    def test_c_form_reads_the_line(self):
        lines = by_name(clockends.read_lines(SCHEMATIC))
        for name, line in lines.items():
            self.assertEqual(line.ends, [name])
            self.assertEqual(line.drivers, [name])
            self.assertEqual(line.form, "c")
        self.assertEqual(lines["p2b"].clocks_gates, 1)
        self.assertEqual(lines["p1b"].clocks_gates, 1)

    def test_pieces_inside_an_instance(self):
        text = SCHEMATIC.read_text().replace(
            "Xp1a a p1a b1 vss",
            "Rw1 p1a p1a__label25xn0 4.7\n"
            "Rw2 p1a__label25xn0 p1a__label25xt0 615\n"
            "Xp1a a p1a__label25xt0 b1 vss")
        lines = by_name(lines_of(text))
        self.assertEqual(lines["p1a"].ends, ["xintegrator.p1a__label25xt0"])
        self.assertEqual(lines["p1a"].drivers, ["p1a"])
        self.assertEqual(lines["p1a"].form, "rc")

    def test_report_names_the_form(self):
        margins = clockends.Margins(1e-9, 2e-9, 0.6e-9, 0.3e-9)
        delays = {line: 4e-12 for line in clockends.LINES}
        text = clockends.report(clockends.read_lines(SCHEMATIC), margins, margins, delays, 12.5)
        self.assertIn("c netlist", text)
        self.assertIn("ends_read = 12", text)
        text = clockends.report(clockends.read_lines(RC), margins, margins, delays, 12.5)
        self.assertIn("rc pieces", text)
        self.assertIn("ends_read = 13", text)
        self.assertIn("driver_nonoverlap_ns = 1", text)
        self.assertIn("wire_delay_ps_p1a = 4", text)


# ERRORS

class GateEndErrorTest(unittest.TestCase):
    def test_missing_net(self):
        with self.assertRaisesRegex(clockends.ClockEndsError, "ankercharge_core has no net rstib"):
            clockends.read_lines(MISSING)

    def test_no_gate_end(self):
        text = RC.read_text().replace("vcmi p2a__label26xt1", "vcmi xclocks_keep")
        with self.assertRaisesRegex(clockends.ClockEndsError, "p2a reaches no switch gate"):
            lines_of(text)

    def test_only_clocks_gates(self):
        text = SCHEMATIC.read_text().replace("Xp2b a p2b b3 vdd", "Xp2b a clk b3 vdd")
        with self.assertRaisesRegex(clockends.ClockEndsError, "p2b reaches no switch gate"):
            lines_of(text)

    def test_undriven_line(self):
        text = RC.read_text().replace("X0 p1__label2xt0", "X0 vss")
        with self.assertRaisesRegex(clockends.ClockEndsError, "no MOSFET drives p1"):
            lines_of(text)

    def test_garbled_line(self):
        with self.assertRaisesRegex(netlist.NetlistError,
                                    "line 4: Xsw1 has a node after its parameters"):
            clockends.read_lines(GARBLED)

    def test_no_core(self):
        text = SCHEMATIC.read_text().replace("ankercharge_core", "other_core")
        with self.assertRaisesRegex(clockends.ClockEndsError, "no subcircuit ankercharge_core"):
            lines_of(text)

    def test_unknown_block_on_a_line(self):
        text = SCHEMATIC.read_text().replace(" clockends_pair\n", " unknown_pair\n", 1)
        with self.assertRaisesRegex(clockends.ClockEndsError, "unknown_pair is not in the netlist"):
            lines_of(text)

    def test_short_mosfet(self):
        text = SCHEMATIC.read_text().replace("Xp2 a p2 b2 vss", "Xp2 a p2 b2")
        with self.assertRaisesRegex(clockends.ClockEndsError, "Xp2 has 3 nodes"):
            lines_of(text)


# DECK

class DeckTest(unittest.TestCase):
    def test_deck_saves_and_checks(self):
        lines = clockends.read_lines(RC)
        nodes = [node for line in lines for node in line.ends]
        starts = [(node, line.name in clockends.HIGH_IN_RESET)
                  for line in lines for node in line.drivers]
        deck = clockends.deck_text("header.spice", "cells.spice", nodes, starts, cycles=3)
        self.assertIn("set num_threads=1", deck)
        self.assertIn("save v(xcore.p1__label2xt2)", deck)
        self.assertIn(".nodeset v(xcore.p1__label2xt0)={vdd}", deck)
        self.assertIn("(v(xcore.p1b__label3xt0)[0] lt low)", deck)
        self.assertIn(f"tran 1e-09 {5 * PERIOD + clockends.WINDOW:g} 0 1e-08", deck)
        self.assertTrue(deck.startswith("ankercharge"))


# WAVEFORMS

def line(time, switches, high, duration=0.4e-9):
    """A line that starts high or low and switches at the given 50 % times."""
    full = duration / 0.8
    level = SUPPLY if high else 0.0
    points, values = [0.0], [level]
    for at in switches:
        points += [at - full / 2, at + full / 2]
        values += [level, SUPPLY - level]
        level = SUPPLY - level
    return numpy.interp(time, points + [time[-1]], values + [level])


# ns after the clk edge that turns a line off and after the one that turns it on
DELAYS = {"p1": (2.0, 3.7), "p1b": (2.2, 4.0), "p1a": (1.0, 3.7),
          "p2": (2.0, 4.0), "p2b": (2.2, 4.1), "p2a": (1.0, 3.7),
          "p2p": (2.0, 4.0), "p2pb": (2.2, 4.1), "p2n": (2.0, 4.0), "p2nb": (2.2, 4.1)}
PHASE_1 = ("p1", "p1b", "p1a")
HIGH_AT_START = ("p1", "p1a", "p2b", "p2pb", "p2nb")


class WaveformTest(unittest.TestCase):
    CYCLES = 6

    def setUp(self):
        self.time = numpy.linspace(0, self.CYCLES * PERIOD + 30e-9, 200001)

    def waves(self, shift=None):
        """clk falls at (k + 0.5) periods and rises at k + 1; d is high in the even cycles."""
        shift = shift or {}
        falls = [(k + 0.5) * PERIOD for k in range(self.CYCLES)]
        rises = [(k + 1) * PERIOD for k in range(self.CYCLES)]
        named = {"clk": line(self.time, sorted(falls + rises), True, 0.1e-9),
                 "d": line(self.time, [k * PERIOD + 1e-9 for k in range(1, self.CYCLES)], True)}
        for name, (off, on) in DELAYS.items():
            off, on = (off + shift.get(name, 0.0)) * 1e-9, on * 1e-9
            switches = []
            for k, (fall, rise) in enumerate(zip(falls, rises)):
                if name.startswith("p2p") and k % 2 or name.startswith("p2n") and not k % 2:
                    continue
                switches += [fall + off, rise + on] if name in PHASE_1 else [fall + on, rise + off]
            named[f"{name}:{name}"] = line(self.time, switches, name in HIGH_AT_START)
        release = 2 * PERIOD + 5e-9
        named["rsti:rsti"] = line(self.time, [release], True, 0.5e-9)
        named["rstib:rstib"] = line(self.time, [release], False, 0.5e-9)
        return clockends.Waves(self.time, SUPPLY, named)

    def nodes(self):
        return {name: [name] for name in clockends.LINES}

    def test_known_margins(self):
        found = clockends.margins(self.waves(), self.nodes(), cycles=4, reset_cycles=2)
        self.assertAlmostEqual(found.nonoverlap * 1e9, 1.5, places=3)
        self.assertAlmostEqual(found.nonoverlap_max * 1e9, 1.5, places=3)
        self.assertAlmostEqual(found.advance * 1e9, 1.0, places=3)
        self.assertAlmostEqual(found.edge * 1e9, 0.5, places=3)

    def test_late_line_sets_the_margin(self):
        found = clockends.margins(self.waves({"p1b": 0.8}), self.nodes(), cycles=4, reset_cycles=2)
        self.assertAlmostEqual(found.nonoverlap * 1e9, 0.7, places=3)
        self.assertAlmostEqual(found.nonoverlap_max * 1e9, 1.5, places=3)
        self.assertIn("p1b to p2a", found.worst["nonoverlap"])
        found = clockends.margins(self.waves({"p1a": 0.7}), self.nodes(), cycles=4, reset_cycles=2)
        self.assertAlmostEqual(found.advance * 1e9, 0.3, places=3)

    def test_missing_edge(self):
        waves = self.waves()
        waves.named["p2n:p2n"] = numpy.zeros_like(self.time)
        with self.assertRaisesRegex(clockends.ClockEndsError, "p2n:p2n has no rise"):
            clockends.margins(waves, self.nodes(), cycles=4, reset_cycles=2)

    def test_crossing(self):
        time = numpy.array([0.0, 1.0, 2.0, 3.0])
        values = numpy.array([0.0, 1.0, 0.0, 1.0])
        self.assertAlmostEqual(clockends.crossing(time, values, 0.5, True, 0.0), 0.5)
        self.assertAlmostEqual(clockends.crossing(time, values, 0.5, True, 0.6), 2.5)
        self.assertAlmostEqual(clockends.crossing(time, values, 0.5, False, 0.0), 1.5)
        self.assertIsNone(clockends.crossing(time, values, 0.5, False, 1.6))


# DATA AND COMMAND

class DataTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_read(self):
        path = self.write("time v(a) v(b)\n0 1 2\n1e-9 1.5 2.5\n2e-9 1 2\n")
        time, vectors = clockends.read_data(path, 2)
        self.assertEqual(list(time), [0, 1e-9, 2e-9])
        self.assertEqual(list(vectors[1]), [2, 2.5, 2])

    def test_garbled_data(self):
        for text, message in (("time v(a)\n0 1\n1e-9 1\n", "expected time and 2 vectors"),
                              ("time v(a) v(b)\n0 1 2\n1e-9 x 2\n", "not a number"),
                              ("time v(a) v(b)\n0 1 2\n1e-9 1\n", "unequal length"),
                              ("time v(a) v(b)\n0 1 2\n0 1 2\n", "time does not increase"),
                              ("time v(a) v(b)\n", "no transient")):
            with self.subTest(message=message):
                with self.assertRaisesRegex(clockends.ClockEndsError, message):
                    clockends.read_data(self.write(text), 2)

    def test_command_needs_signoff(self):
        stderr = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": "",
                                          "SIGNOFF_DIR": ""}), contextlib.redirect_stderr(stderr):
            self.assertEqual(clockends.main([]), 2)
        self.assertIn("SIGNOFF_HEADER is not set", stderr.getvalue())

    def test_command_fails_on_a_missing_net(self):
        stderr = io.StringIO()
        with tempfile.TemporaryDirectory() as directory, \
                mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice",
                                             "SIGNOFF_NETLIST": str(MISSING),
                                             "SIGNOFF_DIR": directory}), \
                contextlib.redirect_stderr(stderr):
            self.assertEqual(clockends.main([]), 2)
        self.assertIn("clockends: ankercharge_core has no net rstib", stderr.getvalue())


if __name__ == "__main__":
    unittest.main()
