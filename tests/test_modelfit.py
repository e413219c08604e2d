import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import modelfit

CASES = ROOT / "tests" / "cases"


def sweep(gain_db, start=-1.04, stop=1.04, points=105):
    """A DC sweep whose incremental gain is gain_db(v), by integrating dv/A from the centre."""
    fine = np.linspace(start, stop, 20801)
    slope = -1 / 10 ** (gain_db(fine) / 20)
    differential_input = np.concatenate([[0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(fine))])
    differential_input -= np.interp(0.0, fine, differential_input)
    output = np.linspace(start, stop, points)
    return output, np.interp(output, fine, differential_input)


def step_record(steps, period=1e-9, kick=0.1):
    """Clock and output of long transfer phases: a wrong-way kick, slewing, then a single pole."""
    time, output, clock = [], [], []
    level, now = 0.0, 0.0
    for size, rate, tau in steps:
        for _ in range(100):                       # phase 1, 100 ns
            time.append(now), output.append(level), clock.append(1.8)
            now += period
        start, target = now, level + size
        linear = min(abs(size) + kick, rate * tau)
        slewing = (abs(size) + kick - linear) / rate
        for index in range(400):                   # phase 2, 400 ns
            elapsed = now - start
            if elapsed < slewing:
                value = level - math.copysign(kick, size) + math.copysign(rate * elapsed, size)
            else:
                value = target - math.copysign(linear * math.exp(-(elapsed - slewing) / tau), size)
            time.append(now), output.append(value), clock.append(0.0)
            now += period
        level = target
    time.append(now), output.append(level), clock.append(1.8)
    return np.array(time), np.array(output), np.array(clock)


def characterization(k, offset, ratio, coefficients, pattern, release=2):
    state = 0.0
    rows = {"cycle": [], "vid": [], "vref": [], "bit": [], "vout": []}
    cycles = [(0.0, 0)] * release + pattern + [(0.0, 0)]
    for cycle, (level, bit) in enumerate(cycles):
        rows["cycle"].append(cycle), rows["vid"].append(level), rows["vref"].append(0.6)
        rows["bit"].append(bit), rows["vout"].append(state)
        if release <= cycle < len(cycles) - 1:
            sign = 1 if bit else -1
            state += k * (level - sign * 0.6) - ratio * state / modelfit.gain(coefficients, state) + offset
    return {name: np.array(values) for name, values in rows.items()}


PATTERN = [(0.0, 0), (-0.6, 0), (-0.6, 1), (0.6, 0), (-0.3, 1), (0.3, 0),
           (0.6, 1), (-0.3, 1), (0.3, 1), (0.6, 0), (-0.3, 1), (0.3, 0)]


class GainCurveTest(unittest.TestCase):
    def test_known_curve(self):
        output, differential_input = sweep(lambda v: 70 - 40 * v ** 2)
        curve = modelfit.gain_curve(output, differential_input)
        self.assertAlmostEqual(curve["centre_db"], 70, delta=0.05)
        self.assertAlmostEqual(curve["clip_high"], math.sqrt(0.75), delta=0.005)
        self.assertAlmostEqual(curve["clip_low"], -math.sqrt(0.75), delta=0.005)
        self.assertLess(curve["fit_error_db"], 0.05)
        self.assertAlmostEqual(float(modelfit.polynomial(curve["coefficients"], 0.5)), 60, delta=0.1)

    def test_half_the_gain_reads_6_db_less(self):
        output, differential_input = sweep(lambda v: 70 - 40 * v ** 2)
        curve = modelfit.gain_curve(output, 2 * differential_input)
        self.assertAlmostEqual(curve["centre_db"], 70 - 20 * math.log10(2), delta=0.05)

    def test_unequal_clip_points_in_both_orders(self):
        for shift in (0.1, -0.1):
            output, differential_input = sweep(lambda v: 70 - 40 * (v - shift) ** 2)
            curve = modelfit.gain_curve(output, differential_input)
            self.assertAlmostEqual(curve["clip_high"], shift + math.sqrt(0.75), delta=0.005)
            self.assertAlmostEqual(curve["clip_low"], shift - math.sqrt(0.75), delta=0.005)

    def test_clip_at_the_sweep_end_when_the_gain_holds(self):
        output, differential_input = sweep(lambda v: 70 - 20 * v ** 2)
        curve = modelfit.gain_curve(output, differential_input)
        self.assertEqual((curve["clip_low"], curve["clip_high"]), (-1.0, 1.0))

    def test_swapped_sign_is_refused(self):
        output, differential_input = sweep(lambda v: 70 - 40 * v ** 2)
        with self.assertRaisesRegex(modelfit.FitError, "no positive gain"):
            modelfit.gain_curve(output, -differential_input)

    def test_incomplete_curve_is_refused(self):
        output, differential_input = sweep(lambda v: 70 - 40 * v ** 2, start=-1.04, stop=0.9)
        with self.assertRaisesRegex(modelfit.FitError, "incomplete"):
            modelfit.gain_curve(output, differential_input)

    def test_negative_gain_step_inside_the_range_is_refused(self):
        output, differential_input = sweep(lambda v: 70 - 40 * v ** 2)
        differential_input[10] = differential_input[12]
        with self.assertRaisesRegex(modelfit.FitError, "no positive gain"):
            modelfit.gain_curve(output, differential_input)


