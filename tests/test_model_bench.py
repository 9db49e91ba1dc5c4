import contextlib
import importlib.util
import io
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


class Failing(unittest.TestCase):

    def assertFails(self, call, *arguments):
        with contextlib.redirect_stderr(io.StringIO()) as stderr, self.assertRaises(SystemExit) as raised:
            call(*arguments)
        self.assertNotEqual(raised.exception.code, 0)
        self.assertIn("model:", stderr.getvalue())

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name


class Records(Failing):

    def test_values_by_name_and_index(self):
        path = self.write("\ngate_az 32 1.0677\nclamp_az 0 5.1e-1\n")
        records = model_bench.read_records(path, [("gate_az", 32), ("clamp_az", 0)])
        self.assertEqual(records[("gate_az", 32)], 1.0677)
        self.assertEqual(records[("clamp_az", 0)], 0.51)

    def test_missing_record_fails(self):
        path = self.write("gate_az 32 1.0677\n")
        self.assertFails(model_bench.read_records, path, [("gate_az", 32), ("gate_az", 33)])

    def test_repeated_record_fails(self):
        path = self.write("gate_az 32 1.0677\ngate_az 32 1.0678\n")
        self.assertFails(model_bench.read_records, path, [("gate_az", 32)])

    def test_garbled_lines_fail(self):
        for text in ("gate_az 32\n", "gate_az x 1.0\n", "gate_az 32 nan\n", "gate_az 32 1.0 V\n"):
            with self.subTest(text=text):
                self.assertFails(model_bench.read_records, self.write(text), [("gate_az", 32)])

    def test_missing_file_fails(self):
        self.assertFails(model_bench.read_records, os.path.join(ROOT, "tests", "cases", "no_such.dat"), [])


class Table(Failing):

    def test_columns_by_name(self):
        path = self.write(" v-sweep pix vs\n 0.2 0.2 0.61\n 0.3 0.3 0.7\n 0.4 0.4 0.79\n")
        table = model_bench.read_table(path, ("pix", "vs"))
        self.assertEqual(table["pix"], [0.2, 0.3, 0.4])
        self.assertEqual(table["vs"], [0.61, 0.7, 0.79])

    def test_missing_column_fails(self):
        path = self.write("v-sweep pix\n0.2 0.2\n0.3 0.3\n0.4 0.4\n")
        self.assertFails(model_bench.read_table, path, ("pix", "vs"))

    def test_short_or_garbled_rows_fail(self):
        for text in ("pix vs\n0.2 0.61\n", "pix vs\n0.2 0.61\n0.3\n0.4 0.79\n", "pix vs\n0.2 0.61\n0.3 x\n0.4 0.79\n"):
            with self.subTest(text=text):
                self.assertFails(model_bench.read_table, self.write(text), ("pix", "vs"))


class Agreement(Failing):

    def test_largest_magnitude_in_either_order(self):
        model = [(0.0, 0.4600), (5e-9, 0.4770), (10e-9, 0.4950)]
        transistors = [(0.0, 0.4610), (5e-9, 0.4775), (10e-9, 0.4930)]
        # differences -1.0, -0.5 and +2.0 mV: the worst is the positive one at the end
        index, worst = model_bench.largest_difference(model, transistors)
        self.assertEqual(index, 2)
        self.assertAlmostEqual(worst, 0.002, places=9)
        index, worst = model_bench.largest_difference(model[::-1], transistors[::-1])
        self.assertEqual(index, 0)
        self.assertAlmostEqual(worst, 0.002, places=9)

    def test_sign_is_model_less_transistors(self):
        index, worst = model_bench.largest_difference([(0.0, 0.45)], [(0.0, 0.4531)])
        self.assertAlmostEqual(worst, -0.0031, places=9)

    def test_unequal_ramps_fail(self):
        self.assertFails(model_bench.largest_difference, [(0.0, 0.45)], [(0.0, 0.45), (5e-9, 0.46)])
        self.assertFails(model_bench.largest_difference, [(0.0, 0.45)], [(5e-9, 0.45)])
        self.assertFails(model_bench.largest_difference, [], [])


