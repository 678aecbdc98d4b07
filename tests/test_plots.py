import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

# plots_modulator.log is the modulator job's log of one run at tt on the 160 mV range,
# extracted core. Below, its six point_ runs by applied input, typed in from it and
# labelled by reading each record.
APPLIED = [-158.0402, -118.5251, -79.0144, 79.0142, 118.5253, 158.0402]
RECOVERED = [-158.1638, -118.6773, -79.0698, 79.0698, 118.6289, 158.2122]
# 100 (recovered - applied) / 160 mV
ERROR_PCT = [-0.07725, -0.095125, -0.034625, 0.03475, 0.06475, 0.1075]
POINT_HALF = "-79.0698 mV recovered, -79.0144 mV applied"
DUTY_HALF = "79.2151 mV recovered, 79.0144 mV applied"


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as file:
        return file.read()


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as file:
        file.write(text)


def run_path(build, bench, run, name):
    return os.path.join(build, f"redzo.sim.{bench}", "spec", bench, run, name)


def drawn_errors(points, sweep):
    figures = []
    with mock.patch.object(plots, "save", lambda fig, path: figures.append(fig)):
        plots.plot_transfer(points, sweep, "unused.png")
    lines = {line.get_label(): line for line in figures[0].axes[0].lines}
    plt.close(figures[0])
    model = next(line for label, line in lines.items() if label.startswith("model"))
    transistors = lines["transistors, extracted core"]
    return model, transistors


