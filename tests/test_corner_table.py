import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(schematic, extracted, output):
    return subprocess.run([sys.executable, os.path.join("scripts", "corner_table.py"),
                           "--config", os.path.join(CASES, "corners.toml"),
                           "--schematic", os.path.join(CASES, schematic),
                           "--extracted", os.path.join(CASES, extracted),
                           "--output", output, "--runs", "Runs of the test."],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


class CornerTable(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.output = os.path.join(self.folder.name, "corners.md")

    def tearDown(self):
        self.folder.cleanup()

    def test_figures_land_under_their_corner_and_netlist(self):
        result = run("corners_schematic", "corners_extracted", self.output)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.output) as handle:
            lines = handle.read().splitlines()
        self.assertIn("| gain (V/V) | 0.5 min, 1 max | schematic | 0.7069 | 0.7034 |  |  |  |", lines)
        self.assertIn("|  |  | extracted | 0.7012 | 0.699 |  |  |  |", lines)
        self.assertIn("| noise (uV rms) | 700 max | schematic | 556 |  |  | 563.1 |  |", lines)
        self.assertIn("|  |  | extracted | 447 |  |  | 452.5 |  |", lines)
        self.assertFalse(any("noise_stretch" in line or "fs_cold_high" in line for line in lines))
        self.assertIn("No figure in these runs, because their parts are not built: model.", lines)
        self.assertIn("Runs of the test.", lines)

    def test_bad_inputs_fail(self):
        cases = {
            ("corners_schematic", "corners_garbled"): "does not parse",
            ("corners_schematic", "corners_lopsided"): "noise has figures on one netlist only",
            ("corners_schematic", "corners_absent"): "cannot read",
        }
        for (schematic, extracted), words in cases.items():
            with self.subTest(case=extracted):
                result = run(schematic, extracted, self.output)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(words, result.stderr)
                self.assertFalse(os.path.exists(self.output))


if __name__ == "__main__":
    unittest.main()
