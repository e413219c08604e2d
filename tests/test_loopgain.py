import cmath
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import loopgain
import netlist

COMMAND = ROOT / "bin" / "loopgain"
CASES = ROOT / "tests" / "cases"
EXTRACTED = CASES / "loop_extracted.spice"
SCHEMATIC = CASES / "loop_schematic.spice"
GARBLED = CASES / "loop_garbled.spice"

COMPARISON_OUT = "build/test_loop"
AGREEMENT_DEG = 1.0


def gates_on(text, nets):
    """Names of the MOSFETs in a netlist whose gate is on one of the nets."""
    found = []
    for definition in netlist.parse_definitions(text, "copy").values():
        for element in netlist.elements_of(definition):
            if netlist.is_mosfet(element) and element.nodes[1][1] in nets:
                found.append(element.name)
    return found


def element_lines(text):
    lines = {}
    for definition in netlist.parse_definitions(text, "netlist").values():
        for _, tokens in definition.body:
            lines[tokens[0]] = " ".join(tokens)
    return lines


class NetlistBreakTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def broken(self, text):
        return loopgain.break_loops(netlist.parse_definitions(text, "case"))

    # EXTRACTED FORM

    def test_extracted_gates_moved(self):
        text = EXTRACTED.read_text()
        broken = self.broken(text)
        self.assertEqual(broken.form, "extracted")
        self.assertEqual(broken.moved, {"sump": 2, "sumn": 2, "vcmfb": 2})
        self.assertEqual(broken.ports[-6:],
                         ["sump", "sumn", "vcmfb", "sump_gate", "sumn_gate", "vcmfb_gate"])
        self.assertEqual(gates_on(broken.text, loopgain.BREAKS), [])
        self.assertEqual(sorted(gates_on(broken.text, ["sump_gate"])), ["X1", "X4"])
        self.assertEqual(sorted(gates_on(broken.text, ["sumn_gate"])), ["X2", "X3"])
        self.assertEqual(sorted(gates_on(broken.text, ["vcmfb_gate"])), ["X6", "X7"])

    def test_extracted_other_terminals_kept(self):
        original = element_lines(EXTRACTED.read_text())
        copied = element_lines(self.broken(EXTRACTED.read_text()).text)
        self.assertEqual(set(copied), set(original))
        for name in ("X0", "X5", "X8", "X9", "X10", "X11", "X12", "X13", "X14", "X15",
                     "C0", "C1", "C2", "C3", "C4"):
            with self.subTest(name):
                self.assertEqual(copied[name], original[name])
        self.assertEqual(copied["X3"], original["X3"].replace(" sumn ", " sumn_gate ", 1))

    def test_extracted_copy_simulates_as_written(self):
        # continuation lines are joined, so each element is one line of the copy
        text = self.broken(EXTRACTED.read_text()).text
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith(f".subckt {loopgain.COPY} vdd vss "))
        self.assertEqual(lines[-1], f".ends {loopgain.COPY}")
        self.assertEqual(len(lines), 2 + 16 + 5)
        self.assertFalse(any(line.startswith("+") for line in lines))
        self.assertIn("C2 sump xnetwork_leftp 0.08f", lines)

    def test_unknown_element_on_a_loop_net_refused(self):
        text = EXTRACTED.read_text().replace(
            "C4 xota_foldp vss 11.3f", "C4 xota_foldp vss 11.3f\nX16 sump vss odd_cell\nB0 vcmfb vss v=0")
        with self.assertRaisesRegex(loopgain.LoopGainError, "cannot tell whether X16 reaches sump"):
            self.broken(text)
        text = EXTRACTED.read_text().replace("C4 xota_foldp vss 11.3f", "B0 vss vcmfb v=0")
        with self.assertRaisesRegex(loopgain.LoopGainError, "cannot tell whether B0 reaches vcmfb"):
            self.broken(text)

    def test_mosfet_line_as_m_element(self):
        text = EXTRACTED.read_text().replace("X6 xota_foldp vcmfb", "M6 xota_foldp vcmfb")
        broken = self.broken(text)
        self.assertEqual(sorted(gates_on(broken.text, ["vcmfb_gate"])), ["M6", "X7"])

    def test_loop_net_without_gate_refused(self):
        text = EXTRACTED.read_text()
        cases = (
            ("sump", (("X1 xota_foldp sump", "X1 xota_foldp vbp"),
                      ("X4 xota_foldp SUMP", "X4 xota_foldp vbp"))),
            ("vcmfb", (("X6 xota_foldp vcmfb", "X6 xota_foldp vbn"),
                       ("X7 xota_foldn vcmfb", "X7 xota_foldn vbn"))),
        )
        for net, replacements in cases:
            with self.subTest(net):
                changed = text
                for old, new in replacements:
                    changed = changed.replace(old, new)
                with self.assertRaisesRegex(loopgain.LoopGainError, f"no gate .* is on {net}"):
                    self.broken(changed)

    def test_resistance_pieces_refused(self):
        text = EXTRACTED.read_text().replace("X4 xota_foldp SUMP", "X4 xota_foldp sump__2")
        text = text.replace("C4 xota_foldp vss 11.3f", "R0 sump sump__2 12.5")
        with self.assertRaisesRegex(loopgain.LoopGainError, r"splits sump into wire pieces \(sump__2\)"):
            self.broken(text)

    # SCHEMATIC FORM

    def test_schematic_ota_ports_moved(self):
        text = SCHEMATIC.read_text()
        broken = self.broken(text)
        self.assertEqual(broken.form, "schematic")
        self.assertEqual(broken.moved, {"sump": 1, "sumn": 1, "vcmfb": 1})
        lines = element_lines(broken.text)
        self.assertEqual(lines["Xota"], "Xota vdd vss sump_gate sumn_gate voutp voutn vbp vbpc "
                                        "vbnc vbn vcmfb_gate ankercharge_ota")
        original = element_lines(text)
        self.assertEqual(lines["Xcmfb"], original["Xcmfb"])
        self.assertEqual(lines["Xnetwork"], original["Xnetwork"])

    def test_schematic_gate_left_in_a_block_refused(self):
        # a gate on sump inside the network, whose sum switch also drains onto sump
        text = SCHEMATIC.read_text().replace(
            "Xrsn sumn rsti", "Xsense vdd sump vdd vss sky130_fd_pr__nfet_01v8 w=1 l=1\nXrsn sumn rsti")
        with self.assertRaisesRegex(loopgain.LoopGainError,
                                    "Xnetwork reaches sump through gates and through other terminals"):
            self.broken(text)

    def test_schematic_other_terminal_in_the_ota_refused(self):
        text = SCHEMATIC.read_text().replace(
            "Xcmn foldn vcmfb", "Xclamp vcmfb vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nXcmn foldn vcmfb")
        with self.assertRaisesRegex(loopgain.LoopGainError, "Xota reaches vcmfb through gates"):
            self.broken(text)

    def test_schematic_block_missing_refused(self):
        text = SCHEMATIC.read_text()
        text = text[text.index(".ends ankercharge_ota") + len(".ends ankercharge_ota"):]
        with self.assertRaisesRegex(loopgain.LoopGainError, "cannot tell whether Xota reaches sump"):
            self.broken(text)

    def test_wire_loads_by_instance(self):
        definitions = netlist.read_definitions(SCHEMATIC)
        broken = loopgain.break_loops(definitions)
        lines = loopgain.wire_load_lines(broken, definitions,
                                         netlist.read_definitions(loopgain.WIRE_LOADS))
        self.assertIn("Xotawires 0 xloop.xota.tail xloop.xota.foldp xloop.xota.foldn xloop.xota.srcp "
                      "xloop.xota.srcn voutp voutn sump sumn ankercharge_ota_wires", lines)
        self.assertIn("Xcmfbwires 0 vcmfb xloop.xcmfb.crbotp xloop.xcmfb.crbotn "
                      "ankercharge_cmfb_wires", lines)
        self.assertIn("Xnetworkwires 0 xloop.xnetwork.leftp xloop.xnetwork.leftn xloop.xnetwork.rightp "
                      "xloop.xnetwork.rightn sump sumn voutp voutn ankercharge_network_wires", lines)

        # an inner net that the block does not have would be a load on nothing
        renamed = re.sub(r"\btail\b", "tailnode", SCHEMATIC.read_text())
        definitions = netlist.parse_definitions(renamed, "renamed")
        with self.assertRaisesRegex(loopgain.LoopGainError, "loads tail, which ankercharge_ota does not have"):
            loopgain.wire_load_lines(loopgain.break_loops(definitions), definitions,
                                     netlist.read_definitions(loopgain.WIRE_LOADS))

    # BAD INPUT

    def test_bad_netlists_refused(self):
        fine = EXTRACTED.read_text()
        cases = (
            ("cut short", GARBLED.read_text(), "has no .ends"),
            ("three-node MOSFET", fine.replace("X8 xota_foldp vbn vss vss", "X8 xota_foldp vbn vss"),
             "MOSFET X8 has 3 nodes, not 4"),
            ("leading continuation", "+ w=1\n" + fine, "line 1: continuation with no line before it"),
            ("stray .ends", fine + ".ends\n", r"\.ends outside a subcircuit"),
            ("nested", fine.replace("X0 ", ".subckt inner a b\nX0 ", 1), "inside ankercharge_integrator"),
            ("dangling '='", fine.replace("w=120 l=1", "w=120 l="), "'=' without a name and a value"),
            ("node after parameters", fine.replace("w=72 l=2", "w=72 l=2 vss", 1), "node after its parameters"),
            ("capacitor without value", fine.replace("C3 vcmfb vss 2.7f", "C3 vcmfb vss"),
             "C3 needs two nodes and a value"),
            ("no integrator", fine.replace("ankercharge_integrator", "ankercharge_other"),
             "no subcircuit ankercharge_integrator"),
            ("break net taken", fine.replace("xota_tail vbp", "sump_gate vbp"), "already has a net sump_gate"),
            ("empty", "", "no subcircuit ankercharge_integrator"),
        )
        for name, text, message in cases:
            with self.subTest(name):
                with self.assertRaisesRegex(netlist.NetlistError, message):
                    self.broken(text)

    def test_unreadable_files_refused(self):
        binary = self.folder / "binary.spice"
        binary.write_bytes(b"\xff\xfe\x00\x81")
        for path, message in ((self.folder / "absent.spice", "cannot read .*absent"),
                              (binary, "not a text file")):
            with self.subTest(path.name):
                with self.assertRaisesRegex(netlist.NetlistError, message):
                    netlist.read_definitions(path)


class DeckTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.header = self.folder / "header.spice"
        self.header.write_text("* header\n.param vdd=1.8\n")

    def deck(self, text):
        netlist = self.folder / "cells.spice"
        netlist.write_text(text)
        deck, broken, bias_source = loopgain.build_deck(self.header, netlist)
        return deck, netlist, bias_source

    def test_extracted_without_bias(self):
        deck, netlist, bias_source = self.deck(EXTRACTED.read_text())
        self.assertEqual(bias_source, "circuits/bias.spice")
        self.assertIn(f".include {loopgain.BIAS_SCHEMATIC}\n", deck)
        self.assertIn(f".include {netlist}\n", deck)
        # the bias schematic carries its line loads, the extracted integrator none of its own
        self.assertIn("Xbiaswires 0 ibias vbp vbpc vbnc vbcm ankercharge_bias_wires\n", deck)
        self.assertNotIn("Xotawires", deck)
        self.assertNotIn("Xnetworkwires", deck)
        self.assertIn("Xbias vdd 0 ibias vbp vbpc vbnc vbcm vcmi ankercharge_bias\n", deck)
        self.assertIn("Xloop vdd 0 vinp vinn vrefp vrefn vcmi vcmo vbp vbpc vbnc ibias vbcm p1 p1b p1a "
                      "p2 p2b p2a p2p p2pb p2n p2nb rsti rstib voutp voutn sump sumn vcmfb sump_gate "
                      "sumn_gate vcmfb_gate ankercharge_integrator_loop\n", deck)

    def test_extracted_with_bias(self):
        bias = ("\n.subckt ankercharge_bias vdd vss vbn vbp vbpc vbnc vbcm vcmi\n"
                "Xnref nrefs vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2\n.ends ankercharge_bias\n")
        deck, _, bias_source = self.deck(EXTRACTED.read_text() + bias)
        self.assertEqual(bias_source, "the netlist")
        self.assertNotIn("circuits/bias.spice", deck)

    def test_schematic_with_wire_loads(self):
        deck, _, _ = self.deck(SCHEMATIC.read_text())
        self.assertIn(f".include {loopgain.WIRE_LOADS}\n", deck)
        self.assertIn("Xotawires 0 xloop.xota.tail", deck)
        self.assertNotIn("xloop.sump", deck)
        self.assertNotIn("xloop.vcmfb", deck)

    def test_fixture_sections_and_probes(self):
        deck, _, _ = self.deck(EXTRACTED.read_text())
        for line in ("Vp2a p2a 0 {vdd}", "Vrsti rsti 0 0", "Rcmo cmos vcmo 100 noisy=0",
                     "Lsump sump vcmi 1e9", "Lcm cmx vcmfb 1e9", "Vgp sump_gate sump dc 0 ac 0",
                     "Igc 0 vcmfb_gate dc 0 ac 0", "set num_threads=1"):
            with self.subTest(line):
                self.assertIn(line + "\n", deck)
        self.assertEqual(deck.count("\nop\n"), 2)
        self.assertEqual(deck.count("\nwrdata "), 8)
        phase1 = deck[deck.index("* PHASE 1"):]
        self.assertIn("alter vp2a dc = 0\n", phase1)
        self.assertNotIn("alter vp2a", deck[:deck.index("* PHASE 1")])

    def test_port_without_bench_net_refused(self):
        text = EXTRACTED.read_text().replace("rstib voutp voutn", "rstib voutp voutn vsub", 1)
        with self.assertRaisesRegex(loopgain.LoopGainError, "port vsub of ankercharge_integrator_loop"):
            self.deck(text)


