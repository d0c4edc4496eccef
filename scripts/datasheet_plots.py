#!/usr/bin/env python3
"""Draw the Misquad datasheet plots from bench runs and the behavioural model's records."""

import argparse
import csv
import math
import os
import re
import sys

# qcode of the benches, qsel pins and nominal Q
Q_SETTINGS = ((0, "00", 2), (1, "01", 5), (2, "10", 10))

# pd has fallen by 1.005 us in the wake bench, where its settling figures start
PD_RELEASE = 1.005e-6

RECORDS = {
    "hd3": "model_hd3.csv",
    "supply_temperature": "model_supply_temperature.csv",
}

WIDTH_PX, HEIGHT_PX, DPI = 640, 420, 100

RUN_TITLE = re.compile(r"^\* run at (\S+), (-?[0-9.]+) V, (-?[0-9.]+) C$")
EXTRACTED_VDBA = "* misquad_vdba, extracted by Magic"


class PlotError(Exception):
    pass


# Bench runs

def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise PlotError(f"{where}: not finite: {text!r}")
    return value


def read_run_conditions(folder):
    """Corner, supply and temperature of one signoff run folder, which must hold the extracted VDBA."""
    run_deck = os.path.join(folder, "run.sp")
    lines = read_text(run_deck).splitlines()
    match = RUN_TITLE.match(lines[0].strip()) if lines else None
    if not match:
        raise PlotError(f"{run_deck}: first line does not name the corner, supply and temperature")
    if ".param MC_MM_SWITCH=0" not in lines:
        raise PlotError(f"{run_deck}: the run has mismatch, and the plots show the typical part")
    cells = os.path.join(folder, "cells.spice")
    if EXTRACTED_VDBA not in read_text(cells).splitlines():
        raise PlotError(f"{cells}: the run did not simulate the extracted misquad_vdba")
    corner, vdd, temp = match.groups()
    return {"corner": corner, "vdd": float(vdd), "temp": float(temp)}


