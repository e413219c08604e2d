import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import modelbench
import modelcompare

RELEASE = 2


def replay(differences=None, held=0.0, moved=True):
    """Transistor and model records of the replayed tone, the model off by differences[t] at
    transfer t; the transistor output sits at held in reset and starts from there."""
    differences = differences or {}
    pattern = modelbench.replay_pattern()
    steps = modelbench.ideal_steps(pattern)
    measured = {"cycle": [], "vout": []}
    modelled = {"cycle": [], "vout": []}
    state = model = 0.0
    for cycle in range(RELEASE + len(steps) + 1):
        measured["cycle"].append(cycle), measured["vout"].append(held + state)
        modelled["cycle"].append(cycle), modelled["vout"].append(model)
        transfer = cycle - RELEASE + 1
        if 1 <= transfer <= len(steps) and moved:
            state += steps[transfer - 1]
            model += steps[transfer - 1] + differences.get(transfer, 0.0)
    return measured, modelled, steps


class CompareTest(unittest.TestCase):
    def test_known_difference(self):
        measured, modelled, steps = replay({50: 0.15e-3})
        figures = modelcompare.compare(measured, modelled, RELEASE, steps)
        self.assertAlmostEqual(figures["step_error_pct"], 0.025, places=9)
        self.assertEqual(figures["worst_transfer"], 50)
        self.assertEqual(figures["compared"], 98)

    def test_a_lasting_offset_counts_once(self):
        # a model that is off by 0.3 mV from transfer 20 on differs in one increment only
        measured, modelled, steps = replay({20: 0.3e-3})
        figures = modelcompare.compare(measured, modelled, RELEASE, steps)
        self.assertAlmostEqual(figures["step_error_pct"], 0.05, places=9)

    def test_larger_difference_wins_in_both_orders(self):
        for differences in ({10: 0.1e-3, 60: -0.2e-3}, {10: -0.2e-3, 60: 0.1e-3}):
            measured, modelled, steps = replay(differences)
            figures = modelcompare.compare(measured, modelled, RELEASE, steps)
            self.assertAlmostEqual(figures["step_error_pct"], 100 * 0.2e-3 / 0.6, places=9)
            self.assertEqual(figures["worst_transfer"], min(differences, key=differences.get))

    def test_first_two_transfers_are_left_out(self):
        measured, modelled, steps = replay({2: 5e-3, 30: 0.06e-3})
        figures = modelcompare.compare(measured, modelled, RELEASE, steps)
        self.assertAlmostEqual(figures["step_error_pct"], 0.01, places=9)

    def test_peak_of_the_transistor_run(self):
        measured, modelled, steps = replay()
        measured["vout"][50] = -0.58
        figures = modelcompare.compare(measured, modelled, RELEASE, steps)
        self.assertAlmostEqual(figures["out_peak_v"], 0.58, places=12)
        self.assertLess(figures["model_peak_v"], 0.4)

    def test_run_that_never_leaves_reset_is_void(self):
        measured, modelled, steps = replay(moved=False)
        with self.assertRaisesRegex(modelcompare.CompareError, "void run, .* moved"):
            modelcompare.compare(measured, modelled, RELEASE, steps)

    def test_release_a_cycle_late_is_void(self):
        measured, modelled, steps = replay()
        measured["vout"] = [0.0] + measured["vout"][:-1]
        with self.assertRaisesRegex(modelcompare.CompareError, "void run"):
            modelcompare.compare(measured, modelled, RELEASE, steps)

    def test_first_step_the_wrong_way_is_not_void(self):
        # the output left reset on time, so the run is judged; transfer 1 is not compared
        measured, modelled, steps = replay()
        for row in range(RELEASE + 1, len(measured["vout"])):
            measured["vout"][row] -= 2 * steps[0]
        figures = modelcompare.compare(measured, modelled, RELEASE, steps)
        self.assertAlmostEqual(figures["step_error_pct"], 0.0, places=9)

    def test_release_a_cycle_early_is_void(self):
        measured, modelled, steps = replay()
        measured["vout"] = measured["vout"][1:] + [measured["vout"][-1]]
        with self.assertRaisesRegex(modelcompare.CompareError, "void run, .* in reset"):
            modelcompare.compare(measured, modelled, RELEASE, steps)

    def test_output_off_centre_in_reset_is_void(self):
        measured, modelled, steps = replay(held=0.012)
        with self.assertRaisesRegex(modelcompare.CompareError, r"void run, .*\+12\.0 mV in reset"):
            modelcompare.compare(measured, modelled, RELEASE, steps)

    def test_output_near_centre_in_reset_is_judged(self):
        measured, modelled, steps = replay(held=0.008)
        figures = modelcompare.compare(measured, modelled, RELEASE, steps)
        self.assertAlmostEqual(figures["step_error_pct"], 0.0, places=9)

    def test_small_increments_are_void(self):
        measured, modelled, steps = replay()
        measured["vout"] = [0.5 * value for value in measured["vout"]]
        modelled["vout"] = [0.5 * value for value in modelled["vout"]]
        with self.assertRaisesRegex(modelcompare.CompareError, "void run, .* increments"):
            modelcompare.compare(measured, modelled, RELEASE, steps)

    def test_missing_cycle_fails(self):
        measured, modelled, steps = replay()
        del modelled["cycle"][-1], modelled["vout"][-1]
        with self.assertRaisesRegex(modelcompare.CompareError, "model record lacks cycle 102"):
            modelcompare.compare(measured, modelled, RELEASE, steps)

    def test_repeated_cycle_fails(self):
        measured, modelled, steps = replay()
        measured["cycle"][5] = 4
        with self.assertRaisesRegex(modelcompare.CompareError, "repeats a cycle"):
            modelcompare.compare(measured, modelled, RELEASE, steps)


class ReplayTest(unittest.TestCase):
    def test_feed_forward_loop_on_the_replayed_tone(self):
        # the ideal loop takes this integrator to 0.60 of the reference, with increments of
        # +0.56 and -0.54 V at the output
        steps = modelbench.ideal_steps(modelbench.replay_pattern())
        states, state = [], 0.0
        for step in steps:
            state += step
            states.append(state)
        self.assertAlmostEqual(max(abs(value) for value in states) / 0.6, 0.603, delta=0.001)
        self.assertAlmostEqual(max(steps), 0.565, delta=0.001)
        self.assertAlmostEqual(min(steps), -0.544, delta=0.001)

    def test_steady_input_gives_its_density_of_ones(self):
        bits = modelbench.feed_forward_bits([0.5] * 4000)
        self.assertAlmostEqual(sum(bits) / len(bits), 0.75, delta=0.002)
        bits = modelbench.feed_forward_bits([-0.5] * 4000)
        self.assertAlmostEqual(sum(bits) / len(bits), 0.25, delta=0.002)


if __name__ == "__main__":
    unittest.main()
