#!/usr/bin/env python3
"""Waveform measurements for the Misquad benches.

Each bench writes its waveforms with ngspice's wrdata (one shared time or
frequency column, vector names on the first line) into its run folder, and this script turns
them into the figures that the bench prints as `name = value`. Any missing
file, missing column, unparsed line or undecided measurement is an error with
a non-zero exit, so a run that cannot be measured never reads as a pass.
"""

import argparse
import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


# Reading wrdata files

def read_wrdata(path, scale="time"):
    """Return {name: [values]} from an ngspice wrdata file with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: first line must name the columns, starting with {scale}")
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: a column name repeats")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    steps = columns[scale]
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise MeasureError(f"{path}: {scale} does not increase")
    return columns


def column(columns, name, path="waveform"):
    if name not in columns:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(columns)})")
    return columns[name]


def constant_column(columns, name, path="waveform"):
    values = column(columns, name, path)
    if max(values) - min(values) > 1e-9 * abs(values[0]):
        raise MeasureError(f"{path}: column {name} is not constant")
    return values[0]


# Settling

def tail_mean(time, values, span):
    """Mean of the values over the last `span` seconds."""
    start = time[-1] - span
    picked = [value for when, value in zip(time, values) if when >= start]
    if len(picked) < 2:
        raise MeasureError("the tail window holds fewer than two samples")
    return sum(picked) / len(picked)


def settle_time(time, values, start, final, tolerance):
    """Seconds from `start` until `values` stays within `tolerance` of `final` (0 if always)."""
    if tolerance <= 0:
        raise MeasureError("the settling tolerance must be positive")
    if start < time[0] or start > time[-1]:
        raise MeasureError("the start of settling lies outside the waveform")
    if abs(values[-1] - final) > tolerance:
        raise MeasureError("the waveform ends outside its settling band")
    last_out = None
    for when, value in zip(time, values):
        if when >= start and abs(value - final) > tolerance:
            last_out = when
    if last_out is None:
        return 0.0
    index = time.index(last_out)
    # interpolate the re-entry into the band between this sample and the next
    t0, t1 = time[index], time[index + 1]
    e0, e1 = abs(values[index] - final), abs(values[index + 1] - final)
    if e0 == e1:
        return t1 - start
    fraction = (e0 - tolerance) / (e0 - e1)
    return t0 + min(max(fraction, 0.0), 1.0) * (t1 - t0) - start


# Harmonics

def uniform(time, values):
    steps = [later - earlier for earlier, later in zip(time, time[1:])]
    step = sum(steps) / len(steps)
    if max(steps) - min(steps) > 1e-6 * step + 1e-18:
        raise MeasureError("the waveform is not on a uniform time grid (linearize it first)")
    return step


def coherent_amplitude(time, values, frequency):
    """Amplitude of one component by a DFT over samples that span whole periods of it."""
    count = len(values)
    mean = sum(values) / count
    omega = 2 * math.pi * frequency
    start = time[0]
    real = sum((v - mean) * math.cos(omega * (t - start)) for t, v in zip(time, values))
    imag = sum((v - mean) * math.sin(omega * (t - start)) for t, v in zip(time, values))
    return 2 * math.hypot(real, imag) / count


def harmonic_amplitude(time, values, frequency, order, periods):
    """Amplitude of one harmonic by a coherent DFT over the last whole `periods`."""
    step = uniform(time, values)
    span = periods / frequency
    count = int(round(span / step))
    if count < 8 * order or count > len(values):
        raise MeasureError("the waveform is too short or too coarse for this harmonic")
    return coherent_amplitude(time[-count:], values[-count:], frequency * order)


def harmonic_dbc(time, values, frequency, order=3, periods=10):
    fundamental = harmonic_amplitude(time, values, frequency, 1, periods)
    if fundamental <= 0:
        raise MeasureError("no fundamental in the waveform")
    harmonic = harmonic_amplitude(time, values, frequency, order, periods)
    if harmonic <= 0:
        return -300.0
    return 20 * math.log10(harmonic / fundamental)


# Two-tone intermodulation

def intermod(time, values, low, high, window):
    """Tones and third-order products of a two-tone signal over the last `window` seconds.

    Returns (low tone, high tone, product at 2 low - high, product at 2 high - low),
    each a peak amplitude. The window must hold a whole number of periods of every
    one of them, so that none leaks into another's bin.
    """
    if not 0 < low < high:
        raise MeasureError("the tones must be positive, low below high")
    lower = 2 * low - high
    if lower <= 0:
        raise MeasureError("the lower product 2 low - high is not above zero")
    upper = 2 * high - low
    for frequency in (low, high, lower, upper):
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1.0):
            raise MeasureError(f"the window of {window:g} s holds {cycles:g} periods of {frequency:g} Hz, not a whole number")
    step = uniform(time, values)
    count = int(round(window / step))
    if abs(count * step - window) > 1e-6 * window:
        raise MeasureError("the window is not a whole number of samples")
    if count > len(values):
        raise MeasureError("the waveform is shorter than the window")
    if upper * step > 0.25:
        raise MeasureError("the samples are too coarse for the upper product")
    window_t = time[-count:]
    window_v = values[-count:]
    return tuple(coherent_amplitude(window_t, window_v, frequency) for frequency in (low, high, lower, upper))


def im3_figures(tones):
    """IM3 in dBc (worse product against the smaller tone) and OIP3 as a peak amplitude."""
    low, high, lower, upper = tones
    smaller = min(low, high)
    if smaller <= 0:
        raise MeasureError("a tone is missing from the waveform")
    worse = max(lower, upper)
    if worse <= 0:
        raise MeasureError("both products are exactly zero")
    im3_dbc = 20 * math.log10(worse / smaller)
    return im3_dbc, smaller * 10 ** (-im3_dbc / 40)


# Ring-down

def half_cycle_peaks(time, values):
    """(time, value) of the largest excursion between each pair of zero crossings."""
    found = []
    best = None
    for when, value in zip(time, values):
        if best is not None and value * best[1] < 0:
            found.append(best)
            best = None
        if value != 0 and (best is None or abs(value) > abs(best[1])):
            best = (when, value)
    # the last lobe is still open, so it is left out
    return found


def decay_per_cycle(time, values, start, final, floor_fraction=0.02):
    """Mean decay in neper per cycle of the ring after `start`, about `final`.

    Extrema alternate in sign about the final value, so the ratio of every
    second peak is one cycle. Peaks below `floor_fraction` of the first one
    are left out, where numerical noise would dominate.
    """
    offsets = [(when, value - final) for when, value in zip(time, values) if when >= start]
    if len(offsets) < 8:
        raise MeasureError("too few samples after the step")
    ring = half_cycle_peaks([when for when, _ in offsets], [value for _, value in offsets])
    amplitudes = [abs(value) for _, value in ring]
    if len(amplitudes) < 3:
        raise MeasureError("fewer than three ring-down peaks")

    # skip the tiny lobes of numerical noise before the ring starts
    largest = max(amplitudes)
    first_index = next(index for index, amplitude in enumerate(amplitudes) if amplitude >= 0.1 * largest)
    kept = []
    for amplitude in amplitudes[first_index:]:
        if amplitude < floor_fraction * amplitudes[first_index]:
            break
        kept.append(amplitude)
    if len(kept) < 3:
        raise MeasureError("fewer than three ring-down peaks above the noise floor")
    ratios = [math.log(kept[index] / kept[index + 2]) for index in range(len(kept) - 2)]
    return sum(ratios) / len(ratios)


# Loop gain by double injection

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at one break.

    voltage_ratio is -v(driver side) / v(load side) with a series voltage
    source, current_ratio is i(into the driver) / i(into the load) with a
    current injected at the same node. Where the driving impedance is not
    negligible against the load, neither alone is the loop gain.
    """
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise MeasureError("the injections give no loop gain (Tv + Ti = -2)")
    return (voltage_ratio * current_ratio - 1) / denominator