class StepResponseTest(unittest.TestCase):
    def test_known_slew_and_time_constant(self):
        time, output, clock = step_record([(0.6, 60e6, 5e-9), (-0.6, 60e6, 5e-9)])
        figures = modelfit.step_response(time, output, clock, 1.8)
        self.assertAlmostEqual(figures["slew"] / 60e6, 1, delta=0.01)
        self.assertAlmostEqual(figures["tau"] / 5e-9, 1, delta=0.02)

    def test_worse_step_is_taken_in_both_orders(self):
        for steps in ([(0.6, 80e6, 4e-9), (-0.6, 40e6, 6e-9)], [(0.6, 40e6, 6e-9), (-0.6, 80e6, 4e-9)]):
            figures = modelfit.step_response(*step_record(steps), 1.8)
            self.assertAlmostEqual(figures["slew"] / 40e6, 1, delta=0.01)
            self.assertAlmostEqual(figures["tau"] / 6e-9, 1, delta=0.02)

    def test_a_step_that_does_not_move_is_refused(self):
        with self.assertRaisesRegex(modelfit.FitError, "moved"):
            modelfit.step_response(*step_record([(0.6, 60e6, 5e-9), (0.0, 60e6, 5e-9)]), 1.8)

    def test_one_long_phase_is_refused(self):
        with self.assertRaisesRegex(modelfit.FitError, "1 long transfer phases"):
            modelfit.step_response(*step_record([(0.6, 60e6, 5e-9)]), 1.8)

    def test_unsettled_part(self):
        self.assertAlmostEqual(modelfit.unsettled(0.6, 100e-9, 60e6, 5e-9),
                               0.3 * math.exp(-(100e-9 - 5e-9) / 5e-9), places=15)
        self.assertAlmostEqual(modelfit.unsettled(-0.6, 5e-9, 60e6, 5e-9), -0.3, places=12)
        self.assertEqual(modelfit.unsettled(0.0, 100e-9, 60e6, 5e-9), 0.0)


class TransferFitTest(unittest.TestCase):
    COEFFICIENTS = [66.0, 0.0, -10.0]

    def fit(self, record):
        return modelfit.fit_transfer(record, 2, 0.5, self.COEFFICIENTS, 60e6, 5e-9, 100e-9)

    def test_known_k_and_offset(self):
        for k, offset in ((0.4978, 0.4e-3), (0.25, -1.0e-3)):
            figures = self.fit(characterization(k, offset, 0.5, self.COEFFICIENTS, PATTERN))
            self.assertAlmostEqual(figures["k"], k, delta=1e-6)
            self.assertAlmostEqual(figures["vos"], offset, delta=1e-7)
            self.assertEqual(figures["transfers"], len(PATTERN) - 2)

    def test_inverted_bits_give_a_wrong_fit(self):
        record = characterization(0.4978, 0.0, 0.5, self.COEFFICIENTS, PATTERN)
        record["bit"] = 1 - record["bit"]
        figures = self.fit(record)
        self.assertGreater(figures["residual"], 0.1)

    def test_finite_gain_term_is_removed(self):
        record = characterization(0.4978, 0.0, 0.5, self.COEFFICIENTS, PATTERN)
        ignored = modelfit.fit_transfer(record, 2, 0.5, [200.0], 60e6, 5e-9, 100e-9)
        kept = self.fit(record)
        self.assertLess(kept["residual"], 1e-9)
        self.assertGreater(ignored["residual"], 20e-6)

    def test_too_short_a_record_is_refused(self):
        record = characterization(0.4978, 0.0, 0.5, self.COEFFICIENTS, PATTERN[:4])
        with self.assertRaisesRegex(modelfit.FitError, "transfers to fit"):
            self.fit(record)


class RecordTest(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaisesRegex(modelfit.FitError, "cannot read"):
            modelfit.read_columns(CASES / "no_such_record.dat", ["cycle", "vout"])

    def test_garbled_record(self):
        with self.assertRaisesRegex(modelfit.FitError, "line 4: vout is not a number"):
            modelfit.read_columns(CASES / "model_record_garbled.dat", ["cycle", "vout"])

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.dat"
            path.write_text("cycle vid\n0 0.1\n")
            with self.assertRaisesRegex(modelfit.FitError, "missing column vout"):
                modelfit.read_columns(path, ["cycle", "vout"])

    def test_header_without_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.dat"
            path.write_text("cycle vout\n")
            with self.assertRaisesRegex(modelfit.FitError, "no rows"):
                modelfit.read_columns(path, ["cycle", "vout"])


if __name__ == "__main__":
    unittest.main()
