import contextlib
import importlib.util
import io
import math
import os
import subprocess
import sys
import unittest

from script_case import ScriptCase

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join("scripts", "phase_margin.py")

spec = importlib.util.spec_from_file_location("loop", os.path.join(ROOT, "benches", "loop.py"))
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def case(name):
    return os.path.join(CASES, name)


class Figures(ScriptCase):

    def figures(self, name):
        return self.printed_figures(run_script(case(name)), {"phase_margin_deg", "unity_gain_hz", "dc_loop_gain_db"})

    def test_one_pole(self):
        # 100 / (1 + jf/10 kHz): unity at 10 kHz * sqrt(100^2 - 1)
        ratio = math.sqrt(100 ** 2 - 1)
        figures = self.figures("loop_one_pole.dat")
        self.assertAlmostEqual(figures["phase_margin_deg"], 180 - math.degrees(math.atan(ratio)), delta=0.05)
        self.assertAlmostEqual(figures["unity_gain_hz"] / (1e4 * ratio), 1, delta=0.002)
        self.assertAlmostEqual(figures["dc_loop_gain_db"], 40, places=3)

    def test_two_poles(self):
        # Poles at 1 kHz and 1 MHz, with the gain chosen for unity at 1 MHz:
        # |T| = A / (sqrt(1 + 1000^2) * sqrt(2)) and the phase is -atan(1000) - 45 deg.
        gain = math.sqrt(2) * math.sqrt(1 + 1000 ** 2)
        figures = self.figures("loop_two_pole.dat")
        self.assertAlmostEqual(figures["phase_margin_deg"], 135 - math.degrees(math.atan(1000)), delta=0.05)
        self.assertAlmostEqual(figures["unity_gain_hz"] / 1e6, 1, delta=0.002)
        self.assertAlmostEqual(figures["dc_loop_gain_db"], 20 * math.log10(gain), places=3)

    def test_phase_past_minus_180(self):
        # 27 / (1 + jf/1 MHz)^3: unity at sqrt(8) MHz with the phase at -3 atan(sqrt(8)),
        # so an unwrapped phase gives a negative margin
        figures = self.figures("loop_three_pole.dat")
        self.assertAlmostEqual(figures["phase_margin_deg"], 180 - 3 * math.degrees(math.atan(math.sqrt(8))), delta=0.05)
        self.assertAlmostEqual(figures["unity_gain_hz"] / (math.sqrt(8) * 1e6), 1, delta=0.002)

    def test_unequal_points_in_either_order(self):
        # the two-pole loop at about 9 uneven points a decade
        rising = self.figures("loop_unequal_up.dat")
        falling = self.figures("loop_unequal_down.dat")
        self.assertEqual(rising, falling)
        self.assertAlmostEqual(rising["phase_margin_deg"], 135 - math.degrees(math.atan(1000)), delta=0.2)
        self.assertAlmostEqual(rising["unity_gain_hz"] / 1e6, 1, delta=0.005)

    def test_lowest_crossing_counts(self):
        # One pole crossing near 1 MHz, then a resonance that lifts the gain to 5 at 10 MHz
        figures = self.figures("loop_two_crossings.dat")
        self.assertGreater(figures["unity_gain_hz"], 0.9e6)
        self.assertLess(figures["unity_gain_hz"], 1.0e6)
        self.assertAlmostEqual(figures["phase_margin_deg"], 90, delta=1)


class Refusals(ScriptCase):

    def test_bad_inputs(self):
        cases = {
            "loop_absent.dat": "cannot read",
            "loop_empty.dat": "is empty",
            "loop_missing_column.dat": "no column named loop_im",
            "loop_garbled.dat": "does not parse",
            "loop_not_finite.dat": "not finite",
            "loop_short_row.dat": "fields",
            "loop_one_point.dat": "at least 2",
            "loop_repeated.dat": "appears twice",
            "loop_below_unity.dat": "below unity from the start",
            "loop_never_unity.dat": "never falls to unity",
            "loop_positive.dat": "not negative",
        }
        for name, words in cases.items():
            with self.subTest(case=name):
                self.assertRefused(run_script(case(name)), words)

    def test_no_file_named(self):
        self.assertRefused(run_script(), "usage")


