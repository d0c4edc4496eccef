"""Tests of the waveform measurements, on signals with known answers."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases", "measure")


def grid(stop, step):
    count = int(round(stop / step)) + 1
    return [index * step for index in range(count)]


def write(path, time, **columns):
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, when in enumerate(time):
            row = [when] + [columns[name][index] for name in columns]
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_cli(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), *args],
                          capture_output=True, text=True)


class SettleTest(unittest.TestCase):
    def test_rising_exponential(self):
        tau = 100e-9
        time = grid(3e-6, 1e-9)
        start = 0.5e-6
        values = [0.0 if t < start else 1 - math.exp(-(t - start) / tau) for t in time]
        result = measure.settle_time(time, values, start, 1.0, 0.02)
        self.assertAlmostEqual(result, tau * math.log(50), delta=0.005 * tau * math.log(50))

    def test_falling_exponential(self):
        tau = 250e-9
        time = grid(4e-6, 1e-9)
        values = [0.5 + 0.3 * math.exp(-t / tau) for t in time]
        result = measure.settle_time(time, values, 0.0, 0.5, 0.01)
        self.assertAlmostEqual(result, tau * math.log(30), delta=0.005 * tau * math.log(30))

    def test_excursion_before_start_is_ignored(self):
        time = grid(2e-6, 1e-9)
        values = [5.0 if t < 1e-6 else 1.0 for t in time]
        self.assertEqual(measure.settle_time(time, values, 1.1e-6, 1.0, 0.01), 0.0)

    def test_late_excursion_counts(self):
        time = grid(2e-6, 1e-9)
        values = [1.2 if 1.4e-6 <= t <= 1.5e-6 else 1.0 for t in time]
        result = measure.settle_time(time, values, 1.0e-6, 1.0, 0.01)
        self.assertAlmostEqual(result, 0.5e-6, delta=2e-9)

    def test_unsettled_end_fails(self):
        time = grid(1e-6, 1e-9)
        values = [t * 1e6 for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, values, 0.0, 0.5, 0.01)

    def test_cli_relative_band(self):
        tau = 100e-9
        time = grid(3e-6, 1e-9)
        values = [20e-6 * (1 - math.exp(-t / tau)) for t in time]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "w.dat")
            write(path, time, current=values)
            done = run_cli("settle", path, "--column", "current", "--start", "0",
                           "--tolerance", "0.02", "--relative", "--name", "bias_settle_us")
        self.assertEqual(done.returncode, 0, done.stderr)
        name, value = done.stdout.split("=")
        self.assertEqual(name.strip(), "bias_settle_us")
        self.assertAlmostEqual(float(value), 0.1 * math.log(50), delta=0.005)


class HarmonicTest(unittest.TestCase):
    def tone(self, second_dbc, third_dbc, frequency=0.95e6):
        step = 1 / (frequency * 200)
        time = grid(12 / frequency, step)
        a2 = 10 ** (second_dbc / 20)
        a3 = 10 ** (third_dbc / 20)
        values = [0.1 + 0.2 * (math.sin(2 * math.pi * frequency * t)
                               + a2 * math.sin(4 * math.pi * frequency * t + 0.3)
                               + a3 * math.sin(6 * math.pi * frequency * t + 1.1)) for t in time]
        return time, values, frequency

    def test_third_is_picked_not_second(self):
        time, values, frequency = self.tone(-30, -50)
        self.assertAlmostEqual(measure.harmonic_dbc(time, values, frequency, 3), -50, delta=0.2)
        self.assertAlmostEqual(measure.harmonic_dbc(time, values, frequency, 2), -30, delta=0.2)

    def test_other_order(self):
        time, values, frequency = self.tone(-50, -30)
        self.assertAlmostEqual(measure.harmonic_dbc(time, values, frequency, 3), -30, delta=0.2)
        self.assertAlmostEqual(measure.harmonic_dbc(time, values, frequency, 2), -50, delta=0.2)

    def test_factor_of_two(self):
        time, values, frequency = self.tone(-80, -46.02)
        self.assertAlmostEqual(measure.harmonic_dbc(time, values, frequency, 3), -46.02, delta=0.2)

    def test_cli_frequency_column(self):
        time, values, frequency = self.tone(-60, -42)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "hd3.dat")
            write(path, time, bpd=values, freq=[frequency] * len(time))
            done = run_cli("harmonic", path, "--column", "bpd", "--frequency-column", "freq",
                           "--name", "hd3_dbc")
            wrong = run_cli("harmonic", path, "--column", "bpd", "--frequency", str(frequency * 2),
                            "--name", "hd3_dbc")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(float(done.stdout.split("=")[1]), -42, delta=0.2)
        # at twice the tone frequency the second harmonic is taken as the fundamental
        self.assertEqual(wrong.returncode, 0, wrong.stderr)
        self.assertLess(float(wrong.stdout.split("=")[1]), -60)

    def test_nonuniform_grid_fails(self):
        time = [0, 1e-9, 3e-9, 4e-9] * 1
        with self.assertRaises(measure.MeasureError):
            measure.harmonic_dbc(time, [0, 1, 0, -1], 1e6)


class DecayTest(unittest.TestCase):
    def ring(self, quality, growing=False, frequency=0.95e6):
        omega = 2 * math.pi * frequency
        sigma = omega / (2 * quality) * (-1 if growing else 1)
        step = 1 / (frequency * 100)
        time = grid(15 / frequency, step)
        start = 1 / frequency
        values = [0.3 if t < start else
                  0.3 + 0.05 * math.exp(-sigma * (t - start)) * math.sin(omega * (t - start)) for t in time]
        return time, values, start, sigma * 2 * math.pi / omega

    def test_known_decay(self):
        for quality in (2, 5, 10):
            time, values, start, expected = self.ring(quality)
            result = measure.decay_per_cycle(time, values, start, 0.3)
            self.assertAlmostEqual(result, expected, delta=0.02 * expected)

    def test_growing_ring_is_negative(self):
        time, values, start, expected = self.ring(10, growing=True)
        result = measure.decay_per_cycle(time, values, start, 0.3)
        self.assertLess(result, 0)
        self.assertAlmostEqual(result, expected, delta=0.02 * abs(expected))

    def test_no_ring_fails(self):
        time = grid(5e-6, 1e-8)
        with self.assertRaises(measure.MeasureError):
            measure.decay_per_cycle(time, [0.3] * len(time), 1e-6, 0.3)


class IntermodTest(unittest.TestCase):
    # Tones at 180 and 220 kHz over 60 us, a start-up ring in the first 10 us,
    # a 5th-order product at -30 dBc and a third harmonic at -35 dBc. The
    # worse product is -45 dBc against the smaller tone of 0.09 V, and the
    # other one -51 dBc.
    def run_case(self, name, *extra):
        return run_cli("intermod", os.path.join(CASES, name), "--column", "bpd",
                       "--low-column", "low", "--high-column", "high", "--window", "50e-6", *extra)

    def figures(self, done):
        self.assertEqual(done.returncode, 0, done.stderr)
        return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()}

    def test_lower_product_worse(self):
        figures = self.figures(self.run_case("intermod_lower_worse.dat"))
        self.assertAlmostEqual(figures["im3_dbc"], -45, delta=0.1)
        self.assertAlmostEqual(figures["oip3_vpp"], 0.18 * 10 ** (45 / 40), delta=0.01)
        self.assertAlmostEqual(figures["low_tone_vpp"], 0.2, delta=0.001)
        self.assertAlmostEqual(figures["high_tone_vpp"], 0.18, delta=0.001)

    def test_upper_product_worse(self):
        figures = self.figures(self.run_case("intermod_upper_worse.dat", "--prefix", "z2_"))
        self.assertAlmostEqual(figures["z2_im3_dbc"], -45, delta=0.1)
        self.assertAlmostEqual(figures["z2_low_tone_vpp"], 0.18, delta=0.001)
        self.assertAlmostEqual(figures["z2_high_tone_vpp"], 0.2, delta=0.001)

    def test_each_product(self):
        columns = measure.read_wrdata(os.path.join(CASES, "intermod_lower_worse.dat"))
        low, high, lower, upper = measure.intermod(columns["time"], columns["bpd"], 180e3, 220e3, 50e-6)
        self.assertAlmostEqual(20 * math.log10(lower / 0.09), -45, delta=0.1)
        self.assertAlmostEqual(20 * math.log10(upper / 0.09), -51, delta=0.1)

    def test_incoherent_window_fails(self):
        done = run_cli("intermod", os.path.join(CASES, "intermod_lower_worse.dat"), "--column", "bpd",
                       "--low-column", "low", "--high-column", "high", "--window", "45e-6")
        self.assertEqual(done.returncode, 2)
        self.assertEqual(done.stdout, "")

    def test_window_longer_than_waveform_fails(self):
        columns = measure.read_wrdata(os.path.join(CASES, "intermod_lower_worse.dat"))
        with self.assertRaises(measure.MeasureError):
            measure.intermod(columns["time"], columns["bpd"], 180e3, 220e3, 100e-6)

    def test_tones_in_wrong_order_fail(self):
        columns = measure.read_wrdata(os.path.join(CASES, "intermod_lower_worse.dat"))
        with self.assertRaises(measure.MeasureError):
            measure.intermod(columns["time"], columns["bpd"], 220e3, 180e3, 50e-6)

    def test_missing_tone_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.im3_figures((0.0, 0.1, 1e-3, 1e-3))

    def test_missing_file_fails(self):
        done = self.run_case("intermod_absent.dat")
        self.assertEqual(done.returncode, 2)
        self.assertIn("measure:", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_garbled_file_fails(self):
        done = self.run_case("intermod_garbled.dat")
        self.assertEqual(done.returncode, 2)
        self.assertIn("measure:", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_missing_frequency_column_fails(self):
        done = run_cli("intermod", os.path.join(CASES, "intermod_lower_worse.dat"), "--column", "bpd",
                       "--low-column", "f1", "--high-column", "high", "--window", "50e-6")
        self.assertEqual(done.returncode, 2)
        self.assertEqual(done.stdout, "")


class InputTest(unittest.TestCase):
    def check_fails(self, path, column="v(a)"):
        done = run_cli("settle", path, "--column", column, "--start", "0",
                       "--tolerance", "0.01", "--name", "x")
        self.assertEqual(done.returncode, 2)
        self.assertIn("measure:", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_missing_file(self):
        self.check_fails(os.path.join(CASES, "absent.dat"))

    def test_garbled_number(self):
        self.check_fails(os.path.join(CASES, "garbled.dat"))

    def test_no_header(self):
        self.check_fails(os.path.join(CASES, "noheader.dat"))

    def test_short_row(self):
        self.check_fails(os.path.join(CASES, "short_row.dat"))

    def test_time_backwards(self):
        self.check_fails(os.path.join(CASES, "backwards.dat"))

    def test_missing_column(self):
        self.check_fails(os.path.join(CASES, "short_row.dat"), column="v(zz)")


def driven_loop(frequency, gain=1e4, pole=1e3, load_pole=1e7):
    """Tv and Ti at the break of a loop whose driver has a real output resistance.

    The driver is an amplifier -A(s), A = gain / (1 + s / pole), behind a
    resistance Rd, and the load is a capacitance Cl, with 1 / (2 pi Rd Cl) at
    load_pole. Then Tv = A + s Rd Cl and Ti = (1 + A) / (s Rd Cl), while the
    loop gain is A / (1 + s Rd Cl): the series source alone misses the pole.
    """
    s = 2j * math.pi * frequency
    amplifier = gain / (1 + s / (2 * math.pi * pole))
    load = s / (2 * math.pi * load_pole)
    return amplifier + load, (1 + amplifier) / load


def two_pole_answer(gain=1e4, pole=1e3, load_pole=1e7):
    """Unity frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2)), in closed form."""
    a = 1 / (pole ** 2 * load_pole ** 2)
    b = 1 / pole ** 2 + 1 / load_pole ** 2
    c = 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / pole)) - math.degrees(math.atan(unity / load_pole))


def log_grid(start, stop, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def write_loop(path, frequency, pairs):
    with open(path, "w") as handle:
        handle.write("frequency tv_re tv_im ti_re ti_im\n")
        for when, (voltage, current) in zip(frequency, pairs):
            row = [when, voltage.real, voltage.imag, current.real, current.imag]
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class LoopTest(unittest.TestCase):
    def test_known_two_pole_loop(self):
        # 7.8615 MHz and 51.84 deg from the closed form; the series source alone reads near 90 deg
        unity, margin = two_pole_answer()
        self.assertAlmostEqual(unity / 1e6, 7.8615, delta=0.001)
        frequency = log_grid(10, 1e9)
        gains = [measure.middlebrook(*driven_loop(f)) for f in frequency]
        found_unity, found_margin = measure.phase_margin(frequency, gains)
        self.assertAlmostEqual(found_unity / unity, 1.0, delta=0.005)
        self.assertAlmostEqual(found_margin, margin, delta=0.2)
        _, voltage_margin = measure.phase_margin(frequency, [driven_loop(f)[0] for f in frequency])
        self.assertGreater(voltage_margin, 85)

    def test_combination_is_the_loop_gain(self):
        for frequency in (1e3, 1e6, 3e7):
            voltage, current = driven_loop(frequency)
            s = 2j * math.pi * frequency
            expected = (1e4 / (1 + s / (2 * math.pi * 1e3))) / (1 + s / (2 * math.pi * 1e7))
            found = measure.middlebrook(voltage, current)
            self.assertAlmostEqual(abs(found / expected - 1), 0, delta=1e-9)

    def test_lower_load_pole_lowers_the_margin(self):
        frequency = log_grid(10, 1e9)
        margins = []
        for load_pole in (4e7, 1e7):
            gains = [measure.middlebrook(*driven_loop(f, load_pole=load_pole)) for f in frequency]
            margins.append(measure.phase_margin(frequency, gains)[1])
            self.assertAlmostEqual(margins[-1], two_pole_answer(load_pole=load_pole)[1], delta=0.2)
        self.assertGreater(margins[0] - margins[1], 20)

    def test_command_line(self):
        frequency = log_grid(10, 1e9)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cmfb_vdba1.dat")
            write_loop(path, frequency, [driven_loop(f) for f in frequency])
            done = run_cli("loop", path)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        unity, margin = two_pole_answer()
        self.assertAlmostEqual(float(figures["unity_mhz"]), unity / 1e6, delta=0.04)
        self.assertAlmostEqual(float(figures["pm_deg"]), margin, delta=0.2)
        self.assertGreater(float(figures["voltage_pm_deg"]), 85)

    def test_positive_feedback_fails(self):
        frequency = log_grid(10, 1e9)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(frequency, [-measure.middlebrook(*driven_loop(f)) for f in frequency])

    def test_no_crossing_fails(self):
        frequency = log_grid(10, 1e5)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(frequency, [measure.middlebrook(*driven_loop(f)) for f in frequency])

    def check_fails(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cmfb_vdba1.dat")
            if text is not None:
                with open(path, "w") as handle:
                    handle.write(text)
            done = run_cli("loop", path)
        self.assertEqual(done.returncode, 2)
        self.assertIn("measure:", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_missing_file_fails(self):
        self.check_fails(None)

    def test_garbled_line_fails(self):
        self.check_fails("frequency tv_re tv_im ti_re ti_im\n10 100 0 1 0\n100 1e2 x 1 0\n1e3 0.1 0 1 0\n")

    def test_missing_current_columns_fail(self):
        self.check_fails("frequency tv_re tv_im\n10 100 0\n100 10 -5\n1e3 0.1 -1\n")

    def test_time_scale_fails(self):
        self.check_fails("time tv_re tv_im ti_re ti_im\n10 100 0 1 0\n100 10 -5 1 0\n1e3 0.1 -1 1 0\n")


if __name__ == "__main__":
    unittest.main()
