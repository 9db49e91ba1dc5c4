import contextlib
import importlib.util
import io
import math
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETERS = os.path.join(ROOT, "tests", "cases", "model_tt.par")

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


class Curves(Failing):

    def test_interpolates_and_extends_its_end_pieces(self):
        xs, ys = [0.0, 1.0, 3.0], [0.0, 2.0, 3.0]
        self.assertAlmostEqual(model_bench.curve(xs, ys, 0.5), 1.0, places=12)
        self.assertAlmostEqual(model_bench.curve(xs, ys, 2.0), 2.5, places=12)
        self.assertAlmostEqual(model_bench.curve(xs, ys, 5.0), 4.0, places=12)
        self.assertAlmostEqual(model_bench.curve(xs, ys, -1.0), -2.0, places=12)

    def test_unequal_or_short_columns_fail(self):
        self.assertFails(model_bench.curve, [0.0, 1.0], [0.0], 0.5)
        self.assertFails(model_bench.curve, [0.0], [0.0], 0.5)

    def test_slope_through_the_origin(self):
        self.assertAlmostEqual(model_bench.through_origin([(1.0, -2.0), (2.0, -4.0), (-3.0, 6.0)]), -2.0, places=12)
        self.assertFails(model_bench.through_origin, [])
        self.assertFails(model_bench.through_origin, [(0.0, 1.0)])


def runs_index():
    runs = model_bench.fit_lines()
    order = list(runs)
    return {key: order.index(key) for key in order}


class Resets(Failing):

    def records(self, frame, pixel):
        # A linear 200 fF node: 2 ns of light after the edge is I * 10 uV per nA
        index = runs_index()
        records = {("pix_frame", index[("dark", model_bench.BIAS)]): 1.266,
                   ("pix_pixel", index[("dark", model_bench.BIAS)]): 1.265}
        for current in model_bench.RESET_CURRENTS:
            run = index[("steady", current)]
            back = current * model_bench.SETTLED / 200e-15
            records[("pix_frame", run)] = 1.266 - frame(current) - back
            records[("pix_pixel", run)] = 1.265 - pixel(current) - back
        return records, index

    def test_known_drops(self):
        def frame(current):
            return 0.029 * math.log1p(current / 8e-9)

        def pixel(current):
            return 0.9 * frame(current)

        records, index = self.records(frame, pixel)
        with contextlib.redirect_stderr(io.StringIO()):
            found = model_bench.reset_parameters(records, index, [0.0, 1e-12], [0.0, 5.0])
        self.assertEqual(found["reset_current"], [0.0, *model_bench.RESET_CURRENTS])
        for current, one, two in zip(found["reset_current"], found["frame_drop"], found["pixel_drop"]):
            self.assertAlmostEqual(one, frame(current), places=9)
            self.assertAlmostEqual(two, pixel(current), places=9)

    def test_a_level_that_rises_with_light_fails(self):
        records, index = self.records(lambda current: -0.01 * current / 1e-9, lambda current: 0.0)
        self.assertFails(model_bench.reset_parameters, records, index, [0.0, 1e-12], [0.0, 5.0])


class Lags(Failing):

    def test_known_lags(self):
        # VS = 0.8 PIX on its DC curve, 28 ns behind it, and G 96 ns behind the share of VS on CH
        index = runs_index()
        division, front, loop = 0.97, 28e-9, 96e-9
        interval = model_bench.PROBES["first"] - model_bench.PROBES["before"]
        dark = index[("dark", model_bench.BIAS)]
        records = {("gate_first", dark): 1.0677, ("vs_first", dark): 0.8}
        for current in {*model_bench.LAG_CURRENTS, *model_bench.LOOP_CURRENTS}:
            run = index[("steady", current)]
            rate = -0.8 * current / 200e-15
            pix = 1.0 - current * 1e-6 / 200e-15
            records[("pix_first", run)] = pix
            records[("vs_first", run)] = 0.8 * pix - rate * front
            records[("vs_before", run)] = records[("vs_first", run)] - rate * interval
            records[("gate_first", run)] = 1.0677 + division * rate * loop
        with contextlib.redirect_stderr(io.StringIO()):
            found = model_bench.lag_parameters(records, index, [0.0, 2.0], [0.0, 1.6], division)
        self.assertAlmostEqual(found["front_tau"][0], front, delta=1e-12)
        self.assertAlmostEqual(found["loop_tau"][0], loop, delta=1e-12)
        self.assertAlmostEqual(found["loop_growth"][0], 0.0, delta=1e-12)

    def test_a_gate_that_leads_fails(self):
        index = runs_index()
        dark = index[("dark", model_bench.BIAS)]
        records = {("gate_first", dark): 1.0677, ("vs_first", dark): 0.8}
        for current in {*model_bench.LAG_CURRENTS, *model_bench.LOOP_CURRENTS}:
            run = index[("steady", current)]
            records.update({("pix_first", run): 0.9, ("vs_first", run): 0.72 + 0.001, ("vs_before", run): 0.73,
                            ("gate_first", run): 1.0677 + 0.005})
        self.assertFails(model_bench.lag_parameters, records, index, [0.0, 2.0], [0.0, 1.6], 0.97)


