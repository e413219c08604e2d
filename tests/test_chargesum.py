import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import chargesum

COMMAND = ROOT / "bin" / "chargesum"
CASES = ROOT / "tests" / "cases"

CS = 1e-12
CI = 2e-12
FULL_SCALE = 1.2 * CS
REFERENCE_VOLTS = 0.3
ORDER = ("cycle", "voutp", "voutn", "vsump", "vsumn", "vinp", "vinn",
         "bit", "vrefp", "vrefn", "cs", "ci", "vcm")  # shuffled, with one extra column

# Input and bit pairs giving ideal charges of +1.2, -1.2, +0.6 and -0.6 pC.
PATTERN = [(0.9, 0), (-0.9, 1), (0.9, 1), (-0.9, 0)]
INPUTS = PATTERN[:2] + PATTERN * 4  # 18 transfers, 16 fitted


def make_rows(inputs, gain=1.0, offset=0.0, errors=None):
    errors = errors or {}
    rows = []
    across_p, across_n = 0.05, -0.05
    for k in range(len(inputs) + 1):
        volts, bit = inputs[min(k, len(inputs) - 1)]
        summing_p = 0.9 + 0.004 * (k % 3)
        summing_n = 0.9 - 0.003 * (k % 2)
        rows.append({
            "cycle": k, "vinp": 0.9 + volts / 2, "vinn": 0.9 - volts / 2,
            "vrefp": 0.9 + REFERENCE_VOLTS / 2, "vrefn": 0.9 - REFERENCE_VOLTS / 2,
            "bit": bit, "vsump": summing_p, "vsumn": summing_n,
            "voutp": summing_p + across_p, "voutn": summing_n + across_n,
            "cs": CS, "ci": CI, "vcm": 0.9,
        })

        # split the differential charge evenly over both sides
        sign = 1 if bit else -1
        ideal = CS * (volts - sign * REFERENCE_VOLTS)
        charge = gain * ideal + offset + errors.get(k, 0.0)
        across_p += charge / (2 * CI)
        across_n -= charge / (2 * CI)
    return rows


