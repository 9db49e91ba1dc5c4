import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(schematic, extracted, output, *more):
    return subprocess.run([sys.executable, os.path.join("scripts", "corner_table.py"),
                           "--config", os.path.join(CASES, "corners.toml"),
                           "--schematic", os.path.join(CASES, schematic),
                           "--extracted", os.path.join(CASES, extracted),
                           "--output", output, "--runs", "Runs of the test.", *more],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def sets(flag, *names):
    return [flag, *(os.path.join(CASES, name) for name in names)]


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

    def test_seed_sets_are_pooled(self):
        result = run("corners_schematic", "corners_extracted", self.output,
                     *sets("--fpn-schematic", "fpn_set_a", "fpn_set_b"),
                     *sets("--fpn-extracted", "fpn_set_c", "fpn_set_d"), "--fpn-runs", "Seed sets of the test.")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.output) as handle:
            lines = handle.read().splitlines()
        self.assertIn("| 1 | 0.3 | 0.35 |", lines)
        self.assertIn("| 2 | 0.4 | 0.25 |", lines)
        # sqrt((0.09 + 0.16) / 2) and sqrt((0.1225 + 0.0625) / 2)
        self.assertIn("| pooled | 0.3536 | 0.3041 |", lines)
        self.assertIn("Seed sets of the test.", lines)

    def test_bad_seed_sets_fail(self):
        cases = {
            "one set": ([*sets("--fpn-schematic", "fpn_set_a"), *sets("--fpn-extracted", "fpn_set_c"),
                         "--fpn-runs", "x"], "two or more folders"),
            "other corner": ([*sets("--fpn-schematic", "fpn_set_a", "fpn_set_b"),
                              *sets("--fpn-extracted", "fpn_set_c", "fpn_set_bad"), "--fpn-runs", "x"],
                             "holds no fpn figure at tt"),
            "no runs": ([*sets("--fpn-schematic", "fpn_set_a", "fpn_set_b"),
                         *sets("--fpn-extracted", "fpn_set_c", "fpn_set_d")], "go together"),
        }
        for name, (more, words) in cases.items():
            with self.subTest(case=name):
                result = run("corners_schematic", "corners_extracted", self.output, *more)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(words, result.stderr)
                self.assertFalse(os.path.exists(self.output))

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
