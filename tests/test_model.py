"""Known-answer tests of the real-number model in Icarus: f0, Q, peak gain, clipping and wake-up."""

import math
import os
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# the model's default parameters, as the bench leaves them
GM, RZ, C, CZ = 38.8e-6, 17.2e6, 6.36e-12, 0.14e-12
R2_Q5, R_SWITCH, R_SOURCE, BETA, Z_CLIP, T_WAKE = 129.0e3, 12.0, 1.0e3, 0.79, 0.6, 1.5e-6


def expected():
    """f0, Q and peak bandpass gain of the model's state equations at Q = 5."""
    c_total = C + CZ
    r2 = R2_Q5 + R_SWITCH + R_SOURCE
    a11, a12 = -1.0 / (RZ * c_total), -GM / c_total
    a21, a22 = GM / c_total, -(1.0 / RZ + 1.0 / r2) / c_total
    w0 = math.sqrt(a11 * a22 - a12 * a21)
    bandwidth = -(a11 + a22)
    return w0 / (2 * math.pi), w0 / bandwidth, BETA * (1.0 / (r2 * c_total)) / bandwidth


def run_model():
    with tempfile.TemporaryDirectory() as folder:
        binary = os.path.join(folder, "model_tb")
        subprocess.run(["iverilog", "-g2012", "-o", binary,
                        os.path.join(ROOT, "model", "misquad.sv"),
                        os.path.join(HERE, "model", "misquad_model_tb.sv")],
                       check=True, capture_output=True, text=True)
        return subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True).stdout


def parse(text):
    points, figures = [], {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            points.append(tuple(float(value) for value in fields[1:4]))
        elif len(fields) == 3 and fields[1] == "=":
            figures[fields[0]] = float(fields[2])
    if len(points) < 10 or not {"ready_us", "clipped_bp"} <= figures.keys():
        raise ValueError("the model bench printed no complete sweep")
    return points, figures


def band(points):
    """Centre frequency and Q from the -3 dB points of the bandpass sweep."""
    gains = [point[1] for point in points]
    peak = max(gains)
    level = peak / math.sqrt(2)
    top = gains.index(peak)

    def crossing(indices):
        for this, that in zip(indices, indices[1:]):
            if (gains[this] - level) * (gains[that] - level) <= 0:
                share = (level - gains[this]) / (gains[that] - gains[this])
                return points[this][0] * (points[that][0] / points[this][0]) ** share
        raise ValueError("the sweep does not reach both -3 dB points")

    low = crossing(list(range(top, -1, -1)))
    high = crossing(list(range(top, len(points))))
    centre = math.sqrt(low * high)
    return centre, centre / (high - low), peak


class Model(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.points, cls.figures = parse(run_model())

    def test_centre_frequency_and_q(self):
        f0, quality, gain = expected()
        measured_f0, measured_q, measured_gain = band(self.points)
        self.assertAlmostEqual(measured_f0 / f0, 1.0, delta=0.01)
        self.assertAlmostEqual(measured_q / quality, 1.0, delta=0.03)
        self.assertAlmostEqual(measured_gain / gain, 1.0, delta=0.02)

    def test_clipping(self):
        self.assertLessEqual(self.figures["clipped_bp"], BETA * Z_CLIP + 1e-9)
        self.assertGreater(self.figures["clipped_bp"], 0.9 * BETA * Z_CLIP)

    def test_wake_up(self):
        self.assertAlmostEqual(self.figures["ready_us"], T_WAKE * 1e6, delta=0.01)


class Parser(unittest.TestCase):

    def test_band_of_a_known_peak(self):
        # a resonance with f0 = 1 MHz and Q = 4, sampled on a log grid
        points = []
        for k in range(201):
            f = 0.5e6 * 4 ** (k / 200)
            x = f / 1e6 - 1e6 / f
            points.append((f, 1 / math.sqrt(1 + (4 * x) ** 2), 0.0))
        centre, quality, peak = band(points)
        self.assertAlmostEqual(centre / 1e6, 1.0, delta=0.002)
        self.assertAlmostEqual(quality, 4.0, delta=0.05)
        self.assertAlmostEqual(peak, 1.0, delta=0.001)

    def test_garbled_output_fails(self):
        with self.assertRaises(ValueError):
            parse("ready_us = 1.5\npoint 1e6\n")

    def test_sweep_missing_an_edge_fails(self):
        points = [(1e6 + k, 1.0 - 0.001 * k, 0.0) for k in range(20)]
        with self.assertRaises(ValueError):
            band(points)


if __name__ == "__main__":
    unittest.main()
