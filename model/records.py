#!/usr/bin/env python3
"""Long records on the model: f0 and Q against supply and temperature, and HD3 against amplitude.

The model bench runs at each supply and temperature of the tt corner through
the sign-off, so every parameter comes from block simulations at that point.
The model is then run here at each Q setting and, at 1.8 V and 27 C, with
tones of rising amplitude.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 85)
NOMINAL = (1.8, 27)
# differential amplitudes at the bp pins, mVpp
AMPLITUDES_MVPP = (100, 200, 300, 400, 500, 600, 700, 800, 900, 1000, 1200)
QCODES = ("00", "01", "10")


def point_of(header_path):
    """Supply and temperature of a run, from its sign-off header."""
    with open(header_path) as handle:
        text = handle.read()
    vdd = re.search(r"^\.param vdd=(\S+)$", text, re.MULTILINE)
    temp = re.search(r"^\.temp (\S+)$", text, re.MULTILINE)
    if not vdd or not temp:
        raise BenchError(f"{header_path}: no supply or temperature")
    return float(vdd.group(1)), float(temp.group(1))


def parameters(figures, source):
    """The model's parameters from the figures that the model bench printed."""
    model = {}
    for name, key, scale in model_bench.PRINTED:
        model[key] = model_bench.need(figures, (name,), source)[0] / scale
    return model


def collect(run_root):
    """{(vdd, temp): figures} of every model bench run under run_root, failures as None."""
    points = {}
    if not os.path.isdir(run_root):
        raise BenchError(f"no model runs under {run_root}")
    for name in sorted(os.listdir(run_root)):
        folder = os.path.join(run_root, name)
        header = os.path.join(folder, "header.spice")
        if not os.path.isfile(header):
            continue
        point = point_of(header)
        log = os.path.join(folder, "command.log")
        figures = None
        if os.path.isfile(log):
            with open(log) as handle:
                found = model_bench.figures(handle.read(), log)
            if "q_error_pct" in found:
                figures = found
        points[point] = figures
    if not points:
        raise BenchError(f"no model runs under {run_root}")
    return points


def sweep_rows(env, points, jobs):
    """f0 and Q of the model at each Q setting and each point, runs spread over jobs cores."""
    tasks, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (vdd, temp), figures in sorted(points.items()):
            if figures is None:
                failures.append(f"model bench at {vdd} V, {temp:g} C: the block simulations failed")
                continue
            model = parameters(figures, f"{vdd} V, {temp:g} C")
            for qcode, code in enumerate(QCODES):
                tag = f"record_{vdd:g}_{temp:g}_{code}"
                tasks[(vdd, temp, code)] = pool.submit(model_bench.model_band, env, model, qcode, tag)
        rows = []
        for (vdd, temp, code), task in tasks.items():
            try:
                f0, quality, _ = task.result()
            except BenchError as error:
                failures.append(f"model at {vdd} V, {temp:g} C, qsel {code}: {error}")
                continue
            rows.append((vdd, temp, code, f0 / 1e6, quality))
    return rows, failures


def hd3_rows(env, figures, jobs):
    """HD3 at the bp pins against amplitude, tone at the model's own f0, Q = 5."""
    model = parameters(figures, "nominal point")
    f0, _, peak = model_bench.model_band(env, model, 1, "record_hd3_band")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        tasks = [pool.submit(model_bench.run_model, env, model,
                             {"MODE": 1, "QCODE": 1, "AMPLITUDE": mvpp / 2e3 / peak, "F_TONE": f0},
                             f"record_hd3_{mvpp}")
                 for mvpp in AMPLITUDES_MVPP]
        rows = []
        for task in tasks:
            harmonic = model_bench.harmonics(task.result())
            rows.append((2e3 * harmonic[0], 20 * math.log10(harmonic[2] / harmonic[0])))
    return rows


def qswitch_rows(run_root):
    """(corner, up bump mV, up settle us, down bump mV, down settle us) of each qswitch run."""
    rows, failures = [], []
    if not os.path.isdir(run_root):
        return rows, [f"live Q change: no runs under {run_root}"]
    for corner in sorted(os.listdir(run_root)):
        log = os.path.join(run_root, corner, "run.log")
        if not os.path.isfile(log):
            continue
        with open(log) as handle:
            found = model_bench.figures(handle.read(), log)
        try:
            rows.append((corner, *model_bench.need(
                found, ("up_bump_mv", "up_settle_us", "down_bump_mv", "down_settle_us"), log)))
        except BenchError as error:
            failures.append(f"live Q change at {corner}: {error}")
    if not rows and not failures:
        failures.append(f"live Q change: no runs under {run_root}")
    return rows, failures


def write_csv(path, header, rows, formats):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(fmt.format(value) for fmt, value in zip(formats, row)) + "\n")


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    name = result.stdout.strip() or "unknown"
    return f"{name} with local changes" if dirty else name


