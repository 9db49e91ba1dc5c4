import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join("scripts", "alpha.py")

spec = importlib.util.spec_from_file_location("alpha", os.path.join(ROOT, "scripts", "alpha.py"))
alpha = importlib.util.module_from_spec(spec)
spec.loader.exec_module(alpha)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def coefficients():
    with tempfile.TemporaryDirectory() as folder:
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(f".include {os.path.join(CASES, 'alpha_models_global.spice')}\n")
        return alpha.kit_coefficients(header)


def factors(models="alpha_models_fet.spice"):
    with tempfile.TemporaryDirectory() as folder:
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as handle:
            handle.write(f".include {os.path.join(CASES, models)}\n")
        return alpha.kit_factors(header)


def targets():
    cells = alpha.subcircuits(case("alpha_cells.spice"))
    return alpha.devices(cells, alpha.paths(cells))


class Netlist(unittest.TestCase):

    def test_devices_and_paths(self):
        found = targets()
        self.assertEqual([device["device"] for device in found],
                         ["leaf_a.xn", "leaf_a.xp", "leaf_a.xr", "tulca_azstage.xsource"])
        self.assertEqual([device["kind"] for device in found], ["nmos", "pmos", "resistor", "pmos"])
        self.assertEqual(found[2]["path"], "xchannel.xcore.xleaf.xr")
        self.assertEqual((found[1]["w"], found[1]["l"]), (2.0, 0.5))

    def test_gate_sources_raise_the_threshold(self):
        # NMOS gate lowered, PMOS gate raised, resistors and capacitors untouched
        shifted = alpha.shifted_netlist(case("alpha_cells.spice"), targets())
        lines = shifted.splitlines()
        self.assertIn("xn OUT xn_shifted_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58", lines)
        self.assertIn("vshift_xn xn_shifted_gate IN dc {-shift_0}", lines)
        self.assertIn("vshift_xp xp_shifted_gate IN dc {shift_1}", lines)
        self.assertIn("vshift_xsource xsource_shifted_gate PBIAS dc {shift_3}", lines)
        self.assertTrue(any(line.startswith("xp OUT xp_shifted_gate VDD VDD") and "w=2 l=0.5" in line for line in lines))
        self.assertFalse(any(line.lstrip().startswith("+") for line in lines))
        self.assertFalse(any("shift_2" in line for line in lines))
        self.assertIn("xr VDD OUT VSS sky130_fd_pr__res_high_po w=0.35 l=100", lines)

    def test_cell_placed_twice_is_refused(self):
        text = case("alpha_cells.spice").replace("xleaf VDD VSS IN OUT leaf_a",
                                                 "xleaf VDD VSS IN OUT leaf_a\nxleaf2 VDD VSS IN OUT leaf_a")
        cells = alpha.subcircuits(text)
        with self.assertRaisesRegex(alpha.Refusal, "more than once"):
            alpha.paths(cells)

    def test_flat_extracted_core(self):
        # source I in fingers found by its nets, a drawn resistor's width from its model name
        cells = alpha.subcircuits(case("alpha_core_flat.spice"))
        found = {device["device"]: device for device in alpha.devices(cells, alpha.paths(cells))}
        self.assertEqual(sorted(found), ["tulca_core.x0", "tulca_core.x1", "tulca_core.x2", "tulca_core.x3",
                                         "tulca_core.x4"])
        self.assertEqual([name for name, device in sorted(found.items()) if device["source_i"]],
                         ["tulca_core.x1", "tulca_core.x2"])
        self.assertEqual((found["tulca_core.x3"]["kind"], found["tulca_core.x3"]["w"]), ("resistor", 0.35))
        self.assertEqual(found["tulca_core.x3"]["path"], "xchannel.xcore.x3.x0")
        rows = [{"device": name, "part": "source_i" if device["source_i"] else "-", "response_mv": -1.0}
                for name, device in found.items()]
        self.assertAlmostEqual(alpha.alpha_of(rows), 0.2, places=9)

    def test_drawn_resistor_with_a_width_is_refused(self):
        text = case("alpha_core_flat.spice").replace("res_high_po_0p35 l=100", "res_high_po_0p35 w=0.35 l=100")
        cells = alpha.subcircuits(text)
        with self.assertRaisesRegex(alpha.Refusal, "width is in its name"):
            alpha.devices(cells, alpha.paths(cells))

    def test_bad_sizes_are_refused(self):
        for old, new, words in (("w=4 l=16", "w=4 l=16 m=2", "m="), ("w=4 l=16", "w={4} l=16", "not a plain number"),
                                ("w=4 l=16", "l=16", "has no w")):
            cells = alpha.subcircuits(case("alpha_cells.spice").replace(old, new, 1))
            with self.subTest(new=new), self.assertRaisesRegex(alpha.Refusal, words):
                alpha.devices(cells, alpha.paths(cells))


