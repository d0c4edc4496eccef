"""Tests of the datasheet plots' readers and drawings, on hand-written runs and records."""

import contextlib
import io
import os
import struct
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_plots  # noqa: E402
from datasheet_plots import PlotError  # noqa: E402

CASES = os.path.join(HERE, "cases", "plots")
BAD = os.path.join(CASES, "bad")


def run_main(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = datasheet_plots.main(list(argv))
    return code, err.getvalue()


def png_facts(path):
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG file")
    width, height = struct.unpack(">II", data[16:24])
    return width, height, len(data), data


class RunConditionsTest(unittest.TestCase):
    def test_typical(self):
        conditions = datasheet_plots.read_run_conditions(os.path.join(CASES, "ac"))
        self.assertEqual(conditions, {"corner": "tt", "vdd": 1.8, "temp": 27.0})

    def test_cold_corner(self):
        conditions = datasheet_plots.read_run_conditions(os.path.join(CASES, "slow"))
        self.assertEqual(conditions, {"corner": "slow", "vdd": 1.62, "temp": -40.0})

    def test_schematic_vdba_fails(self):
        with self.assertRaisesRegex(PlotError, "extracted misquad_vdba"):
            datasheet_plots.read_run_conditions(os.path.join(CASES, "schematic"))

    def test_mismatch_fails(self):
        with self.assertRaisesRegex(PlotError, "mismatch"):
            datasheet_plots.read_run_conditions(os.path.join(CASES, "mismatch"))

    def test_missing_folder_fails(self):
        with self.assertRaisesRegex(PlotError, "no such file"):
            datasheet_plots.read_run_conditions(os.path.join(CASES, "absent"))


class ResponseTest(unittest.TestCase):
    def test_known_gains(self):
        responses = datasheet_plots.read_response(os.path.join(CASES, "ac"))
        self.assertEqual(sorted(responses), [2, 5, 10])
        q5 = responses[5]
        self.assertEqual(q5["mhz"], [0.2, 0.5, 1.0, 5.0])
        self.assertAlmostEqual(q5["bp_db"][2], -6.0206, places=3)
        self.assertAlmostEqual(q5["lp_db"][2], -12.0412, places=3)
        self.assertAlmostEqual(responses[2]["bp_db"][2], -2.0001, places=3)
        self.assertAlmostEqual(responses[10]["bp_db"][2], -2.2003, places=3)
        self.assertAlmostEqual(responses[10]["lp_db"][3], -51.0568, places=3)

    def test_missing_setting_fails(self):
        with self.assertRaisesRegex(PlotError, "ac_q2.dat: no such file"):
            datasheet_plots.read_response(os.path.join(CASES, "ac_missing"))

    def test_zero_gain_fails(self):
        path = os.path.join(BAD, "zero_gain.dat")
        columns = datasheet_plots.read_wrdata(path, "frequency", ["bp", "lp"])
        with self.assertRaisesRegex(PlotError, "not positive"):
            datasheet_plots.decibels(columns["bp"], path)


class WakeTest(unittest.TestCase):
    def test_known_point(self):
        wake = datasheet_plots.read_wake(os.path.join(CASES, "wake", "wake.dat"))
        self.assertAlmostEqual(wake["us"][0], -1.005, places=9)
        self.assertAlmostEqual(wake["us"][3], 1.0, places=9)
        self.assertEqual(wake["bp_v"][3], 0.47)
        self.assertEqual(wake["lp_v"][3], 0.46)
        self.assertAlmostEqual(wake["idd_ua"][3], 325.0, places=6)

    def test_missing_current_fails(self):
        with self.assertRaisesRegex(PlotError, "no column idd"):
            datasheet_plots.read_wake(os.path.join(BAD, "no_idd.dat"))

    def test_start_after_release_fails(self):
        with self.assertRaisesRegex(PlotError, "after pd release"):
            datasheet_plots.read_wake(os.path.join(BAD, "late_start.dat"))


class NoiseTest(unittest.TestCase):
    def test_known_density(self):
        noise = datasheet_plots.read_noise(os.path.join(CASES, "noise", "noise_bp.dat"))
        self.assertAlmostEqual(noise["mhz"][2], 0.93, places=9)
        self.assertAlmostEqual(noise["nv"][2], 573.0, places=6)
        self.assertAlmostEqual(noise["nv"][4], 56.0, places=6)

    def test_broken_files_fail(self):
        for name in ("noheader.dat", "garbled.dat", "short_row.dat", "backwards.dat", "empty.dat", "absent.dat"):
            with self.subTest(name=name), self.assertRaises(PlotError):
                datasheet_plots.read_noise(os.path.join(BAD, name))


class Hd3RecordTest(unittest.TestCase):
    def test_sorted_known_points(self):
        points = datasheet_plots.read_hd3(os.path.join(CASES, "model_hd3.csv"))
        self.assertEqual(len(points), 8)
        self.assertEqual(points[0], (100.0, -95.8))
        self.assertEqual(points[1], (200.0, -83.9))
        self.assertEqual(points[-1], (800.0, -59.6))

    def test_broken_records_fail(self):
        for name in ("hd3_missing_column.csv", "hd3_extra_column.csv", "hd3_garbled.csv",
                     "hd3_not_number.csv", "hd3_empty.csv", "hd3_header_only.csv",
                     "hd3_repeat.csv", "hd3_nan.csv", "absent.csv"):
            with self.subTest(name=name), self.assertRaises(PlotError):
                datasheet_plots.read_hd3(os.path.join(BAD, name))


class SupplyTemperatureRecordTest(unittest.TestCase):
    def test_known_curves(self):
        grid = datasheet_plots.read_supply_temperature(os.path.join(CASES, "model_supply_temperature.csv"))
        self.assertEqual(sorted(grid), ["00", "01", "10"])
        self.assertEqual(sorted(grid["01"]), [1.62, 1.8, 1.98])
        self.assertEqual(grid["01"][1.62], [(-40.0, 0.9804, 4.867), (27.0, 0.9425, 4.907), (85.0, 0.9097, 4.942)])
        self.assertEqual(grid["10"][1.8][2], (85.0, 0.9094, 9.92))
        self.assertEqual(grid["00"][1.98][0], (-40.0, 0.9862, 1.961))

    def test_broken_records_fail(self):
        for name, message in (("supply_temperature_hole.csv", "qsel 10 at 1.\\d+ V has no point at 85 C"),
                              ("supply_temperature_qsel.csv", "qsel '1'"),
                              ("supply_temperature_repeat.csv", "repeats"),
                              ("supply_temperature_one_temperature.csv", "fewer than two temperatures"),
                              ("hd3_empty.csv", "empty file"),
                              ("absent.csv", "no such file")):
            with self.subTest(name=name), self.assertRaisesRegex(PlotError, message):
                datasheet_plots.read_supply_temperature(os.path.join(BAD, name))


class CommandTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.out = self.folder.name

    def simulated(self, noise):
        return run_main("simulated", "--ac", os.path.join(CASES, "ac"),
                        "--wake", os.path.join(CASES, "wake", "wake.dat"),
                        "--noise", noise, "--out", self.out)

    def check_png(self, name, source):
        width, height, size, data = png_facts(os.path.join(self.out, name))
        self.assertEqual((width, height), (640, 420))
        self.assertLess(size, 80_000)
        self.assertIn(source.encode(), data)

    def test_simulated_plots(self):
        code, err = self.simulated(os.path.join(CASES, "noise", "noise_bp.dat"))
        self.assertEqual(code, 0, err)
        for name in ("misquad_response.png", "misquad_wake.png", "misquad_noise.png"):
            with self.subTest(name=name):
                self.check_png(name, "extracted VDBA cell, tt, 1.8 V, 27 C")

    def test_bad_input_draws_nothing(self):
        code, err = self.simulated(os.path.join(BAD, "garbled.dat"))
        self.assertEqual(code, 2)
        self.assertIn("not a number", err)
        self.assertEqual(os.listdir(self.out), [])

    def test_model_plots(self):
        code, err = run_main("model", "--records", CASES, "--out", self.out)
        self.assertEqual(code, 0, err)
        for name in ("misquad_model_hd3.png", "misquad_model_f0.png", "misquad_model_q.png"):
            with self.subTest(name=name):
                self.check_png(name, "behavioural model")

    def test_missing_records_name_the_target(self):
        code, err = run_main("model", "--records", self.out, "--out", self.out)
        self.assertEqual(code, 2)
        self.assertIn(os.path.join(self.out, "model_hd3.csv"), err)
        self.assertIn(os.path.join(self.out, "model_supply_temperature.csv"), err)
        self.assertIn("make records", err)
        self.assertEqual(os.listdir(self.out), [])


if __name__ == "__main__":
    unittest.main()