class Steps(Failing):

    def test_steps_by_code(self):
        index = runs_index()
        gate_az = [0.9 + 0.004 * code for code in range(64)]
        records = {}
        for code in model_bench.STEP_CODES:
            run = index["dim"] if code == 32 else index[("code", code)]
            hold, read = 0.009 - 3e-5 * code, -0.0084 - 1e-6 * code
            records.update({("vs_first", run): 1.04, ("vs_stepped", run): 1.05, ("vs_read", run): 1.051,
                            ("gate_stepped", run): gate_az[code] + hold + 0.97 * 0.01})
            records[("gate_read", run)] = records[("gate_stepped", run)] + read + 0.97 * 0.001
        with contextlib.redirect_stderr(io.StringIO()):
            found = model_bench.step_parameters(records, index, gate_az, 0.97)
        self.assertEqual(found["step_code"], list(model_bench.STEP_CODES))
        for code, hold, read in zip(found["step_code"], found["hold_step"], found["read_step"]):
            self.assertAlmostEqual(hold, 0.009 - 3e-5 * code, places=9)
            self.assertAlmostEqual(read, -0.0084 - 1e-6 * code, places=9)


class Bias(Failing):

    def records(self, dark, lit):
        index = runs_index()
        records = {}
        for sign in (-1, 0, 1):
            bias = model_bench.BIAS + sign * model_bench.BIAS_SPAN
            records[("bus", index[("dark", bias)])] = dark(sign)
            records[("bus", index[("lit", bias)])] = lit(sign)
        return records, index

    def test_known_coefficients(self):
        # dark bus -11 mV per uA with 2 mV per uA squared, gain +1 % per uA
        def dark(sign):
            offset = sign * 0.4
            return 0.461 - 0.011 * offset + 0.002 * offset ** 2

        def lit(sign):
            return dark(sign) + 0.2 * (1 + 0.01 * sign * 0.4)

        records, index = self.records(dark, lit)
        with contextlib.redirect_stderr(io.StringIO()):
            found = model_bench.bias_parameters(records, index)
        self.assertAlmostEqual(found["dark_bias"][0], -0.011e6, delta=1e-3)
        self.assertAlmostEqual(found["dark_bias"][1], 0.002e12, delta=1e3)
        self.assertAlmostEqual(found["gain_bias"][0], 0.01e6, delta=1e-6)
        self.assertAlmostEqual(found["gain_bias"][1], 0.0, delta=1e-3)
        self.assertEqual(found["bias_nominal"], [model_bench.BIAS])

    def test_a_lit_line_that_does_not_rise_fails(self):
        records, index = self.records(lambda sign: 0.461, lambda sign: 0.47)
        self.assertFails(model_bench.bias_parameters, records, index)


class Clamp(Failing):

    def traces(self, integral, width, tau):
        level = 0.9757
        traces = []
        for rate in (0.08e6, 0.16e6):
            free = [1.02 - rate * (time - 5.1e-6) for time in model_bench.CLAMP_SAMPLES]
            traces.append((free, model_bench.clamp_trace(model_bench.CLAMP_SAMPLES, free, level, integral, width, tau)))
        return traces, level

    def test_trace_holds_the_level_once_it_acts(self):
        traces, level = self.traces(26e-9, 0.08, 40e-9)
        free, measured = traces[1]
        self.assertEqual(measured[0], free[0])
        self.assertAlmostEqual(measured[-1], level, delta=1e-3)
        self.assertLess(min(free), level - 0.1)

    def test_fit_finds_the_clamp_that_made_the_traces(self):
        traces, level = self.traces(26e-9, 0.04, 40e-9)
        integral, width, tau, rms = model_bench.clamp_fit(traces, level)
        self.assertLess(rms, 0.5e-3)
        self.assertAlmostEqual(integral, 26e-9, delta=3e-9)
        self.assertAlmostEqual(tau, 40e-9, delta=8e-9)


