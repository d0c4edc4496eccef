"""Tests of the model records' readers, on known answers and bad input."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "records")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import records  # noqa: E402
from model_bench import BenchError  # noqa: E402


class Runs(unittest.TestCase):

    def test_point_of_a_header(self):
        self.assertEqual(records.point_of(os.path.join(CASES, "runs", "tt_a", "header.spice")), (1.62, 85.0))

    def test_header_without_a_temperature_fails(self):
        with self.assertRaises(BenchError):
            records.point_of(os.path.join(CASES, "no_temp.spice"))

    def test_runs_are_read_and_a_failed_one_is_kept_as_none(self):
        points = records.collect(os.path.join(CASES, "runs"))
        self.assertEqual(set(points), {(1.62, 85.0), (1.8, -40.0)})
        self.assertIsNone(points[(1.8, -40.0)])
        self.assertEqual(points[(1.62, 85.0)]["q_error_pct"], 0.67)

    def test_missing_or_empty_run_folder_fails(self):
        with self.assertRaises(BenchError):
            records.collect(os.path.join(CASES, "nothere"))
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                records.collect(folder)


class Parameters(unittest.TestCase):

    def test_printed_figures_map_back_to_model_units(self):
        points = records.collect(os.path.join(CASES, "runs"))
        model = records.parameters(points[(1.62, 85.0)], "case")
        self.assertAlmostEqual(model["GM"], 38.5e-6, delta=1e-12)
        self.assertAlmostEqual(model["TAU"], -0.2e-9, delta=1e-15)
        self.assertAlmostEqual(model["RZ"], 9e6, delta=1)
        self.assertAlmostEqual(model["CZ"], 185e-15, delta=1e-20)
        self.assertAlmostEqual(model["R2_Q10"], 265e3, delta=1e-6)
        self.assertAlmostEqual(model["T_SETTLE"], 0.87e-6, delta=1e-13)

    def test_missing_figure_fails(self):
        with self.assertRaises(BenchError):
            records.parameters({"gm_us": 39.0}, "case")


class LiveQChange(unittest.TestCase):

    def test_complete_run_is_read_and_an_incomplete_one_listed(self):
        rows, failures = records.qswitch_rows(os.path.join(CASES, "qswitch"))
        self.assertEqual(rows, [("tt", 54.1, 0.43, 51.8, 0.45)])
        self.assertEqual(len(failures), 1)
        self.assertIn("slow", failures[0])

    def test_missing_folder_is_a_failure(self):
        rows, failures = records.qswitch_rows(os.path.join(CASES, "nothere"))
        self.assertEqual(rows, [])
        self.assertEqual(len(failures), 1)


class Csv(unittest.TestCase):

    def test_rows_are_written_under_their_header(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "out.csv")
            records.write_csv(path, ("vdd", "temp", "qsel", "f0_mhz", "q"), [(1.8, 27.0, "01", 0.95031, 4.8921)],
                              ("{:g}", "{:g}", "{}", "{:.5f}", "{:.4f}"))
            with open(path) as handle:
                self.assertEqual(handle.read(), "vdd,temp,qsel,f0_mhz,q\n1.8,27,01,0.95031,4.8921\n")


if __name__ == "__main__":
    unittest.main()