class GateBreak(unittest.TestCase):

    def broken(self, path, name="azloop"):
        with open(path) as handle:
            return loop.break_gate(handle.read(), loop.LOOPS[name])

    def assertRefused(self, path, words, name="azloop"):
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr), self.assertRaises(SystemExit) as exit:
            self.broken(path, name)
        self.assertNotEqual(exit.exception.code, 0)
        self.assertIn(words, stderr.getvalue())

    def test_project_cell(self):
        path = os.path.join(ROOT, "cells", "tulca_azstage.spice")
        text, cell, fingers = self.broken(path)
        self.assertEqual((cell, fingers), ("tulca_azstage", 1))
        lines = text.splitlines()
        broken = [line for line in lines if line.startswith("xm ")]
        self.assertEqual(len(broken), 1)
        self.assertTrue(broken[0].startswith("xm D gate_probe COUT VSS sky130_fd_pr__nfet_01v8_lvt "))
        self.assertIn("vsense G gate_sense 0", lines)
        self.assertIn("lprobe gate_sense gate_probe 1e9", lines)
        self.assertIn("cprobe gate_probe probe_drive 1", lines)
        self.assertIn("vprobe probe_drive VSS dc 0 ac 1", lines)
        self.assertLess(lines.index("vprobe probe_drive VSS dc 0 ac 1"), lines.index(".ends tulca_azstage"))

    def test_rewritten_netlist(self):
        # upper case, X prefixes, a continued line, and an xm in another block ahead of it
        text, cell, fingers = self.broken(case("azstage_rewritten.spice"))
        self.assertEqual((cell, fingers), ("tulca_azstage", 1))
        lines = text.splitlines()
        self.assertIn("Xxm B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", lines)
        self.assertIn("Xxm D gate_probe COUT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 "
                      "ad=5.8 as=5.8 pd=40.58 ps=40.58", lines)
        self.assertFalse(any(line.startswith("+") for line in lines))
        self.assertLess(lines.index("vsense G gate_sense 0"), lines.index(".ENDS TULCA_AZSTAGE"))

    def test_extracted_fingers(self):
        # both fingers, one with drain and source swapped, and nothing else on G moves
        text, cell, fingers = self.broken(case("core_extracted.spice"))
        self.assertEqual((cell, fingers), ("tulca_core", 2))
        lines = text.splitlines()
        self.assertIn("X3 COUT gate_probe D VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5", lines)
        self.assertIn("X7 D gate_probe COUT VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5", lines)
        self.assertIn("X4 D AZB G VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.5", lines)
        self.assertIn("C0 G VSS 3.1f", lines)
        self.assertLess(lines.index("X7 D gate_probe COUT VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 "
                                    "ps=20.58 w=10 l=0.5"), lines.index("vsense G gate_sense 0"))
        self.assertLess(lines.index("vprobe probe_drive VSS dc 0 ac 1"), lines.index(".ends"))

    def test_m_not_found_in_one_block(self):
        self.assertRefused(case("azstage_twice.spice"), "more than one subcircuit")
        self.assertRefused(case("azstage_absent.spice"), "no NMOS for M with its drain and source on cout and d")
        self.assertRefused(case("azstage_none.spice"), "not a block of the core")

    def test_clamp_follower(self):
        # the follower's gate net is taken as found, in the block and in an extraction
        path = os.path.join(ROOT, "cells", "tulca_colload.spice")
        text, cell, fingers = self.broken(path, "ecloop")
        self.assertEqual((cell, fingers), ("tulca_colload", 1))
        lines = text.splitlines()
        broken = [line for line in lines if "gate_probe COLUMN" in line]
        self.assertEqual(len(broken), 1)
        self.assertTrue(broken[0].startswith("xecpullup VDD gate_probe COLUMN VSS sky130_fd_pr__nfet_01v8_lvt "))
        self.assertIn("vsense ECOUT gate_sense 0", lines)
        text, cell, fingers = self.broken(case("core_extracted.spice"), "ecloop")
        self.assertEqual((cell, fingers), ("tulca_core", 1))
        lines = text.splitlines()
        self.assertIn("X9 COLUMN gate_probe VDD VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 "
                      "w=1 l=0.5", lines)
        self.assertIn("vsense net_31_12_0 gate_sense 0", lines)

    def test_clamp_follower_fingers_on_two_gates(self):
        self.assertRefused(case("clamp_split_gate.spice"), "gates on 2 nets", "ecloop")
        self.assertRefused(case("azstage_absent.spice"), "no NMOS for the clamp follower", "ecloop")

    def test_no_loop_named(self):
        result = subprocess.run([sys.executable, os.path.join("benches", "loop.py"), "noloop"], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