class Budget(unittest.TestCase):

    def rows(self, name="alpha_log.txt"):
        found = targets()
        return alpha.budget(found, alpha.read_log(case(name), found), coefficients())

    def test_known_contributions(self):
        rows = {row["device"]: row for row in self.rows()}
        # 3.356 mV um / 8 um times 5 mV per 10 mV
        self.assertAlmostEqual(rows["leaf_a.xn"]["contribution_uv"], 0.5 * 3356 / 8, places=6)
        self.assertAlmostEqual(rows["leaf_a.xn"]["response_mv"], -5, places=9)
        self.assertAlmostEqual(rows["leaf_a.xp"]["contribution_uv"], 0.1 * 5856, places=6)
        # body 2.06 %/sqrt(35) of 100 kOhm and head 6.3 %/sqrt(0.35) of 1 kOhm, 0.2 mV per 1 kOhm
        ohms = math.hypot(0.0206 / math.sqrt(35) * 1e5, 0.063 / math.sqrt(0.35) * 1e3)
        self.assertAlmostEqual(rows["leaf_a.xr"]["sigma"], ohms, places=6)
        self.assertAlmostEqual(rows["leaf_a.xr"]["contribution_uv"], 0.2 * ohms, places=6)

    def test_kit_factor_on_nfet(self):
        found = factors()
        self.assertEqual(sorted(found), ["sky130_fd_pr__nfet_01v8"])
        switch = {"device": "s2", "model": "sky130_fd_pr__nfet_01v8", "kind": "mos", "w": 1.0, "l": 0.15, "mult": 1}
        # (0.008*8/0.15+0.992)*(0.035*7+0.965)*(0.001*56/0.15+0.999) = 1.4187 * 1.21 * 1.3723
        self.assertAlmostEqual(alpha.factor(switch, found), 2.3557, places=3)
        plain = 3.356e-3 / math.sqrt(0.15)
        self.assertAlmostEqual(alpha.sigma(switch, coefficients(), found), 2.3557 * plain, places=6)
        unit = dict(switch, w=4.0, l=16.0)
        self.assertAlmostEqual(alpha.factor(unit, found), 1.0220, places=3)
        pmos = dict(switch, model="sky130_fd_pr__pfet_01v8")
        self.assertEqual(alpha.factor(pmos, found), 1.0)

    def test_kit_factor_needs_the_models(self):
        with self.assertRaisesRegex(alpha.Refusal, "does not include models_fet.spice"):
            factors("alpha_log.txt")
        garbled = {"sky130_fd_pr__nfet_01v8": "(0.008*8/l+"}
        switch = {"device": "s2", "model": "sky130_fd_pr__nfet_01v8", "kind": "mos", "w": 1.0, "l": 0.15, "mult": 1}
        with self.assertRaisesRegex(alpha.Refusal, "cannot evaluate"):
            alpha.factor(switch, garbled)

    def test_alpha_and_total(self):
        rows = self.rows()
        self.assertAlmostEqual(alpha.alpha_of(rows), 0.2, places=9)
        expected = [0.5 * 3356 / 8, 0.1 * 5856, 0.2 * 364.1215, 0.2 * 5856 / math.sqrt(90)]
        self.assertAlmostEqual(alpha.total_uv(rows), math.sqrt(sum(value ** 2 for value in expected)), delta=0.01)

    def test_log_faults_are_refused(self):
        for name, words in (("alpha_log_short.txt", "bus_3 is missing"), ("alpha_log_garbled.txt", "does not parse")):
            with self.subTest(name=name), self.assertRaisesRegex(alpha.Refusal, words):
                self.rows(name)
        found = targets()
        with self.assertRaisesRegex(alpha.Refusal, "printed twice"):
            alpha.read_log(case("alpha_log.txt") + "bus_0 = 0.45\n", found)
        with self.assertRaisesRegex(alpha.Refusal, "not finite"):
            alpha.read_log(case("alpha_log.txt").replace("4.450000e-01", "nan"), found)

    def test_missing_source_i_is_refused(self):
        rows = [row for row in self.rows() if row["device"] != "tulca_azstage.xsource"]
        with self.assertRaisesRegex(alpha.Refusal, "source I"):
            alpha.alpha_of(rows)


