"""Tests of the model bench's measurements and parsing, on known answers and bad input."""

import math
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "model")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def resonance(f0, quality, start=0.5e6, stop=2.0e6, points=201):
    sweep = []
    for k in range(points):
        f = start * (stop / start) ** (k / (points - 1))
        x = f / f0 - f0 / f
        sweep.append((f, 0.8 / math.sqrt(1 + (quality * x) ** 2)))
    return sweep


class Figures(unittest.TestCase):

    def test_lines_are_read_and_the_last_wins(self):
        text = "noise\ngm_us = 39.2\nbeta = 0.78\ngm_us = 40.1\nx = \n"
        self.assertEqual(model_bench.figures(text, "deck"), {"gm_us": 40.1, "beta": 0.78})

    def test_garbled_number_fails(self):
        with self.assertRaises(BenchError):
            model_bench.figures("gm_us = 3.9e-5uS\n", "deck")

    def test_missing_or_nan_figure_fails(self):
        with self.assertRaises(BenchError):
            model_bench.need({"gm_us": 39.0}, ("gm_us", "beta"), "deck")
        with self.assertRaises(BenchError):
            model_bench.need({"gm_us": float("nan")}, ("gm_us",), "deck")


class Band(unittest.TestCase):

    def test_known_resonances(self):
        for f0, quality in ((1.0e6, 5.0), (0.95e6, 2.0), (1.1e6, 10.0)):
            centre, measured, peak = model_bench.band(resonance(f0, quality, points=401))
            self.assertAlmostEqual(centre / f0, 1.0, delta=0.002)
            self.assertAlmostEqual(measured / quality, 1.0, delta=0.01)
            self.assertAlmostEqual(peak, 0.8, delta=0.001)

    def test_sweep_without_an_edge_fails(self):
        with self.assertRaises(BenchError):
            model_bench.band(resonance(1.0e6, 5.0, start=1.0e6, stop=2.0e6))

    def test_short_sweep_fails(self):
        with self.assertRaises(BenchError):
            model_bench.band(resonance(1.0e6, 5.0, points=5))


class Limits(unittest.TestCase):

    def test_clip_of_a_saturating_sweep(self):
        # 16 MOhm until 0.4 V, then 0.5 MOhm
        points = [(k * 1e-9, min(k * 1e-9 * 16e6, 0.4 + max(k * 1e-9 - 0.025e-6, 0) * 0.5e6))
                  for k in range(200)]
        self.assertAlmostEqual(model_bench.clip_level(points, 1e6), 0.4, delta=0.02)

    def test_sweep_that_never_clips_fails(self):
        with self.assertRaises(BenchError):
            model_bench.clip_level([(k * 1e-9, k * 1e-9 * 16e6) for k in range(100)], 1e6)

    def test_falling_sweep_fails(self):
        with self.assertRaises(BenchError):
            model_bench.clip_level([(k * 1e-9, -k * 1e-9 * 16e6) for k in range(100)], 1e6)

    def test_clip_of_a_sweep_that_lags_at_its_start(self):
        points = [(k * 1e-9, min(k * 1e-9 * 16e6, 0.4 + max(k * 1e-9 - 0.025e-6, 0) * 0.5e6))
                  for k in range(200)]
        points[1] = (points[1][0], points[1][1] * 0.2)
        self.assertAlmostEqual(model_bench.clip_level(points, 1e6), 0.4, delta=0.02)

    def test_cubic_term_of_either_sign(self):
        for a3 in (-0.08, 0.02):
            points = [(k * 0.01, 40e-6 * k * 0.01 * (1 + a3 * (k * 0.01) ** 2)) for k in range(121)]
            self.assertAlmostEqual(model_bench.cubic_term(points), a3, delta=0.002)

    def test_saturated_current(self):
        points = [(k * 0.01, min(40e-6 * k * 0.01, 27e-6)) for k in range(151)]
        self.assertAlmostEqual(model_bench.saturation(points) / 27e-6, 1.0, delta=0.01)
        self.assertAlmostEqual(model_bench.saturation([(v, -i) for v, i in points]) / 27e-6, 1.0, delta=0.01)

    def test_sweep_that_does_not_level_off_fails(self):
        with self.assertRaises(BenchError):
            model_bench.saturation([(k * 0.01, 40e-6 * k * 0.01) for k in range(121)])

    def test_resample_is_uniform_and_exact_on_a_line(self):
        drive = [0.0, 0.05, 0.1, 0.2, 0.3, 0.45, 0.5, 0.7, 0.8, 0.9, 1.0]
        picked = model_bench.resample(drive, [2 * x for x in drive], points=11)
        self.assertEqual(len(picked), 11)
        for x, y in picked:
            self.assertAlmostEqual(y, 2 * x, places=9)

    def test_short_wrdata_sweep_fails(self):
        _, vd, current = model_bench.wrdata(os.path.join(CASES, "short_sweep.dat"), ("time", "vdin", "id"))
        with self.assertRaises(BenchError):
            model_bench.cubic_term(model_bench.resample(vd, current))

    def test_missing_wrdata_file_fails(self):
        with self.assertRaises(BenchError):
            model_bench.wrdata(os.path.join(CASES, "nothere.dat"), ("time",))


class TopLevel(unittest.TestCase):

    def test_cells_of_the_netlist_are_dropped(self):
        text = model_bench.top_level(os.path.join(CASES, "netlist.spice"), os.path.join(CASES, "top.sp"))
        self.assertNotIn("blocks.sp", text)
        self.assertIn(f".include {os.path.join(CASES, 'control.spice')}", text)
        self.assertIn(".subckt top a b VDD VSS", text)

    def test_missing_include_fails(self):
        with self.assertRaises(BenchError):
            model_bench.top_level(os.path.join(CASES, "netlist.spice"), os.path.join(CASES, "missing_include.sp"))


class Environment(unittest.TestCase):

    def test_outside_the_sign_off_it_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(BenchError):
                model_bench.environment()
            self.assertEqual(model_bench.main([]), 1)

    def test_header_that_is_not_a_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            settings = {"SIGNOFF_HEADER": os.path.join(folder, "none.spice"),
                        "SIGNOFF_NETLIST": os.path.join(CASES, "netlist.spice"), "SIGNOFF_DIR": folder}
            with mock.patch.dict(os.environ, settings, clear=True):
                with self.assertRaises(BenchError):
                    model_bench.environment()

    def test_deck_with_an_unset_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": folder}
            with self.assertRaises(BenchError):
                model_bench.run_deck(env, "case", "ac lin 1 @f_meas@ @f_meas@\n", {})


if __name__ == "__main__":
    unittest.main()