class MeasurementTest(unittest.TestCase):
    FREQUENCY = [1e3 * 10 ** (k / 40) for k in range(281)]

    @staticmethod
    def two_pole(frequency, gain=2000.0, first=20e3, second=120e6):
        s = 1j * frequency
        return gain / ((1 + s / first) * (1 + s / second))

    def injections(self, loop, output_impedance, input_impedance):
        # A loop that drives the upstream node through output_impedance from an open-circuit gain
        # set so that the loaded gain is the wanted one; the gate side is input_impedance.
        voltage = ([], [])
        current = ([], [])
        for f in self.FREQUENCY:
            ratio = output_impedance(f) / input_impedance(f)
            open_gain = loop(f) * (1 + ratio)
            voltage[0].append(-(open_gain + ratio))
            voltage[1].append(1.0)
            down = 0.5 / (1 + (1 + open_gain) / ratio)
            current[0].append(0.5 - down)
            current[1].append(down)
        return voltage, current

    def test_double_injection_known_answer(self):
        cases = (
            ("gate", lambda f: 2e3, lambda f: 1 / (2j * math.pi * f * 0.4e-12)),
            ("output", lambda f: 1e6 / (1 + 1j * f / 1e5), lambda f: 1 / (2j * math.pi * f * 2e-12)),
        )
        for name, output_impedance, input_impedance in cases:
            with self.subTest(name):
                voltage, current = self.injections(self.two_pole, output_impedance, input_impedance)
                gain = loopgain.loop_gain(voltage, current)
                for f, value in zip(self.FREQUENCY, gain):
                    self.assertLess(abs(value / self.two_pole(f) - 1), 1e-9)

    def test_margin_known_answer(self):
        gain = [self.two_pole(f) for f in self.FREQUENCY]
        low, high = 1e3, 1e10
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(self.two_pole(middle)) > 1 else (low, middle)
        expected_pm = 180 + math.degrees(cmath.phase(self.two_pole(low)))
        figures = loopgain.margin(self.FREQUENCY, gain)
        self.assertAlmostEqual(figures["crossover_mhz"], low / 1e6, delta=1e-3 * low / 1e6)
        self.assertAlmostEqual(figures["pm_deg"], expected_pm, delta=0.02)
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(abs(gain[0])), places=9)

    def test_margin_beyond_180_degrees(self):
        # three poles take the phase past -180 before crossover, so the margin is negative
        def loop(f):
            return self.two_pole(f, gain=1e4, first=1e4, second=1e6) / (1 + 1j * f / 2e6)
        figures = loopgain.margin(self.FREQUENCY, [loop(f) for f in self.FREQUENCY])
        self.assertLess(figures["pm_deg"], 0)

    def test_margin_refused_without_crossing(self):
        short = self.FREQUENCY[:120]
        with self.assertRaisesRegex(loopgain.LoopGainError, "never falls to 0 dB"):
            loopgain.margin(short, [self.two_pole(f) for f in short])
        with self.assertRaisesRegex(loopgain.LoopGainError, "below 0 dB from the start"):
            loopgain.margin(self.FREQUENCY, [self.two_pole(f, gain=0.5) for f in self.FREQUENCY])

    def test_sweep_files(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "phase2_diff_voltage.dat"
            header = " frequency upstream upstream downstream downstream\n"
            path.write_text(header + " 1e3 1 0 0.5 0\n 2e3 1 0 0.5 0\n")
            frequency, upstream, downstream = loopgain.read_sweep(path)
            self.assertEqual(frequency, [1e3, 2e3])
            self.assertEqual(downstream, [0.5, 0.5])
            for text, message in ((header + " 1e3 1 0 0.5\n 2e3 1 0 0.5 0\n", "5 finite numbers"),
                                  (header + " 1e3 1 0 nan 0\n 2e3 1 0 0.5 0\n", "5 finite numbers"),
                                  (header + " 1e3 1 0 x 0\n 2e3 1 0 0.5 0\n", "not a number"),
                                  (header, "holds 0 points"),
                                  (" frequency a a b b\n 1 1 0 1 0\n 2 1 0 1 0\n", "unexpected columns")):
                with self.subTest(message):
                    path.write_text(text)
                    with self.assertRaisesRegex(loopgain.LoopGainError, message):
                        loopgain.read_sweep(path)


class CommandTest(unittest.TestCase):
    def run_command(self, **environment):
        clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        clean.update(environment)
        return subprocess.run([str(COMMAND)], capture_output=True, text=True, cwd=ROOT, env=clean)

    def test_outside_signoff_refused(self):
        result = self.run_command()
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^loopgain: SIGNOFF_HEADER is not set")

    def test_garbled_netlist_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* header\n")
            result = self.run_command(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(GARBLED),
                                      SIGNOFF_DIR=folder)
            self.assertEqual(result.returncode, 2)
            self.assertNotIn("pm_", result.stdout)
            self.assertRegex(result.stderr, r"^loopgain: .*loop_garbled\.spice line 3: .*has no \.ends")
            self.assertFalse((Path(folder) / loopgain.DECK).exists())


class SimulationTest(unittest.TestCase):
    # Needs signoff, ngspice and the PDK, and fails without them.

    def figures(self, log):
        text = (ROOT / log).read_text()
        values = {}
        for name in ("pm_diff_deg", "pm_cm_deg"):
            found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
            self.assertEqual(len(found), 1, f"{log}: {name} printed {len(found)} times")
            values[name] = float(found[0])
        return values, text

    def test_failed_simulation_refused(self):
        # a header without the kit's models makes ngspice stop on the first device
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* no models\n.param vdd=1.8\n")
            environment = dict(os.environ, SIGNOFF_HEADER=str(header),
                               SIGNOFF_NETLIST=str(EXTRACTED), SIGNOFF_DIR=folder)
            result = subprocess.run([str(COMMAND)], capture_output=True, text=True, cwd=ROOT,
                                    env=environment)
            self.assertEqual(result.returncode, 2)
            self.assertNotIn("pm_", result.stdout)
            self.assertRegex(result.stderr, r"^loopgain: ngspice")
            self.assertTrue((Path(folder) / loopgain.LOG).exists())

    def test_gate_and_output_breaks_agree(self):
        result = subprocess.run(
            ["signoff", "sim", "signoff/ankercharge.toml", "loop", "loop_outputs", "--corner", "tt",
             "--schematic", "--samples", "0", "--out", COMPARISON_OUT],
            capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

        gates, gate_log = self.figures(f"{COMPARISON_OUT}/spec/loop/tt/command.log")
        outputs, output_log = self.figures(f"{COMPARISON_OUT}/spec/loop_outputs/tt/run.log")
        self.assertIn("schematic ankercharge_integrator with estimated wire loads", gate_log)
        for name in gates:
            with self.subTest(name):
                self.assertLess(abs(gates[name] - outputs[name]), AGREEMENT_DEG)

        # each switch state as well, so that the worse state cannot hide the other
        for phase in ("1", "2"):
            for loop, words in (("diff", "differential"), ("cm", "common-mode")):
                with self.subTest(phase=phase, loop=loop):
                    gate = re.search(rf"^phase{phase}_{loop}_pm_deg = (\S+)$", gate_log, re.MULTILINE)
                    output = re.search(rf"^phase {phase}: {words} loop .* margin (\S+) deg$",
                                       output_log, re.MULTILINE)
                    self.assertIsNotNone(gate)
                    self.assertIsNotNone(output)
                    self.assertLess(abs(float(gate.group(1)) - float(output.group(1))), AGREEMENT_DEG)


if __name__ == "__main__":
    unittest.main()
