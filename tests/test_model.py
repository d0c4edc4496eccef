"""Known-answer tests of the real-number model and its bench in Icarus: f0, Q, peak gain, distortion, clipping, wake-up."""

import cmath
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import model_bench  # noqa: E402

# a parameter set unlike the bench defaults, with a lagging OTA
MODEL = {"GM": 36.0e-6, "TAU": 0.5e-9, "A3": -0.08, "I_MAX": 30e-6, "RZ": 12.0e6, "C": 6.0e-12, "CZ": 0.2e-12,
         "R2_Q2": 50.0e3, "R2_Q5": 125.0e3, "R2_Q10": 250.0e3, "R_SWITCH": 10.0, "R_SOURCE": 1.0e3,
         "BETA": 0.8, "Z_CLIP": 0.5, "T_BIAS": 0.3e-6, "T_SETTLE": 0.9e-6}


def expected(qcode):
    """f0, Q and peak bandpass gain at the pins from the model's small-signal equations."""
    r2 = MODEL[("R2_Q2", "R2_Q5", "R2_Q10")[qcode]] + MODEL["R_SWITCH"] + MODEL["R_SOURCE"]
    ct, gm, tau, gz = MODEL["C"] + MODEL["CZ"], MODEL["GM"], MODEL["TAU"], 1 / MODEL["RZ"]

    def gain(f):
        s = 2j * math.pi * f
        determinant = (s * ct + gz) * (s * ct + gz + 1 / r2) + (gm * (1 - s * tau)) ** 2
        return abs(MODEL["BETA"] * (s * ct + gz) / r2 / determinant)

    a2 = ct ** 2 + (gm * tau) ** 2
    a1 = ct * (2 * gz + 1 / r2) - 2 * gm ** 2 * tau
    a0 = gz * (gz + 1 / r2) + gm ** 2
    w0 = math.sqrt(a0 / a2)
    peak = max(gain(w0 / (2 * math.pi) * (1 + k * 1e-4)) for k in range(-500, 501))
    return w0 / (2 * math.pi), w0 / (a1 / a2), peak


class Model(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.env = {"SIGNOFF_DIR": cls.folder.name}
        cls.sweeps = {}
        for qcode in (0, 1):
            text = model_bench.run_model(cls.env, MODEL, {**model_bench.SWEEP, "QCODE": qcode, "MODE": 0},
                                         f"sweep{qcode}")
            cls.sweeps[qcode] = (text, model_bench.sweep_points(text))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def tone(self, amplitude):
        text = model_bench.run_model(self.env, MODEL, {"MODE": 1, "QCODE": 1, "AMPLITUDE": amplitude,
                                                       "F_TONE": expected(1)[0]}, "tone")
        return model_bench.harmonics(text)

    def test_centre_frequency_q_and_gain(self):
        for qcode in (0, 1):
            f0, quality, peak = expected(qcode)
            measured_f0, measured_q, measured_peak = model_bench.band(self.sweeps[qcode][1])
            self.assertAlmostEqual(measured_f0 / f0, 1.0, delta=0.003)
            self.assertAlmostEqual(measured_q / quality, 1.0, delta=0.01)
            self.assertAlmostEqual(measured_peak / peak, 1.0, delta=0.01)

    def test_q_follows_the_tap(self):
        q2 = model_bench.band(self.sweeps[0][1])[1]
        q5 = model_bench.band(self.sweeps[1][1])[1]
        self.assertAlmostEqual(q5 / q2, expected(1)[1] / expected(0)[1], delta=0.02)

    def test_wake_up(self):
        figures = model_bench.figures(self.sweeps[1][0], "model")
        self.assertAlmostEqual(figures["bias_good_us"], 0.3, delta=0.011)
        self.assertAlmostEqual(figures["settled_us"], 1.2, delta=0.021)

    def test_third_harmonic_grows_with_the_square_of_the_amplitude(self):
        small, large = self.tone(0.05), self.tone(0.1)
        hd3_small = 20 * math.log10(small[2] / small[0])
        hd3_large = 20 * math.log10(large[2] / large[0])
        self.assertLess(hd3_small, -40)
        self.assertAlmostEqual(hd3_large - hd3_small, 12.04, delta=1.0)
        self.assertAlmostEqual(large[0] / small[0], 2.0, delta=0.05)

    def test_clipping(self):
        harmonics = self.tone(2.0)
        self.assertLessEqual(harmonics[0], 4 / math.pi * MODEL["BETA"] * MODEL["Z_CLIP"] * 1.001)
        self.assertGreater(harmonics[0], 0.9 * MODEL["BETA"] * MODEL["Z_CLIP"])
        self.assertGreater(harmonics[2] / harmonics[0], 0.05)


class Parser(unittest.TestCase):

    def test_garbled_sweep_line_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.sweep_points("point 1e6 0.5\n")

    def test_missing_harmonics_fail(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.harmonics("bias_good_us = 0.3\ndone\n")

    def test_model_that_does_not_finish_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_bench.BenchError):
                model_bench.run_model({"SIGNOFF_DIR": folder}, MODEL, {"MODE": 0, "POINTS": 1}, "bad")


if __name__ == "__main__":
    unittest.main()