class Gain(Failing):

    def test_slope_up_to_the_swing_limit(self):
        # 0.7 V/V up to 300 mV, then a bend that must be left out
        points = [(0.025 * step, 0.46 + 0.7 * 0.025 * step) for step in range(13)]
        points += [(0.35, 0.46 + 0.7 * 0.3 + 0.2 * 0.05), (0.4, 0.46 + 0.7 * 0.3 + 0.2 * 0.1)]
        self.assertAlmostEqual(model_bench.slope(points, 0.3), 0.7, places=9)
        self.assertAlmostEqual(model_bench.slope(points[::-1], 0.3), 0.7, places=9)

    def test_falling_bus_gives_negative_slope(self):
        points = [(0.1 * step, 0.6 - 0.5 * 0.1 * step) for step in range(4)]
        self.assertAlmostEqual(model_bench.slope(points, 0.3), -0.5, places=9)

    def test_too_few_points_fail(self):
        self.assertFails(model_bench.slope, [(0.0, 0.46), (0.1, 0.53), (0.4, 0.74)], 0.3)


class Lines(Failing):

    def records(self, division=0.97, hold=0.008, read=-0.0084, kick=-0.009):
        # Two lines on a linear 200 fF pixel from a 1.266 V reset, with a known share of VS on G
        samples = [1013e-9 + 40e-9 * step for step in range(25)] + [2009e-9]
        records = {}
        gate_az = 1.0677
        for run, current in enumerate(model_bench.LINE_CURRENTS):
            for index, time in enumerate(samples):
                records[("integration", 100 * run + index)] = 1.266 - current * (time - 1011e-9) / 200e-15
            records[("pix_first", run)] = 1.266 - current * 1e-6 / 200e-15 + kick
            vs_first = 0.55 + 0.9 * records[("pix_first", run)]
            vs_stepped = 0.55 + 0.9 * 1.2655
            records[("vs_first", run)] = vs_first
            records[("vs_stepped", run)] = vs_stepped
            records[("vs_read", run)] = vs_stepped + 0.001
            records[("gate_first", run)] = gate_az
            records[("gate_stepped", run)] = gate_az + hold + division * (vs_stepped - vs_first)
            records[("gate_read", run)] = records[("gate_stepped", run)] + read + division * 0.001
            records[("pix_stepped", run)] = 1.2655
            records[("pix_read", run)] = 1.2655
        return records, samples, gate_az

    def test_known_line(self):
        records, samples, gate_az = self.records()
        with contextlib.redirect_stderr(io.StringIO()):
            found = model_bench.line_parameters(records, samples, gate_az)
        self.assertAlmostEqual(found["division"][0], 0.97, places=6)
        self.assertAlmostEqual(found["hold_step"][0], 0.008, places=7)
        self.assertAlmostEqual(found["read_step"][0], -0.0084, places=7)
        self.assertAlmostEqual(found["reset_level"][0], 1.266, places=7)
        self.assertAlmostEqual(found["reset_level_selected"][0], 1.2655, places=9)
        for kick in found["select_kick"]:
            self.assertAlmostEqual(kick, -0.009, places=6)
        # 1 fC on 200 fF is 5 mV
        charge, volts = found["swing_charge"], found["swing_volts"]
        for q, volt in zip(charge, volts):
            self.assertAlmostEqual(volt, q / 200e-15, places=6)

    def test_negative_steps_keep_their_sign(self):
        records, samples, gate_az = self.records(hold=-0.003, read=0.002)
        with contextlib.redirect_stderr(io.StringIO()):
            found = model_bench.line_parameters(records, samples, gate_az)
        self.assertAlmostEqual(found["hold_step"][0], -0.003, places=7)
        self.assertAlmostEqual(found["read_step"][0], 0.002, places=7)

    def test_pixel_that_does_not_fall_fails(self):
        records, samples, gate_az = self.records()
        records[("integration", 105)] = records[("integration", 104)]
        self.assertFails(model_bench.line_parameters, records, samples, gate_az)

    def test_lines_of_equal_swing_fail(self):
        records, samples, gate_az = self.records()
        records[("vs_first", 1)] = records[("vs_first", 0)]
        self.assertFails(model_bench.line_parameters, records, samples, gate_az)


if __name__ == "__main__":
    unittest.main()