class SteadyTop(Failing):

    def parameters(self):
        # 200 fF node from 1.265 V, VS = PIX - 0.25 V, clamp level at VS 0.915 V (PIX 1.165 V).
        # Dark, the node falls 100 mV in 1.604 us at 12.47 nA; 0.5 mV per nA of drop lowers that.
        return {"swing_charge": [0.0, 1e-12], "swing_volts": [0.0, 5.0], "reset_current": [0.0, 160e-9],
                "pixel_drop": [0.0, 0.08], "read_vs": [0.915], "read_offset": [0.0], "clamp_offset": [0.0],
                "reset_level_selected": [1.265],
                "front_pix": [0.0, 2.0], "front_vs": [-0.25, 1.75]}

    def test_light_that_brings_the_column_to_the_clamp(self):
        # 0.1 = I (1.604 us / 200 fF + 0.5 mV/nA), so I = 0.1 / (8020 + 500000) A/V
        expected = 0.1 / (1.604e-6 / 200e-15 + 0.0005e9)
        top = model_bench.steady_top(self.parameters())
        self.assertLessEqual(top, expected)
        self.assertGreater(top, expected - 0.1e-9)

    def test_a_clamp_out_of_reach_fails(self):
        parameters = self.parameters()
        parameters["read_vs"] = [-1.0]
        self.assertFails(model_bench.steady_top, parameters)


class LineList(Failing):

    def test_check_lines_cover_steady_light_and_both_resets(self):
        lines, clamped = model_bench.check_lines(13e-9)
        labels = [label for label, *_ in lines]
        self.assertEqual(len(labels), len(set(labels)))
        steady = [line for number, line in enumerate(lines)
                  if line[4:] == model_bench.WHOLE_LINE and number not in clamped]
        self.assertGreaterEqual(len(steady), 3)
        self.assertAlmostEqual(max(line[3] for line in steady), 13e-9, delta=1e-15)
        self.assertTrue(all(lines[number][3] > 13e-9 for number in clamped))
        self.assertIn((model_bench.WHOLE_LINE[0], 4011e-9), [line[4:] for line in lines])
        self.assertIn((model_bench.WHOLE_LINE[0], model_bench.FRAME_FALL), [line[4:] for line in lines])
        self.assertEqual({line[1] for line in lines}, {0, 32, 63})

    def test_rows_for_the_testbench(self):
        text = model_bench.line_list([("x", 63, 1.6e-6, 20e-9, 2e-9, 4011e-9)])
        self.assertEqual(text.split(), ["63", "1.600000e-06", "2.000000e-08", "2.000", "4011.000"])

    def test_model_lines_read_in_order(self):
        path = self.write("line swing bus outside\n0 0.008 0.461 0\n1 0.1 0.53 1\n")
        table = model_bench.read_lines(path, 2)
        self.assertEqual(table["outside"], [0.0, 1.0])
        self.assertFails(model_bench.read_lines, path, 3)
        self.assertFails(model_bench.read_lines, self.write("line swing bus outside\n1 0.008 0.461 0\n0 0.1 0.53 0\n"), 2)


if __name__ == "__main__":
    unittest.main()


class RangeFlag(unittest.TestCase):

    def test_levels_beyond_the_tables_raise_the_flag_until_the_frame_reset(self):
        # dark, light far past the pixel's charge curve, IBIAS past its span, then dark again
        rows = [(32, 2e-6, 0.0), (32, 2e-6, 400e-9), (32, 3e-6, 0.0), (32, 2e-6, 0.0)]
        with tempfile.TemporaryDirectory() as folder:
            lines = os.path.join(folder, "lines.txt")
            out = os.path.join(folder, "lines.dat")
            with open(lines, "w") as handle:
                handle.write(model_bench.line_list([("", code, bias, current, 1011e-9, 2011e-9)
                                                    for code, bias, current in rows]))
            binary = os.path.join(folder, "lines.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", binary, *map(str, model_bench.MODEL)], check=True)
            result = subprocess.run(["vvp", "-n", binary, f"+tulca_parameters={PARAMETERS}", f"+tulca_lines={lines}",
                                     f"+tulca_out={out}"], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            with contextlib.redirect_stderr(io.StringIO()):
                table = model_bench.read_lines(out, len(rows))
        self.assertEqual(table["outside"], [0.0, 1.0, 1.0, 0.0])
        self.assertIn("leaves its table", result.stdout)