def write_record(path, rows, order=ORDER):
    lines = [" ".join(order)]
    lines += [" ".join(f"{row[name]:.8e}" for name in order) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_command(*arguments):
    return subprocess.run([str(COMMAND), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


class ChargeSumTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def figures(self, rows, skip=2):
        path = write_record(self.folder / "record.dat", rows)
        return chargesum.compute_figures(chargesum.read_record(path), skip)

    # KNOWN ANSWER

    # A 6 fC residual (0.5 % of full scale) on transfer 7 is balanced by -2 fC on transfers
    # 3, 11 and 15, which carry the same ideal charge, so the fit returns the built g and q0.
    KNOWN_ERRORS = {7: 6e-15, 3: -2e-15, 11: -2e-15, 15: -2e-15}

    def check_known_answer(self, figures):
        self.assertAlmostEqual(figures["charge_error_pct"], 0.5, delta=1e-5)
        self.assertAlmostEqual(figures["gain_error_pct"], 0.3, delta=1e-5)
        self.assertAlmostEqual(figures["offset_mv"], -1.5, delta=1e-4)
        self.assertEqual(figures["worst_transfer"], 7)
        self.assertEqual(figures["transfers"], 16)

    def test_known_answer(self):
        for gain in (1.003, 0.997):
            with self.subTest(gain=gain):
                rows = make_rows(INPUTS, gain=gain, offset=-3e-15, errors=self.KNOWN_ERRORS)
                self.check_known_answer(self.figures(rows))

    def test_broken_rules_miss_the_known_answer(self):
        # Each altered record makes the correct rule give what one broken rule would give.
        rows = make_rows(INPUTS, gain=1.003, offset=-3e-15, errors=self.KNOWN_ERRORS)
        record = chargesum.read_record(write_record(self.folder / "record.dat", rows))
        one_half = dict(record, voutn=record["vsumn"])
        charge_sign = dict(record, voutp=record["voutn"], voutn=record["voutp"],
                           vsump=record["vsumn"], vsumn=record["vsump"])
        bit_sign = dict(record, bit=[1 - bit for bit in record["bit"]])
        for name, broken in (("one half", one_half), ("charge sign", charge_sign),
                             ("sign of s", bit_sign)):
            with self.subTest(name):
                figures = chargesum.compute_figures(broken)
                with self.assertRaises(AssertionError):
                    self.check_known_answer(figures)

    # WORST TRANSFER

    def test_worst_found_first_and_last(self):
        for errors, worst in (({2: 5e-15, 17: 2e-15}, 2), ({2: 2e-15, 17: 5e-15}, 17)):
            with self.subTest(worst=worst):
                figures = self.figures(make_rows(INPUTS, errors=errors))
                self.assertEqual(figures["worst_transfer"], worst)

    # SKIP RULE

    def test_first_two_transfers_skipped(self):
        rows = make_rows(INPUTS, errors={1: 0.1 * FULL_SCALE})
        path = write_record(self.folder / "record.dat", rows)
        record = chargesum.read_record(path)

        default = chargesum.compute_figures(record)
        self.assertEqual(default["transfers"], 16)
        self.assertLess(default["charge_error_pct"], 1e-4)

        included = chargesum.compute_figures(record, skip=1)
        self.assertEqual(included["transfers"], 17)
        self.assertEqual(included["worst_transfer"], 1)

    # RANGE

    def test_short_range_refused(self):
        lead = PATTERN[:2]
        reached = self.figures(make_rows(lead + [(0.9, 0), (-0.9, 1), (0.9, 0)]))
        self.assertEqual(reached["transfers"], 3)

        # 0.72 V against the 0.3 V reference gives 0.85 of full scale
        for fitted, fraction in (([(0.72, 0), (-0.9, 1), (0.72, 0)], r"\+0\.850"),
                                 ([(0.9, 0), (-0.72, 1), (0.9, 0)], r"-0\.850")):
            with self.subTest(fraction=fraction):
                with self.assertRaisesRegex(chargesum.ChargeSumError,
                                            f"void run.*{fraction}.*of full scale"):
                    self.figures(make_rows(lead + fitted))

    # BAD INPUT

    def test_bad_input_refused(self):
        rows = make_rows(INPUTS)
        short_row = write_record(self.folder / "short.dat", rows)
        lines = short_row.read_text().splitlines()
        lines[4] = lines[4].rsplit(maxsplit=1)[0]
        short_row.write_text("\n".join(lines) + "\n")
        no_column = write_record(self.folder / "no_column.dat", rows,
                                 [name for name in ORDER if name != "vsumn"])

        cases = (
            (self.folder / "absent.dat", r"cannot read .*absent\.dat"),
            (CASES / "chargesum_garbled.dat", r"line 5: vsump is not a number \('n/a'\)"),
            (short_row, r"line 5: 12 fields, the header has 13"),
            (no_column, r"missing column vsumn"),
        )
        for path, message in cases:
            with self.subTest(path.name):
                with self.assertRaisesRegex(chargesum.ChargeSumError, message):
                    chargesum.compute_figures(chargesum.read_record(path))

                result = run_command(path)
                self.assertEqual(result.returncode, 2)
                self.assertEqual(result.stdout, "")
                self.assertRegex(result.stderr, f"^chargesum: .*{message}.*\n$")

    def test_bad_values_refused(self):
        record = chargesum.read_record(write_record(self.folder / "record.dat", make_rows(INPUTS)))
        cases = (
            ("changing cs", dict(record, cs=[CS] * 18 + [1.1 * CS]), "cs is not constant"),
            ("zero ci", dict(record, ci=[0.0] * 19), "ci must be positive"),
            ("too few", {name: values[:5] for name, values in record.items()},
             "leave 2 after skipping 2"),
        )
        for name, broken, message in cases:
            with self.subTest(name):
                with self.assertRaisesRegex(chargesum.ChargeSumError, message):
                    chargesum.compute_figures(broken)

        with self.assertRaisesRegex(chargesum.ChargeSumError, "singular"):
            self.figures(make_rows([(0.9, 0)] * 5))

        path = write_record(self.folder / "nan.dat", make_rows(INPUTS))
        path.write_text(path.read_text().replace("9.00000000e-01", "nan", 1))
        with self.assertRaisesRegex(chargesum.ChargeSumError, "is not finite"):
            chargesum.read_record(path)

    # COMMAND

    def test_command_prints_figures(self):
        rows = make_rows(INPUTS, gain=1.003, offset=-3e-15, errors=self.KNOWN_ERRORS)
        path = write_record(self.folder / "record.dat", rows)
        for arguments, transfers in (((path,), "16"), ((path, "--skip", "0"), "18")):
            with self.subTest(arguments=arguments[1:]):
                result = run_command(*arguments)
                self.assertEqual(result.returncode, 0, result.stderr)
                printed = dict(line.split(" = ") for line in result.stdout.splitlines())
                self.assertEqual(list(printed), ["charge_error_pct", "gain_error_pct",
                                                 "offset_mv", "worst_transfer", "transfers"])
                self.assertEqual(printed["transfers"], transfers)

        result = run_command(path, "--skip", "two")
        self.assertEqual(result.returncode, 2)
        self.assertRegex(result.stderr, r"^chargesum: .*invalid int value.*\n$")


if __name__ == "__main__":
    unittest.main()
