import os
import subprocess
import sys
import unittest

from script_case import ScriptCase

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join("scripts", "sar_figures.py")


def run_script(command, *cases):
    paths = [os.path.join(CASES, case) for case in cases]
    return subprocess.run([sys.executable, SCRIPT, command, *paths], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


class Reset(ScriptCase):

    def figure(self, case):
        return self.printed_figures(run_script("reset", case), {"unknown_outputs"})["unknown_outputs"]

    def test_clean(self):
        self.assertEqual(self.figure("sar_reset_clean.log"), 0)

    def test_code_left_out_of_reset(self):
        # six code bits at each of the six checks before the search, three X bits at the last three
        self.assertEqual(self.figure("sar_reset_unknown.log"), 45)

    def test_bad_logs(self):
        cases = {
            "sar_reset_missing.log": "cannot read",
            "sar_reset_fatal.log": "no unknown_outputs line",
            "sar_reset_unfinished.log": "did not finish",
            "sar_reset_twice.log": "2 times",
            "sar_reset_garbled.log": "does not parse",
        }
        for case, words in cases.items():
            with self.subTest(case=case):
                self.assertRefused(run_script("reset", case), words)


class Route(ScriptCase):

    def figure(self, log, report):
        return self.printed_figures(run_script("route", log, report), {"violations"})["violations"]

    def test_clean(self):
        self.assertEqual(self.figure("sar_route_clean.log", "sar_route_clean.rpt"), 0)

    def test_last_count_of_the_router(self):
        # four violations after the first pass, seven at the end
        self.assertEqual(self.figure("sar_route_seven.log", "sar_route_seven.rpt"), 7)

    def test_router_run_twice_in_either_order(self):
        self.assertEqual(self.figure("sar_route_repaired.log", "sar_route_clean.rpt"), 0)
        self.assertEqual(self.figure("sar_route_broken.log", "sar_route_seven.rpt"), 7)

    def test_bad_logs(self):
        cases = {
            ("sar_route_missing.log", "sar_route_clean.rpt"): "cannot read",
            ("sar_route_clean.log", "sar_route_missing.rpt"): "cannot read",
            ("sar_route_unfinished.log", "sar_route_seven.rpt"): "did not complete",
            ("sar_route_garbled.log", "sar_route_seven.rpt"): "does not parse",
            ("sar_route_error.log", "sar_route_clean.rpt"): "reports an error",
            ("sar_route_seven.log", "sar_route_clean.rpt"): "lists 0 violations, the log 7",
            ("sar_route_clean.log", "sar_route_seven.rpt"): "lists 7 violations, the log 0",
            ("sar_slack_met.rpt", "sar_route_clean.rpt"): "did not complete",
        }
        for (log, report), words in cases.items():
            with self.subTest(log=log, report=report):
                self.assertRefused(run_script("route", log, report), words)


class Slack(ScriptCase):

    def figure(self, table, check="sar_check_setup_clean.rpt"):
        return self.printed_figures(run_script("slack", table, check), {"worst_slack_ns"})["worst_slack_ns"]

    def test_met(self):
        # removal at the slow corner, 0.250043 ns
        self.assertAlmostEqual(self.figure("sar_slack_met.rpt"), 0.25, places=4)

    def test_worst_in_either_order(self):
        # 0.037 ns of hold at the fast corner against 0.074 ns of setup at the slow one
        self.assertAlmostEqual(self.figure("sar_slack_hold_fast.rpt"), 0.037, places=4)
        self.assertAlmostEqual(self.figure("sar_slack_hold_fast_reversed.rpt"), 0.037, places=4)
        self.assertAlmostEqual(self.figure("sar_slack_setup_slow.rpt"), 0.037, places=4)

    def test_negative(self):
        self.assertAlmostEqual(self.figure("sar_slack_negative.rpt"), -0.1234, places=4)

    def test_bad_tables(self):
        clean = "sar_check_setup_clean.rpt"
        cases = {
            ("sar_slack_missing.rpt", clean): "cannot read",
            ("sar_slack_met.rpt", "sar_check_setup_missing.rpt"): "cannot read",
            ("sar_slack_met.rpt", "sar_check_setup_no_output_delay.rpt"): "missing set_output_delay",
            ("sar_slack_no_fast_hold.rpt", clean): "no hold path at the fast corner",
            ("sar_slack_infinite.rpt", clean): "not of a constrained path",
            ("sar_slack_unconstrained.rpt", clean): "not of a constrained path",
            ("sar_slack_garbled.rpt", clean): "does not parse",
            ("sar_slack_other_corner.rpt", clean): "unknown corner typical",
            ("sar_slack_short_row.rpt", clean): "3 fields",
            ("sar_slack_no_header.rpt", clean): "no header",
            ("sar_check_setup_clean.rpt", clean): "no header",
        }
        for (table, check), words in cases.items():
            with self.subTest(table=table, check=check):
                self.assertRefused(run_script("slack", table, check), words)

    def test_usage(self):
        self.assertRefused(run_script("timing", "sar_slack_met.rpt"), "usage")
        self.assertRefused(run_script("slack", "sar_slack_met.rpt"), "takes 2 files, got 1")


if __name__ == "__main__":
    unittest.main()