class Record(unittest.TestCase):

    def write(self, folder, corner, rows):
        os.makedirs(os.path.join(folder, corner))
        alpha.write_data(Path(folder, corner, "alpha.dat"), rows)
        return os.path.join(folder, corner)

    def test_table_ranks_in_either_order(self):
        found = targets()
        rows = alpha.budget(found, alpha.read_log(case("alpha_log.txt"), found), coefficients())
        with tempfile.TemporaryDirectory() as folder:
            forward = self.write(folder, "tt", rows)
            backward = self.write(folder, "ss_cold", list(reversed(rows)))
            output = os.path.join(folder, "alpha.md")
            result = run_script("--table", output, forward, backward)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(output) as handle:
                text = handle.read()
        self.assertIn("generated by `make alpha`", text)
        self.assertIn("| tt | 0.200 | 0.638 |", text)
        self.assertIn("| ss_cold | 0.200 | 0.638 |", text)
        # leaf_a holds xn, xp and xr, about 626 uV of 638 uV
        self.assertIn("| leaf_a | 626 (96 %) | 626 (96 %) |", text)
        self.assertIn("| tulca_azstage | 123 (4 %) | 123 (4 %) |", text)
        tt, ss_cold = text.split("## tt")[1].split("## ss_cold")
        for section in (tt, ss_cold):
            order = [line.split("|")[1].strip() for line in section.splitlines() if line.startswith("| leaf") or
                     line.startswith("| tulca")]
            self.assertEqual(order, ["leaf_a.xp", "leaf_a.xn", "tulca_azstage.xsource", "leaf_a.xr"])
            shares = [float(line.rsplit("|", 2)[1].strip().rstrip(" %")) for line in section.splitlines()
                      if line.startswith("| leaf") or line.startswith("| tulca")]
            self.assertAlmostEqual(sum(shares), 100, delta=0.2)

    def test_bad_records_are_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "tt"))
            output = os.path.join(folder, "alpha.md")
            cases = {
                "": "does not start with the header",
                " ".join(alpha.COLUMNS) + "\n": "holds no device",
                " ".join(alpha.COLUMNS) + "\nleaf_a.xn nfet 4 16 0.0004 V -5 x -\n": "does not parse",
                " ".join(alpha.COLUMNS) + "\nleaf_a.xn nfet 4 16 0.0004 V -5\n": "has 7 fields",
                " ".join(alpha.COLUMNS) + "\nleaf_a.xn nfet 4 16 0.0004 V -5 inf -\n": "not finite",
                " ".join(alpha.COLUMNS) + "\nleaf_a.xn nfet 4 16 0.0004 V -5 1 gate\n": "not source_i",
            }
            for text, words in cases.items():
                with open(os.path.join(folder, "tt", "alpha.dat"), "w") as handle:
                    handle.write(text)
                with self.subTest(words=words):
                    result = run_script("--table", output, os.path.join(folder, "tt"))
                    self.assertNotEqual(result.returncode, 0)
                    self.assertIn(words, result.stderr)
                    self.assertFalse(os.path.exists(output))
            result = run_script("--table", output, os.path.join(folder, "absent"))
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("cannot read", result.stderr)

    def test_measure_needs_signoff(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = run_script(environment=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("SIGNOFF_DIR is not set", result.stderr)


if __name__ == "__main__":
    unittest.main()