def read_wrdata(path, scale, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty file")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise PlotError(f"{path}: first line must name the columns, starting with {scale}")
    if len(set(header)) != len(header):
        raise PlotError(f"{path}: a column name repeats")
    for name in names:
        if name not in header:
            raise PlotError(f"{path}: no column {name} (has {', '.join(header)})")
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two samples")

    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        for name, field in zip(header, fields):
            columns[name].append(parse_number(field, f"{path}:{number}"))
    steps = zip(columns[scale], columns[scale][1:])
    if any(later <= earlier for earlier, later in steps):
        raise PlotError(f"{path}: {scale} does not increase")
    return {name: columns[name] for name in [scale, *names]}


def decibels(values, path):
    if min(values) <= 0:
        raise PlotError(f"{path}: a magnitude is not positive")
    return [20 * math.log10(value) for value in values]


def read_response(folder):
    """Frequency in MHz and the bp and lp gains in dB at each Q setting, from ac_q<code>.dat."""
    responses = {}
    for code, qsel, quality in Q_SETTINGS:
        path = os.path.join(folder, f"ac_q{code}.dat")
        columns = read_wrdata(path, "frequency", ["bp", "lp"])
        responses[quality] = {
            "mhz": [frequency / 1e6 for frequency in columns["frequency"]],
            "bp_db": decibels(columns["bp"], path),
            "lp_db": decibels(columns["lp"], path),
        }
    return responses


def read_wake(path):
    """Time in us from pd release, bp and lp common mode in V, supply current in uA."""
    columns = read_wrdata(path, "time", ["bpcm", "lpcm", "idd"])
    if columns["time"][0] > PD_RELEASE:
        raise PlotError(f"{path}: the waveform starts after pd release")
    return {
        "us": [(time - PD_RELEASE) * 1e6 for time in columns["time"]],
        "bp_v": columns["bpcm"],
        "lp_v": columns["lpcm"],
        "idd_ua": [current * 1e6 for current in columns["idd"]],
    }


def read_noise(path):
    """Frequency in MHz and output noise density in nV/sqrt(Hz)."""
    columns = read_wrdata(path, "frequency", ["onoise_spectrum"])
    if min(columns["onoise_spectrum"]) < 0:
        raise PlotError(f"{path}: a noise density is negative")
    return {
        "mhz": [frequency / 1e6 for frequency in columns["frequency"]],
        "nv": [density * 1e9 for density in columns["onoise_spectrum"]],
    }


# Model records

def read_csv(path, names):
    """Rows of a CSV file whose header holds exactly the given names, as dicts of strings."""
    text = read_text(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows:
        raise PlotError(f"{path}: empty file")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (header {','.join(header)})")
    if len(header) != len(names):
        raise PlotError(f"{path}: header {','.join(header)} holds other columns than {','.join(names)}")
    if len(rows) < 2:
        raise PlotError(f"{path}: no data rows")

    records = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        records.append({name: field.strip() for name, field in zip(header, row)})
    return records


def read_hd3(path):
    """(amplitude in mVpp, HD3 in dBc) pairs, by rising amplitude."""
    points = []
    for number, row in enumerate(read_csv(path, ["amplitude_mvpp", "hd3_dbc"]), start=2):
        amplitude = parse_number(row["amplitude_mvpp"], f"{path}:{number}")
        if amplitude <= 0:
            raise PlotError(f"{path}:{number}: amplitude is not positive")
        points.append((amplitude, parse_number(row["hd3_dbc"], f"{path}:{number}")))
    points.sort()
    amplitudes = [amplitude for amplitude, _ in points]
    if len(set(amplitudes)) != len(amplitudes):
        raise PlotError(f"{path}: an amplitude repeats")
    return points


def read_supply_temperature(path):
    """{qsel: {vdd: [(temp, f0 in MHz, Q)] by rising temp}} from a full grid at every qsel."""
    grid = {qsel: {} for _, qsel, _ in Q_SETTINGS}
    seen = set()
    names = ["vdd", "temp", "qsel", "f0_mhz", "q"]
    for number, row in enumerate(read_csv(path, names), start=2):
        where = f"{path}:{number}"
        qsel = row["qsel"]
        if qsel not in grid:
            raise PlotError(f"{where}: qsel {qsel!r} is none of {', '.join(grid)}")
        vdd = parse_number(row["vdd"], where)
        temp = parse_number(row["temp"], where)
        f0 = parse_number(row["f0_mhz"], where)
        quality = parse_number(row["q"], where)
        if f0 <= 0 or quality <= 0:
            raise PlotError(f"{where}: f0 and Q must be positive")
        if (qsel, vdd, temp) in seen:
            raise PlotError(f"{where}: qsel {qsel} at {vdd} V and {temp} C repeats")
        seen.add((qsel, vdd, temp))
        grid[qsel].setdefault(vdd, []).append((temp, f0, quality))

    supplies = sorted({vdd for _, vdd, _ in seen})
    temps = sorted({temp for _, _, temp in seen})
    if len(temps) < 2:
        raise PlotError(f"{path}: fewer than two temperatures")
    for qsel, curves in grid.items():
        for vdd in supplies:
            present = {temp for temp, _, _ in curves.get(vdd, [])}
            if present != set(temps):
                absent = ", ".join(f"{temp:g} C" for temp in temps if temp not in present)
                raise PlotError(f"{path}: qsel {qsel} at {vdd:g} V has no point at {absent}")
            curves[vdd].sort()
    return grid


# Drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def new_figure(plt, columns=1, rows=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, **options)


def frequency_axis(axis, ticks):
    from matplotlib.ticker import FixedLocator, NullFormatter, NullLocator
    axis.set_xscale("log")
    axis.xaxis.set_major_locator(FixedLocator(ticks))
    axis.xaxis.set_minor_locator(NullLocator())
    axis.xaxis.set_minor_formatter(NullFormatter())
    axis.set_xticklabels([f"{tick:g}" for tick in ticks])
    axis.set_xlabel("Frequency (MHz)")


def finish(plt, figure, path, title, source):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True},
                   metadata={"Description": f"Generated by scripts/datasheet_plots.py. {source}"})
    plt.close(figure)


def extraction_source(conditions, bench):
    return (f"Source: whole filter with the extracted VDBA cell, {conditions['corner']}, "
            f"{conditions['vdd']:g} V, {conditions['temp']:g} C, no mismatch ({bench} bench)")


def model_source(path):
    return f"Source: behavioural model (model/misquad.sv), {os.path.basename(path)}"


def draw_response(responses, conditions, path):
    plt = pyplot()
    figure, axes = new_figure(plt, columns=2, sharey=True)
    for quality, curve in responses.items():
        axes[0].plot(curve["mhz"], curve["bp_db"], label=f"Q = {quality}")
        axes[1].plot(curve["mhz"], curve["lp_db"], label=f"Q = {quality}")
    for axis, name in zip(axes, ("Bandpass (bpp - bpn)", "Lowpass (lpp - lpn)")):
        axis.set_title(name)
        frequency_axis(axis, [0.2, 0.5, 1, 2, 5])
        axis.legend(loc="lower center")
    axes[0].set_ylabel("Gain (dB)")
    axes[0].set_ylim(bottom=-40)
    finish(plt, figure, path, f"Misquad response at the pins, {conditions['corner']}",
           extraction_source(conditions, "ac"))


