import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "scripts", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def read(case):
    with open(os.path.join(CASES, case)) as handle:
        return handle.read()


class ParseRun(unittest.TestCase):

    def test_figures_and_met_row(self):
        figures, rows = crossings.parse_run("eclipse", "ff_hot_low", read("crossings_met.txt"))
        self.assertEqual(figures["eclipse_mv"], "354.06")
        self.assertEqual(figures["signal"], "0.8948..1.4241")
        self.assertEqual(len(figures), 7)
        self.assertEqual(rows, [("eclipse", "met", "354.06 mV (at least 0) at ff_hot_low")])
        self.assertEqual(crossings.verdict(rows), "met")

    def test_missed_rows_are_named(self):
        figures, rows = crossings.parse_run("cds", "sf_hot", read("crossings_missed.txt"))
        self.assertEqual(figures["gain"], "0.49501")
        self.assertEqual([status for _, status, _ in rows], ["missed", "missed", "met", "missed"])
        self.assertEqual(crossings.verdict(rows), "missed function_tt, function, dark_history")

    def test_a_miss_wins_in_either_order(self):
        met = ("clamp_current", "met", "1 uA")
        missed = ("dark_history", "missed", "13 mV")
        self.assertEqual(crossings.verdict([met, missed]), "missed dark_history")
        self.assertEqual(crossings.verdict([missed, met]), "missed dark_history")
        self.assertEqual(crossings.verdict([]), "no row")

    def test_not_measured_is_a_failure(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.parse_run("eclipse", "ss_hot", read("crossings_not_measured.txt"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.parse_run("settle", "fs_cold", read("crossings_garbled.txt"))

    def test_figures_of_another_corner_fail(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.parse_run("settle", "fs_cold", read("crossings_other_corner.txt"))

    def test_empty_output_fails(self):
        with self.assertRaises(crossings.CrossingsError):
            crossings.parse_run("settle", "fs_cold", "")


class Configuration(unittest.TestCase):

    def test_corners_hold_the_crossings(self):
        table = crossings.corners()
        names = [corner["name"] for corner, _ in table]
        self.assertEqual(names[:2], ["ss_cold", "sf_cold"])
        self.assertIn("ff_hot_low", names)
        low = dict((corner["name"], corner) for corner, _ in table)["ff_hot_low"]
        self.assertEqual((low["process"], low["vdd"], low["temp"]), ("ff", 1.7, 85))


if __name__ == "__main__":
    unittest.main()