class TableReader(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_known_table(self):
        table = plots.read_table(case("plots_loop.txt"), ["frequency", "tdm_db", "tdm_ph"])
        self.assertEqual(table.shape, (3, 3))
        np.testing.assert_array_equal(table[0], [1.0, 1.0e4, 1.0e8])
        np.testing.assert_array_equal(table[1], [11.950168328, 36.015202312, -10.713166594])
        np.testing.assert_array_equal(table[2], [0.41583367327, 8.3230068635, -171.64436558])

    def test_hash_header(self):
        path = os.path.join(self.folder, "spectrum.txt")
        write(path, "# frequency_hz dbfs (noise bandwidth 2.632 bins)\n0 -113.877\n3.90625 -114.759\n")
        frequency, level = plots.read_table(path, ["frequency_hz", "dbfs"])
        np.testing.assert_array_equal(frequency, [0.0, 3.90625])
        np.testing.assert_array_equal(level, [-113.877, -114.759])

    def test_missing_file(self):
        with self.assertRaisesRegex(plots.PlotError, "cannot read"):
            plots.read_table(os.path.join(self.folder, "absent.txt"), ["frequency", "tdm_db", "tdm_ph"])

    def test_wrong_header(self):
        # Phase and gain columns swapped
        with self.assertRaisesRegex(plots.PlotError, "header is not the columns frequency tdm_db tdm_ph"):
            plots.read_table(case("plots_loop_swapped_header.txt"), ["frequency", "tdm_db", "tdm_ph"])

    def test_garbled_row(self):
        with self.assertRaisesRegex(plots.PlotError, "line 3: .* is not 3 numbers"):
            plots.read_table(case("plots_loop_garbled.txt"), ["frequency", "tdm_db", "tdm_ph"])

    def test_nan_row(self):
        with self.assertRaisesRegex(plots.PlotError, "not finite"):
            plots.read_table(case("plots_loop_nan.txt"), ["frequency", "tdm_db", "tdm_ph"])

    def test_other_bad_tables(self):
        header = "frequency inoise_spectrum\n"
        tables = {
            "empty": ("", "header is not"),
            "infinite": (header + "10 2e-7\n100 inf\n", "not finite"),
            "short row": (header + "10 2e-7\n100\n1000 1e-8\n", "line 3: .* is not 2 numbers"),
            "long row": (header + "10 2e-7 1\n100 1e-8\n", "line 2: .* is not 2 numbers"),
            "one row": (header + "10 2e-7\n", "fewer than two rows"),
            "descending": (header + "100 2e-7\n10 1e-8\n", "does not ascend"),
            "repeated": (header + "10 2e-7\n10 1e-8\n", "does not ascend"),
        }
        for name, (text, message) in tables.items():
            with self.subTest(name):
                path = os.path.join(self.folder, f"{name}.txt")
                write(path, text)
                with self.assertRaisesRegex(plots.PlotError, message):
                    plots.read_table(path, ["frequency", "inoise_spectrum"])


class PointReader(unittest.TestCase):

    def setUp(self):
        self.build = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.build)

    def points_from(self, text, run="tt_span_160"):
        write(run_path(self.build, "modulator", run, "command.log"), text)
        return plots.transistor_points(self.build)

    def point_line(self, text, name):
        lines = [line for line in text.splitlines(True) if line.startswith(f"run {name}: ")]
        self.assertEqual(len(lines), 1)
        return lines[0]

    def test_known_points(self):
        applied, recovered, code = self.points_from(read_case("plots_modulator.log"))
        np.testing.assert_array_equal(applied, APPLIED)
        np.testing.assert_array_equal(recovered, RECOVERED)
        self.assertEqual(code, 32)
        self.assertIsInstance(code, int)

    def test_applied_not_swapped(self):
        applied, recovered, code = self.points_from(read_case("plots_modulator.log"))
        self.assertEqual((applied[3], recovered[3]), (79.0142, 79.0698))

    def test_either_log_order(self):
        lines = read_case("plots_modulator.log").splitlines(True)
        runs = [index for index, line in enumerate(lines) if line.startswith("run point_")]
        for name, order in (("log order", runs), ("reversed", runs[::-1])):
            with self.subTest(name):
                shuffled = list(lines)
                for index, source in zip(runs, order):
                    shuffled[index] = lines[source]
                applied, recovered, code = self.points_from("".join(shuffled))
                np.testing.assert_array_equal(applied, APPLIED)
                np.testing.assert_array_equal(recovered, RECOVERED)

    def test_duty_runs_not_points(self):
        good = read_case("plots_modulator.log")
        self.assertEqual(good.count(DUTY_HALF), 1)
        text = good.replace(DUTY_HALF, "55.5555 mV recovered, 44.4444 mV applied")
        text = text.replace("-79.2636 mV recovered", "-66.6666 mV recovered")
        self.assertIn("run duty_0.5: vin 80.0 mV, code 32, low 0.499: 0.3960755813953488 density, "
                      "55.5555 mV recovered, 44.4444 mV applied", text)
        self.assertIn("-66.6666 mV recovered, -79.0144 mV applied", text)
        applied, recovered, code = self.points_from(text)
        np.testing.assert_array_equal(applied, APPLIED)
        np.testing.assert_array_equal(recovered, RECOVERED)

    def test_five_points_and_duty_runs(self):
        good = read_case("plots_modulator.log")
        text = good.replace(self.point_line(good, "point_1.0"), "")
        self.assertEqual(sum(line.startswith("run duty_") for line in text.splitlines()), 2)
        with self.assertRaisesRegex(plots.PlotError, "5 point lines, not 6"):
            self.points_from(text)

    def test_garbled_line(self):
        good = read_case("plots_modulator.log")
        self.assertEqual(good.count(POINT_HALF), 1)
        garbles = {
            "unknown value": "x mV recovered, -79.0144 mV applied",
            "no space": "-79.0698mV recovered, -79.0144 mV applied",
            "no applied": "-79.0698 mV recovered",
            "labels swapped": "-79.0144 mV applied, -79.0698 mV recovered",
            "extra field": POINT_HALF.replace("applied", "applied, rerun"),
        }
        for name, garble in garbles.items():
            with self.subTest(name):
                with self.assertRaisesRegex(plots.PlotError, "garbled point line 'run point_-0.5:"):
                    self.points_from(good.replace(POINT_HALF, garble))

    def test_garbled_head(self):
        good = read_case("plots_modulator.log")
        line = self.point_line(good, "point_0.75")
        garbles = {
            "no code": line.replace("code 32, ", ""),
            "code word": line.replace("code 32", "code x"),
            "low word": line.replace("low 0.5", "low x"),
            "no colon": line.replace("point_0.75:", "point_0.75"),
        }
        for name, garble in garbles.items():
            with self.subTest(name):
                with self.assertRaisesRegex(plots.PlotError, "garbled point line 'run point_0.75"):
                    self.points_from(good.replace(line, garble))

    def test_truncated_line(self):
        good = read_case("plots_modulator.log")
        cut = good[:good.index(POINT_HALF) + len("-79.0698 mV rec")] + "\n"
        with self.assertRaisesRegex(plots.PlotError, "garbled point line"):
            self.points_from(cut)

    def test_no_points(self):
        text = "".join(line for line in read_case("plots_modulator.log").splitlines(True)
                       if not line.startswith("run point_"))
        self.assertEqual(sum(line.startswith("model point_") for line in text.splitlines()), 6)
        self.assertEqual(sum(line.startswith("run duty_") for line in text.splitlines()), 2)
        with self.assertRaisesRegex(plots.PlotError, "0 point lines, not 6"):
            self.points_from(text)

    def test_seven_points(self):
        good = read_case("plots_modulator.log")
        line = self.point_line(good, "point_0.5")
        extra = line.replace("point_0.5", "point_0.25").replace("vin 80.0", "vin 40.0")
        with self.assertRaisesRegex(plots.PlotError, "point line 'run point_0.25: .* is none of point_0.5"):
            self.points_from(good.replace(line, line + extra))

    def test_repeated_point(self):
        # Six point lines, point_0.5 twice and point_-1.0 missing
        good = read_case("plots_modulator.log")
        text = good.replace(self.point_line(good, "point_-1.0"), self.point_line(good, "point_0.5"))
        self.assertEqual(sum(line.startswith("run point_") for line in text.splitlines()), 6)
        with self.assertRaisesRegex(plots.PlotError, "second line for point_0.5"):
            self.points_from(text)

    def test_point_off_half_period(self):
        good = read_case("plots_modulator.log")
        line = self.point_line(good, "point_-0.5")
        with self.assertRaisesRegex(plots.PlotError, "point_-0.5: .* is not at CLK low 0.5"):
            self.points_from(good.replace(line, line.replace("low 0.5", "low 0.499")))

    def test_point_off_trim_code(self):
        good = read_case("plots_modulator.log")
        line = self.point_line(good, "point_1.0")
        with self.assertRaisesRegex(plots.PlotError, "point_1.0: .* is not at trim code 32"):
            self.points_from(good.replace(line, line.replace("code 32", "code 31")))

    def test_trim_code(self):
        good = read_case("plots_modulator.log")
        codes = {"missing": ("", "prints no number for trim_code"),
                 "word": ("trim_code = none\n", "prints no number for trim_code"),
                 "above": ("trim_code = 64\n", "not 0 to 63"),
                 "below": ("trim_code = -1\n", "not 0 to 63"),
                 "fraction": ("trim_code = 31.5\n", "not 0 to 63")}
        for name, (line, message) in codes.items():
            with self.subTest(name):
                with self.assertRaisesRegex(plots.PlotError, message):
                    self.points_from(good.replace("trim_code = 32\n", line))

    def test_nan_point(self):
        good = read_case("plots_modulator.log")
        for value in ("nan", "inf"):
            with self.subTest(value):
                with self.assertRaisesRegex(plots.PlotError, "point line 'run point_-0.5: .* is not finite"):
                    self.points_from(good.replace(POINT_HALF, f"{value} mV recovered, -79.0144 mV applied"))

    def test_nan_trim_code(self):
        good = read_case("plots_modulator.log")
        with self.assertRaisesRegex(plots.PlotError, "trim code nan is not 0 to 63"):
            self.points_from(good.replace("trim_code = 32\n", "trim_code = nan\n"))

    def test_log_cut_before_fifth_point(self):
        good = read_case("plots_modulator.log")
        with self.assertRaisesRegex(plots.PlotError, "4 point lines, not 6"):
            self.points_from(good[:good.index("run point_0.75")])

    def test_160_run_chosen(self):
        other = read_case("plots_modulator.log").replace("79.0142 mV applied", "19.7532 mV applied")
        write(run_path(self.build, "modulator", "tt_span_40", "command.log"), other)
        applied, recovered, code = self.points_from(read_case("plots_modulator.log"))
        self.assertEqual(applied[3], 79.0142)

    def test_only_other_range(self):
        write(run_path(self.build, "modulator", "tt_span_40", "command.log"), read_case("plots_modulator.log"))
        with self.assertRaisesRegex(plots.PlotError, "no modulator run at tt on the 160 mV range .*; run: "
                                    "signoff sim signoff/redzo.toml modulator --corner tt --at span=160$"):
            plots.transistor_points(self.build)

    def test_old_function_bench_not_read(self):
        write(run_path(self.build, "function", "tt_span_160", "command.log"), read_case("plots_modulator.log"))
        with self.assertRaisesRegex(plots.PlotError, "no modulator run at tt on the 160 mV range"):
            plots.transistor_points(self.build)

    def test_two_160_runs(self):
        write(run_path(self.build, "modulator", "tt_span_160.0", "command.log"), read_case("plots_modulator.log"))
        with self.assertRaisesRegex(plots.PlotError, "more than one modulator run folder"):
            self.points_from(read_case("plots_modulator.log"))