def draw_wake(wake, conditions, path):
    plt = pyplot()
    figure, (top, bottom) = new_figure(plt, rows=2, sharex=True)
    top.plot(wake["us"], wake["bp_v"], label="bp common mode")
    top.plot(wake["us"], wake["lp_v"], label="lp common mode", linestyle="--")
    top.set_ylabel("Voltage (V)")
    top.legend(loc="lower right")
    bottom.plot(wake["us"], wake["idd_ua"], color="C2")
    bottom.set_ylabel("Supply current (uA)")
    bottom.set_xlabel("Time from pd release (us)")
    for axis in (top, bottom):
        axis.axvline(2.0, color="0.4", linewidth=0.8, linestyle=":")
    top.text(2.05, 0.05, "ready limit, 2 us", transform=top.get_xaxis_transform(), color="0.3", fontsize=7)
    bottom.set_xlim(-0.5, 4.0)
    finish(plt, figure, path, f"Misquad wake-up at Q = 2, {conditions['corner']}",
           extraction_source(conditions, "wake"))


def draw_noise(noise, conditions, path):
    plt = pyplot()
    figure, axis = new_figure(plt)
    axis.plot(noise["mhz"], noise["nv"])
    frequency_axis(axis, [0.5, 0.7, 1, 1.5, 2])
    axis.set_ylabel("Differential output noise (nV/sqrt(Hz))")
    axis.set_ylim(bottom=0)
    finish(plt, figure, path, f"Misquad noise at the bp pins, Q = 5, {conditions['corner']}",
           extraction_source(conditions, "noise"))


def draw_hd3(points, source_path, path):
    plt = pyplot()
    figure, axis = new_figure(plt)
    axis.plot([amplitude for amplitude, _ in points], [level for _, level in points], marker="o", markersize=3)
    axis.set_xlabel("Differential output amplitude at the bp pins (mVpp)")
    axis.set_ylabel("HD3 (dBc)")
    finish(plt, figure, path, "Misquad HD3 at f0, Q = 5", model_source(source_path))


def draw_supply_temperature(grid, source_path, path, index, label):
    plt = pyplot()
    figure, axes = new_figure(plt, columns=len(Q_SETTINGS), sharey=(index == 1))
    for axis, (_, qsel, quality) in zip(axes, Q_SETTINGS):
        for vdd, points in sorted(grid[qsel].items()):
            axis.plot([point[0] for point in points], [point[index] for point in points],
                      marker="o", markersize=3, label=f"{vdd:.2f} V")
        axis.set_title(f"qsel {qsel}, Q = {quality}")
        axis.set_xlabel("Temperature (C)")
        if len(points) <= 6:
            axis.set_xticks([point[0] for point in points])
    axes[0].set_ylabel(label)
    axes[-1].legend(loc="best")
    name = "f0" if index == 1 else "Q"
    finish(plt, figure, path, f"Misquad {name} against supply and temperature", model_source(source_path))


# Command line

def draw_simulated(args):
    response = read_response(args.ac)
    response_conditions = read_run_conditions(args.ac)
    wake = read_wake(args.wake)
    wake_conditions = read_run_conditions(os.path.dirname(args.wake) or ".")
    noise = read_noise(args.noise)
    noise_conditions = read_run_conditions(os.path.dirname(args.noise) or ".")

    draw_response(response, response_conditions, os.path.join(args.out, "misquad_response.png"))
    draw_wake(wake, wake_conditions, os.path.join(args.out, "misquad_wake.png"))
    draw_noise(noise, noise_conditions, os.path.join(args.out, "misquad_noise.png"))


def draw_model(args):
    paths = {key: os.path.join(args.records, name) for key, name in RECORDS.items()}
    missing = [path for path in paths.values() if not os.path.isfile(path)]
    if missing:
        raise PlotError(f"{' and '.join(missing)} not found; the behavioural model's records "
                        f"are written by `make records`")

    hd3 = read_hd3(paths["hd3"])
    grid = read_supply_temperature(paths["supply_temperature"])
    draw_hd3(hd3, paths["hd3"], os.path.join(args.out, "misquad_model_hd3.png"))
    draw_supply_temperature(grid, paths["supply_temperature"],
                            os.path.join(args.out, "misquad_model_f0.png"), 1, "f0 (MHz)")
    draw_supply_temperature(grid, paths["supply_temperature"],
                            os.path.join(args.out, "misquad_model_q.png"), 2, "Q")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="source", required=True)

    simulated = sub.add_parser("simulated", help="plots from the tt runs of the ac, wake and noise benches")
    simulated.add_argument("--ac", required=True, help="run folder of the ac bench")
    simulated.add_argument("--wake", required=True, help="wake.dat of the wake bench")
    simulated.add_argument("--noise", required=True, help="noise_bp.dat of the noise bench")
    simulated.add_argument("--out", required=True, help="folder of the PNG files")

    model = sub.add_parser("model", help="plots from the behavioural model's records")
    model.add_argument("--records", required=True, help="folder of the records")
    model.add_argument("--out", required=True, help="folder of the PNG files")

    args = parser.parse_args(argv)
    try:
        if args.source == "simulated":
            draw_simulated(args)
        else:
            draw_model(args)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
