import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = Path(ROOT) / "tests" / "cases" / "datasheet"
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_data  # noqa: E402


class RunFolder(unittest.TestCase):
    """A spec folder laid out as signoff leaves it, from the files in tests/cases/datasheet."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = Path(self.folder.name) / "spec"
        for corner in datasheet_data.CORNERS:
            self.place("ramp.dat", f"ramp/{corner}/ramp.dat")
            self.place("fpn_low.log", f"fpn/{corner}_sample_1/run.log")
            self.place("fpn_high.log", f"fpn/{corner}_sample_2/run.log")
        self.place("settle_cold.log", "settle/ss_cold/run.log")
        self.place("settle_hot.log", "settle/ss_hot/run.log")
        for corner in datasheet_data.SETTLE_CORNERS:
            self.place("settle_fall.dat", f"settle/{corner}/settle_fall.dat")
            self.place("settle_rise.dat", f"settle/{corner}/settle_rise.dat")
        self.place("wakeup.log", "wakeup/ss_cold/run.log")
        self.place("wakeup_errors.dat", "wakeup/ss_cold/wakeup_errors.dat")
        self.place("wakeup_bias.dat", "wakeup/ss_cold/wakeup_bias.dat")

    def tearDown(self):
        self.folder.cleanup()

    def place(self, case, where):
        target = self.spec / where
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)

    def refused(self, words):
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr), self.assertRaises(SystemExit) as caught:
            datasheet_data.read_run(self.spec)
        self.assertNotEqual(caught.exception.code, 0)
        lines = stderr.getvalue().splitlines()
        self.assertEqual(len(lines), 1, stderr.getvalue())
        self.assertIn(words, lines[0])


class Reading(RunFolder):

    def test_known_run(self):
        run = datasheet_data.read_run(self.spec)
        self.assertEqual(run["settle"]["ss_cold"]["settle_ns"], 69.217)
        self.assertEqual(run["settle"]["ss_hot"]["settle_ns"], 78.529)
        time_ns, bus, error = run["settle"]["ss_hot"]["fall"]
        self.assertEqual(time_ns, [-20, 0, 50, 180])
        self.assertEqual(bus[-1], 0.418)
        self.assertEqual(error[-1], -0.01)
        self.assertEqual(run["settle"]["ss_hot"]["rise"][2][2], -0.3)
        self.assertEqual(run["wakeup"]["wake_us"], 1.78)
        wake, read_error = run["wakeup"]["errors"]
        self.assertEqual(wake, [1.62, 1.72, 1.82, 1.78])
        self.assertEqual(read_error[3], 0.9337)
        after, vclamp, pbias, nbias = run["wakeup"]["bias"]
        self.assertEqual((after[1], vclamp[1], pbias[1], nbias[1]), (0.5, -2.5, 40.0, -9.0))
        self.assertEqual(run["fpn"]["tt"], [461.08, 461.53])
        self.assertEqual(run["ramp"]["sf_cold"], ([0, 0.1, 0.2, 0.3], [0.461, 0.531, 0.601, 0.671]))

    def test_last_printed_value_counts(self):
        self.assertEqual(datasheet_data.printed(self.spec / "wakeup/ss_cold/run.log", "wake_us"), 1.78)
        self.assertEqual(datasheet_data.printed(self.spec / "settle/ss_cold/run.log", "settle_ns"), 69.217)


class Refusals(RunFolder):

    def test_missing_data_file(self):
        (self.spec / "wakeup/ss_cold/wakeup_bias.dat").unlink()
        self.refused("no ")
        self.refused("wakeup_bias.dat")

    def test_missing_run_log(self):
        (self.spec / "settle/ss_hot/run.log").unlink()
        self.refused("settle/ss_hot/run.log")

    def test_missing_fpn_samples(self):
        shutil.rmtree(self.spec / "fpn")
        self.refused("no fpn samples at tt")

    def test_garbled_data_file(self):
        self.place("settle_garbled.dat", "settle/ss_cold/settle_rise.dat")
        self.refused("does not parse")

    def test_missing_column(self):
        self.place("settle_no_error.dat", "settle/ss_hot/settle_fall.dat")
        self.refused("no column named error_mv")

    def test_one_row(self):
        self.place("settle_one_row.dat", "settle/ss_hot/settle_fall.dat")
        self.refused("at least 2")

    def test_log_without_figure(self):
        self.place("settle_no_figure.log", "settle/ss_cold/run.log")
        self.refused("has no settle_ns")


if __name__ == "__main__":
    unittest.main()
