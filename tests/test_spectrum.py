import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import spectrum

COMMAND = ROOT / "bin" / "sfdr"
CASES = ROOT / "tests" / "cases"

CYCLES = 65536
TONE_BIN = 73
LAST_BIN = CYCLES // 256
AMPLITUDE = 0.5  # -6 dBFS


def tone(bin_number, level_dbc=0.0, phase=0.0):
    """A sine of CYCLES samples at a bin, which may be fractional, level against the tone."""
    time = numpy.arange(CYCLES)
    amplitude = AMPLITUDE * 10 ** (level_dbc / 20)
    return amplitude * numpy.sin(2 * math.pi * bin_number * time / CYCLES + phase)


def modulator_bits(tone_bin=TONE_BIN):
    """Bits of the bench's loop with an ideal first integrator."""
    first = second = 0.0
    bits = []
    for level in tone(tone_bin):
        bit = 1 if level + 2 * first + second >= 0 else 0
        second += 0.5 * first
        first += 0.5 * (level - (2 * bit - 1))
        bits.append(bit)
    return bits


def write_bits(path, bits):
    path.write_text("".join(f"{bit}\n" for bit in bits))
    return path


def run_command(*arguments):
    return subprocess.run([str(COMMAND), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


class SpectrumTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    # KNOWN SPUR

    # A tolerance of 0.2 dB catches a factor of 2 in power (3 dB) or in amplitude (6 dB),
    # and a single-bin spur against the tone's lobe (3 dB for a coherent spur).
    def test_known_spur(self):
        for name, spur_bin, phase in (("coherent", 219, 0.3), ("between bins", 180.5, 1.1)):
            with self.subTest(name):
                samples = tone(TONE_BIN) + tone(spur_bin, -80.0, phase)
                figures = spectrum.measure(samples, TONE_BIN, LAST_BIN)
                self.assertAlmostEqual(figures["sfdr_db"], 80.0, delta=0.2)
                self.assertIn(figures["spur_bin"], (math.floor(spur_bin), math.ceil(spur_bin)))

    def test_larger_spur_picked(self):
        for levels, expected in (((-78.0, -86.0), 146), ((-86.0, -78.0), 219)):
            with self.subTest(levels=levels):
                samples = tone(TONE_BIN) + tone(146, levels[0]) + tone(219, levels[1], 0.7)
                figures = spectrum.measure(samples, TONE_BIN, LAST_BIN)
                self.assertAlmostEqual(figures["sfdr_db"], 78.0, delta=0.2)
                self.assertEqual(figures["spur_bin"], expected)

    def test_spur_above_band_ignored(self):
        samples = tone(TONE_BIN) + tone(300, -40.0) + tone(146, -90.0)
        figures = spectrum.measure(samples, TONE_BIN, LAST_BIN)
        self.assertAlmostEqual(figures["sfdr_db"], 90.0, delta=0.2)
        self.assertEqual(figures["spur_bin"], 146)

    def test_refused_without_tone(self):
        with self.assertRaisesRegex(spectrum.SpectrumError, "void run, the spur at bin 146"):
            spectrum.sfdr_db(tone(146, -20.0), TONE_BIN, LAST_BIN)
        for tone_bin, last_bin in ((8, LAST_BIN), (300, LAST_BIN), (TONE_BIN, CYCLES // 2)):
            with self.subTest(tone_bin=tone_bin, last_bin=last_bin):
                with self.assertRaisesRegex(spectrum.SpectrumError, "do not fit"):
                    spectrum.sfdr_db(tone(TONE_BIN), tone_bin, last_bin)

    # BAD INPUT

    def test_bad_input_refused(self):
        bits = modulator_bits()[:8]
        wrong_value = write_bits(self.folder / "wrong_value.dat", bits[:2] + [2] + bits[3:])
        empty = write_bits(self.folder / "empty.dat", [])

        cases = (
            (self.folder / "absent.dat", 8, r"cannot read .*absent\.dat"),
            (CASES / "sfdr_garbled.dat", 8, r"line 5: not a bit \('n/a'\)"),
            (wrong_value, 8, r"line 3: bit is 2, expected 0 or 1"),
            (empty, 8, r"empty\.dat is empty"),
            (write_bits(self.folder / "short.dat", bits[:7]), 8, r"holds 7 bits, expected 8"),
        )
        for path, count, message in cases:
            with self.subTest(path.name):
                with self.assertRaisesRegex(spectrum.SpectrumError, message):
                    spectrum.read_bits(path, count)

                result = run_command(path, "--count", count)
                self.assertEqual(result.returncode, 2)
                self.assertEqual(result.stdout, "")
                self.assertRegex(result.stderr, f"^sfdr: .*{message}.*\n$")

    # COMMAND

    def test_command_prints_figure(self):
        bits = modulator_bits()
        path = write_bits(self.folder / "sfdr_bits.dat", bits)
        expected = spectrum.measure(2.0 * numpy.array(bits) - 1.0, TONE_BIN, LAST_BIN)

        result = run_command(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(list(printed), ["sfdr_db", "spur_bin"])
        self.assertAlmostEqual(float(printed["sfdr_db"]), expected["sfdr_db"], delta=0.01)
        self.assertEqual(int(printed["spur_bin"]), expected["spur_bin"])
        self.assertGreater(expected["sfdr_db"], 70.0)

        result = run_command(write_bits(self.folder / "long.dat", bits + [0]))
        self.assertEqual(result.returncode, 2)
        self.assertRegex(result.stderr, r"^sfdr: .*holds 65537 bits, expected 65536\n$")

    def test_command_prints_no_figure_for_a_dead_loop(self):
        path = write_bits(self.folder / "stuck.dat", [1] * CYCLES)
        result = run_command(path)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, r"^sfdr: .*\n$")


if __name__ == "__main__":
    unittest.main()