def summary(path, points, sweep, hd3, qswitch, failures, commands):
    lines = [
        "Model records",
        "=============",
        "",
        f"Written by `make records` (model/records.py) from commit {commit()}, which runs",
        "",
        *[f"- ``{command}``" for command in commands],
        "",
        "Every model parameter comes from the model bench's block simulations at the tt corner, at",
        "each supply and temperature, with the VDBA cell as its C-only extraction. The figures are",
        "from the model, except the transistor-level columns and the live Q change, which come from",
        "the whole filter with the extracted VDBA cell in the same runs.",
        "",
        "Q = 5 against the transistors",
        "-----------------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Supply (V)",
        "     - Temperature (C)",
        "     - Model f0 (MHz)",
        "     - Model Q",
        "     - Transistor f0 (MHz)",
        "     - Transistor Q",
        "     - Q error (%)",
    ]
    for (vdd, temp), figures in sorted(points.items()):
        if figures is None:
            lines += [f"   * - {vdd:g}", f"     - {temp:g}", "     - failed", "     -", "     -", "     -", "     -"]
            continue
        lines += [f"   * - {vdd:g}", f"     - {temp:g}", f"     - {figures['model_f0_mhz']:.4f}",
                  f"     - {figures['model_q5']:.3f}", f"     - {figures['transistor_f0_mhz']:.4f}",
                  f"     - {figures['transistor_q5']:.3f}", f"     - {figures['q_error_pct']:.2f}"]
    f0s = [row[3] for row in sweep]
    lines += ["", "Over the grid, the model's f0 at the three Q settings spans "
              f"{min(f0s):.4f} to {max(f0s):.4f} MHz (model_supply_temperature.csv)." if f0s else "",
              "", "HD3 against amplitude", "---------------------", ""]
    worst = [row for row in hd3 if row[1] > -40]
    if hd3:
        at_400 = min(hd3, key=lambda row: abs(row[0] - 400))
        lines.append(f"At 1.8 V and 27 C with Q = 5 and the tone at the model's f0, HD3 at the bp pins reads "
                     f"{at_400[1]:.1f} dBc at {at_400[0]:.0f} mVpp (model_hd3.csv).")
        if worst:
            lines.append(f"It first exceeds -40 dBc at {worst[0][0]:.0f} mVpp.")
        else:
            lines.append(f"It stays below -40 dBc up to {hd3[-1][0]:.0f} mVpp.")
    lines += ["", "Live Q change", "-------------", "",
              "The bp output common mode when qsel1 rises (Q = 2 to 10) and falls again, whole filter with",
              "the extracted VDBA cell, no tone, from the qswitch bench of records/records.toml. The bump is",
              "the largest distance from the new level, and the settling time ends within 10 mV of it.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Bump, 2 to 10 (mV)", "     - Settled (us)", "     - Bump, 10 to 2 (mV)",
              "     - Settled (us)"]
    for corner, up, up_us, down, down_us in qswitch:
        lines += [f"   * - {corner}", f"     - {up:.1f}", f"     - {up_us:.2f}", f"     - {down:.1f}",
                  f"     - {down_us:.2f}"]
    lines += ["", "Failures", "--------", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="doc/records", help="folder for the records, from the project root")
    parser.add_argument("--runs", default="build/records", help="folder for the runs, from the project root")
    parser.add_argument("--jobs", type=int, default=4, help="cores for the block simulations")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --runs")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    supplies = ",".join(f"{vdd:g}" for vdd in SUPPLIES)
    temperatures = ",".join(f"{temp:g}" for temp in TEMPERATURES)
    command = ["signoff", "sim", "signoff/misquad.toml", "model", "--corner", "tt", "--samples", "0",
               "--at", f"vdd={supplies}", "--at", f"temp={temperatures}", "-j", str(args.jobs), "--out", args.runs]
    try:
        if not args.reuse:
            result = subprocess.run(command, cwd=ROOT)
            if result.returncode not in (0, 1):
                raise BenchError(f"signoff sim ended with code {result.returncode}")
        points = collect(os.path.join(args.runs, "spec", "model"))
        missing = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES
                   if not any(abs(vdd - v) < 1e-6 and abs(temp - t) < 1e-6 for v, t in points)]
        failures = [f"model bench at {vdd} V, {temp:g} C: no run" for vdd, temp in missing]
        work = os.path.join(args.runs, "model_records")
        os.makedirs(work, exist_ok=True)
        env = {"SIGNOFF_DIR": os.path.abspath(work)}
        sweep, sweep_failures = sweep_rows(env, points, args.jobs)
        failures += sweep_failures
        nominal = next((figures for (vdd, temp), figures in points.items()
                        if abs(vdd - NOMINAL[0]) < 1e-6 and abs(temp - NOMINAL[1]) < 1e-6), None)
        hd3 = []
        if nominal is None:
            failures.append("HD3 record: the nominal point has no model parameters")
        else:
            hd3 = hd3_rows(env, nominal, args.jobs)
        os.makedirs(args.out, exist_ok=True)
        write_csv(os.path.join(args.out, "model_supply_temperature.csv"), ("vdd", "temp", "qsel", "f0_mhz", "q"),
                  sweep, ("{:g}", "{:g}", "{}", "{:.5f}", "{:.4f}"))
        write_csv(os.path.join(args.out, "model_hd3.csv"), ("amplitude_mvpp", "hd3_dbc"), hd3, ("{:.1f}", "{:.2f}"))
        qswitch_command = ["signoff", "sim", "records/records.toml", "qswitch", "--corner", "tt,slow,fast",
                           "--samples", "0", "--out", args.runs + "_qswitch"]
        if not args.reuse:
            result = subprocess.run(qswitch_command, cwd=ROOT)
            if result.returncode not in (0, 1):
                raise BenchError(f"signoff sim ended with code {result.returncode}")
        qswitch, qswitch_failures = qswitch_rows(os.path.join(args.runs + "_qswitch", "spec", "qswitch"))
        failures += qswitch_failures
        summary(os.path.join(args.out, "summary.rst"), points, sweep, hd3, qswitch, failures,
                [" ".join(command), " ".join(qswitch_command)])
    except (BenchError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    print(f"records: written to {args.out}, {len(failures)} failure(s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