def unwrapped_degrees(gains):
    """Phase in degrees, continuous from the first point, which lies within 180 of zero."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margin(frequency, gains):
    """(unity frequency in Hz, phase margin in degrees) at the first fall of |gain| through 1.

    The crossing and the phase there are interpolated linearly in log frequency.
    """
    if len(frequency) != len(gains) or len(gains) < 2:
        raise MeasureError("the loop gain needs two points at least")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive and rising")
    if any(gain == 0 for gain in gains):
        raise MeasureError("the loop gain is zero at some frequency")
    if abs(gains[0]) <= 1:
        raise MeasureError("the loop gain is not above 1 at the lowest frequency")
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrapped_degrees(gains)
    if abs(phases[0]) >= 90:
        raise MeasureError("the loop is not negative feedback at the lowest frequency")
    for index in range(len(gains) - 1):
        if magnitudes[index] > 0 >= magnitudes[index + 1]:
            fraction = magnitudes[index] / (magnitudes[index] - magnitudes[index + 1])
            low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
            unity = 10 ** (low + fraction * (high - low))
            phase = phases[index] + fraction * (phases[index + 1] - phases[index])
            return unity, 180 + phase
    raise MeasureError("the loop gain never falls through 1")


def complex_column(columns, name, path):
    return [complex(real, imag) for real, imag in
            zip(column(columns, name + "_re", path), column(columns, name + "_im", path))]


# Command line

def loop_figures(path):
    columns = read_wrdata(path, scale="frequency")
    frequency = columns["frequency"]
    voltage = complex_column(columns, "tv", path)
    current = complex_column(columns, "ti", path)
    unity, margin = phase_margin(frequency, [middlebrook(v, i) for v, i in zip(voltage, current)])
    _, voltage_margin = phase_margin(frequency, voltage)
    return [("unity_mhz", unity / 1e6), ("pm_deg", margin), ("voltage_pm_deg", voltage_margin)]


def waveform_figures(args):
    columns = read_wrdata(args.file)
    time = columns["time"]
    values = column(columns, args.column, args.file)
    if args.measure == "settle":
        final = args.final if args.final is not None else tail_mean(time, values, args.tail)
        band = args.tolerance * abs(final) if args.relative else args.tolerance
        if band <= 0:
            raise MeasureError("the relative band is zero because the final value is zero")
        return [(args.name, settle_time(time, values, args.start, final, band) * 1e6)]
    if args.measure == "harmonic":
        frequency = args.frequency
        if args.frequency_column:
            frequency = constant_column(columns, args.frequency_column, args.file)
        if not frequency or frequency <= 0:
            raise MeasureError("the tone frequency must be positive")
        return [(args.name, harmonic_dbc(time, values, frequency, args.order, args.periods))]
    if args.measure == "intermod":
        low = constant_column(columns, args.low_column, args.file)
        high = constant_column(columns, args.high_column, args.file)
        tones = intermod(time, values, low, high, args.window)
        im3_dbc, oip3 = im3_figures(tones)
        return [
            (args.prefix + "im3_dbc", im3_dbc),
            (args.prefix + "oip3_vpp", 2 * oip3),
            (args.prefix + "low_tone_vpp", 2 * tones[0]),
            (args.prefix + "high_tone_vpp", 2 * tones[1]),
        ]
    final = tail_mean(time, values, args.tail)
    return [(args.name, decay_per_cycle(time, values, args.start, final))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="measure", required=True)

    settle = sub.add_parser("settle", help="settling time in us of a column after a start time")
    settle.add_argument("file")
    settle.add_argument("--column", required=True)
    settle.add_argument("--start", type=float, required=True, help="start time in s")
    settle.add_argument("--tolerance", type=float, required=True, help="absolute band")
    settle.add_argument("--relative", action="store_true", help="band as a share of the final value")
    settle.add_argument("--tail", type=float, default=0.2e-6, help="span in s averaged for the final value")
    settle.add_argument("--final", type=float, help="final value (default: mean of the tail)")
    settle.add_argument("--name", required=True)

    hd = sub.add_parser("harmonic", help="harmonic level in dBc of a column")
    hd.add_argument("file")
    hd.add_argument("--column", required=True)
    source = hd.add_mutually_exclusive_group(required=True)
    source.add_argument("--frequency", type=float, help="tone frequency in Hz")
    source.add_argument("--frequency-column", help="column holding the tone frequency")
    hd.add_argument("--order", type=int, default=3)
    hd.add_argument("--periods", type=int, default=10)
    hd.add_argument("--name", required=True)

    im3 = sub.add_parser("intermod", help="two-tone IM3 in dBc and OIP3 of a column")
    im3.add_argument("file")
    im3.add_argument("--column", required=True)
    im3.add_argument("--low-column", required=True, help="column holding the lower tone frequency")
    im3.add_argument("--high-column", required=True, help="column holding the upper tone frequency")
    im3.add_argument("--window", type=float, required=True, help="span in s at the end of the waveform")
    im3.add_argument("--prefix", default="", help="put before each figure name")

    ring = sub.add_parser("decay", help="ring-down decay in Np per cycle of a column")
    ring.add_argument("file")
    ring.add_argument("--column", required=True)
    ring.add_argument("--start", type=float, required=True)
    ring.add_argument("--tail", type=float, default=1e-6)
    ring.add_argument("--name", required=True)

    loop = sub.add_parser("loop", help="unity frequency and phase margin by double injection")
    loop.add_argument("file", help="frequency, tv_re, tv_im, ti_re and ti_im")

    args = parser.parse_args(argv)
    try:
        if args.measure == "loop":
            figures = loop_figures(args.file)
        else:
            figures = waveform_figures(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