class ModelFolder(unittest.TestCase):

    def setUp(self):
        self.build = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.build)

    def test_no_run(self):
        with self.assertRaisesRegex(plots.PlotError, "no modulator run at tt on the 160 mV range .*; run: "
                                    "signoff sim signoff/redzo.toml modulator --corner tt --at span=160$"):
            plots.model_sweep(self.build, 32)

    def test_no_testbench(self):
        write(run_path(self.build, "modulator", "tt_span_160", "command.log"), read_case("plots_modulator.log"))
        write(run_path(self.build, "modulator", "tt_span_160", os.path.join("model", "parameters.svh")), "")
        expected = os.path.join("modulator", "tt_span_160", "model", "model_dc.vvp")
        with self.assertRaisesRegex(plots.PlotError, f"^no .*{expected}; run: signoff sim signoff/redzo.toml "
                                    "modulator --corner tt --at span=160$"):
            plots.model_sweep(self.build, 32)

    def test_old_model_bench_not_read(self):
        write(run_path(self.build, "model", "tt_span_160", os.path.join("model", "model_dc.vvp")), "")
        with self.assertRaisesRegex(plots.PlotError, "no modulator run at tt on the 160 mV range"):
            plots.model_sweep(self.build, 32)

    def test_other_range_not_read(self):
        write(run_path(self.build, "modulator", "tt_span_40", os.path.join("model", "model_dc.vvp")), "")
        with self.assertRaisesRegex(plots.PlotError, "no modulator run at tt on the 160 mV range"):
            plots.model_sweep(self.build, 32)

    def test_two_160_runs(self):
        for run in ("tt_span_160", "tt_span_160.0"):
            write(run_path(self.build, "modulator", run, os.path.join("model", "model_dc.vvp")), "")
        with self.assertRaisesRegex(plots.PlotError, "more than one modulator run folder"):
            plots.model_sweep(self.build, 32)


