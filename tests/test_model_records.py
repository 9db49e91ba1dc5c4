import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_records  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


class Failing(unittest.TestCase):

    def assertFails(self, call, *arguments):
        with contextlib.redirect_stderr(io.StringIO()) as stderr, self.assertRaises(SystemExit) as raised:
            call(*arguments)
        self.assertNotEqual(raised.exception.code, 0)
        self.assertIn("model_records:", stderr.getvalue())


class Linearity(Failing):

    def test_straight_line_then_bend(self):
        # 0.7 V/V to 400 mV at 1 mV steps, then the gain halves: the range ends near the bend
        points = [(0.001 * step, 0.46 + 0.7 * 0.001 * step) for step in range(401)]
        points += [(0.4 + 0.001 * step, 0.46 + 0.28 + 0.35 * 0.001 * step) for step in range(1, 201)]
        swing, gain, inl = model_records.linear_range(points)
        self.assertGreater(swing, 0.4)
        self.assertLess(swing, 0.45)
        self.assertAlmostEqual(gain, 0.7, delta=0.02)
        self.assertLessEqual(inl, 1.0)
        self.assertEqual(model_records.linear_range(points[::-1]), (swing, gain, inl))

    def test_falling_bus_has_no_range(self):
        points = [(0.01 * step, 0.6 - 0.7 * 0.01 * step) for step in range(10)]
        self.assertFails(model_records.linear_range, points)

    def test_repeated_swing_fails(self):
        self.assertFails(model_records.linear_range, [(0.0, 0.46), (0.01, 0.467), (0.01, 0.468), (0.02, 0.474)])

    def test_flagged_points_are_left_out_and_counted(self):
        rows = [(0.0, 0.46, 0.0), (0.3, 0.67, 0.0), (0.6, 0.8, 1.0), (0.61, 0.8, 1.0)]
        self.assertEqual(model_records.within_tables(rows), ([(0.0, 0.46), (0.3, 0.67)], 2))


class Population(Failing):

    def test_summary(self):
        summary = model_records.population_summary(model_records.read_population(case("population_small.dat")))
        self.assertEqual(summary["columns"], 4)
        self.assertEqual((summary["code_low"], summary["code_high"], summary["code_mode"]), (28, 30, 29))
        self.assertAlmostEqual(summary["error_mean"], (-1.1 + 2.6 - 4.5 + 0.4) / 4, places=9)
        # the worst keeps its sign, and only the one beyond 4 mV counts
        self.assertEqual(summary["error_worst"], -4.5)
        self.assertEqual(summary["over_limit"], 1)

    def test_worst_in_either_order(self):
        forward = model_records.population_summary([(29, 3.0), (30, -3.5)])
        backward = model_records.population_summary([(30, -3.5), (29, 3.0)])
        self.assertEqual(forward["error_worst"], -3.5)
        self.assertEqual(backward["error_worst"], -3.5)

    def test_garbled_or_headless_files_fail(self):
        for name in ("population_garbled.dat", "population_no_shift.dat", "no_such_file.dat"):
            with self.subTest(name=name):
                self.assertFails(model_records.read_population, case(name))


class Fpn(Failing):

    def test_sigma_of_the_fpn_row_only(self):
        found = model_records.fpn_by_corner(case("fpn_values.csv"))
        self.assertEqual(found["tt"], 0.38)
        self.assertEqual(found["ff_hot"], 0.31)

    def test_missing_corner_fails(self):
        self.assertFails(model_records.fpn_by_corner, case("fpn_values_short.csv"))
        self.assertFails(model_records.fpn_by_corner, case("no_such_file.csv"))


if __name__ == "__main__":
    unittest.main()