class RangeChoice(unittest.TestCase):

    def setUp(self):
        self.build = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.build)
        shutil.copy(case("plots_loop.txt"), self.make_run("ota1_loop.txt"))

    def make_run(self, name):
        path = run_path(self.build, "ota1", "tt", name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        return path

    def test_block(self):
        for name in ("plots_ota1_160_first.log", "plots_ota1_40_first.log"):
            with self.subTest(name):
                block = plots.range_block(read_case(name), name)
                self.assertIn("pm_deg = 75.6343\n", block)
                self.assertIn("gain_db = 80.7009\n", block)
                self.assertNotIn("75.2832", block)
                self.assertNotIn("range", block)

    def test_loop_figures(self):
        for name in ("plots_ota1_160_first.log", "plots_ota1_40_first.log"):
            with self.subTest(name):
                shutil.copy(case(name), self.make_run("run.log"))
                frequency, gain, phase, crossing, margin = plots.ota1_loop(self.build)
                self.assertEqual(margin, 75.6343)
                self.assertAlmostEqual(crossing, 13.4131e6, delta=1.0)
                np.testing.assert_array_equal(frequency, [1.0, 1.0e4, 1.0e8])
                np.testing.assert_array_equal(gain, [11.950168328, 36.015202312, -10.713166594])

    def test_no_160_block(self):
        text = read_case("plots_ota1_40_first.log")
        with self.assertRaisesRegex(plots.PlotError, "no block for the 160 mV range"):
            plots.range_block(text[:text.index("range 160")], "run.log")

    def test_figures_not_borrowed(self):
        # The 40 mV block holds both lines, so only a 160 mV reading can fail.
        cuts = {"pm_deg": ("pm_deg = 75.6343\n", "prints no number for pm_deg"),
                "crossing": ("loop crossings 13.4131", "prints no differential loop crossing")}
        for name in ("plots_ota1_160_first.log", "plots_ota1_40_first.log"):
            for cut, (line, message) in cuts.items():
                with self.subTest(f"{name}, {cut}"):
                    text = read_case(name)
                    self.assertEqual(text.count(line), 1)
                    write(self.make_run("run.log"), text.replace(line, ""))
                    with self.assertRaisesRegex(plots.PlotError, message):
                        plots.ota1_loop(self.build)


class SignedError(unittest.TestCase):

    SWEEP = (np.array([-160.0, 0.0, 160.0]), np.array([-160.8, 0.16, 159.2]))

    def test_transistor_points(self):
        build = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, build)
        write(run_path(build, "modulator", "tt_span_160", "command.log"), read_case("plots_modulator.log"))
        model, transistors = drawn_errors(plots.transistor_points(build), self.SWEEP)
        np.testing.assert_array_equal(transistors.get_xdata(), APPLIED)
        np.testing.assert_allclose(transistors.get_ydata(), ERROR_PCT, rtol=0, atol=1e-9)
        self.assertAlmostEqual(transistors.get_ydata()[3], 0.0347, delta=1e-4)

    def test_swapped_reading(self):
        points = (np.array([79.0698]), np.array([79.0142]), 32)
        model, transistors = drawn_errors(points, self.SWEEP)
        self.assertAlmostEqual(transistors.get_ydata()[0], -0.03475, delta=1e-9)

    def test_model_line(self):
        points = (np.array(APPLIED), np.array(RECOVERED), 32)
        model, transistors = drawn_errors(points, self.SWEEP)
        np.testing.assert_array_equal(model.get_xdata(), [-160.0, 0.0, 160.0])
        np.testing.assert_allclose(model.get_ydata(), [-0.5, 0.1, -0.5], rtol=0, atol=1e-9)


class Main(unittest.TestCase):

    def test_usage(self):
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(plots.main([]), 2)
        self.assertIn("usage", errors.getvalue())

    def test_empty_build(self):
        with tempfile.TemporaryDirectory() as build, tempfile.TemporaryDirectory() as doc:
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(plots.main([build, doc]), 1)
            self.assertEqual(os.listdir(doc), [])
        self.assertRegex(errors.getvalue(), "^plots: no ota1 run at tt under ")

    def test_missing_doc_folder(self):
        with tempfile.TemporaryDirectory() as build:
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(plots.main([build, os.path.join(build, "absent")]), 1)
        self.assertIn("no folder", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
