#!/usr/bin/env python3
"""Model bench: block simulations for the model's parameters, the model in Icarus, and its Q against the transistors.

Runs as a sign-off command bench. The corner's models come from $SIGNOFF_HEADER
and the cells from $SIGNOFF_NETLIST, and every deck runs in $SIGNOFF_DIR.
"""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# the sweep that finds f0 and Q, wide enough for Q = 2
SWEEP = {"F_START": 0.5e6, "F_STOP": 2.0e6, "POINTS": 121, "AMPLITUDE": 0.01}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class BenchError(Exception):
    pass


def figures(text, source):
    """Every "name = number" line; a later line of the same name wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"{source}: unreadable figure line '{line.strip()}'") from error
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def top_level(netlist_path, top_path=os.path.join(ROOT, "spice", "misquad.sp")):
    """The top-level netlist with the includes of cells that the sign-off netlist holds dropped.

    Every other include keeps its file, by its absolute path.
    """
    with open(netlist_path) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    lines = []
    with open(top_path) as handle:
        for line in handle:
            match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
            if not match:
                lines.append(line)
                continue
            path = os.path.normpath(os.path.join(os.path.dirname(top_path), match.group(1)))
            if not os.path.isfile(path):
                raise BenchError(f"{top_path} includes a missing file: {path}")
            with open(path) as included:
                cells = set(re.findall(r"^\.subckt\s+(\S+)", included.read(), re.IGNORECASE | re.MULTILINE))
            if cells and cells <= defined:
                continue
            lines.append(f".include {path}\n")
    return "".join(lines)


def run_deck(env, name, body, params):
    """Run one deck in the run folder and return its figures."""
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, f"model_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* Misquad model block {name}\n")
        handle.write(f".include {env['SIGNOFF_HEADER']}\n")
        handle.write(f".include {env['SIGNOFF_NETLIST']}\n")
        for key, value in params.items():
            body = body.replace(f"@{key}@", value if isinstance(value, str) else f"{value:.9g}")
        leftover = re.search(r"@[a-z_]+@", body)
        if leftover:
            raise BenchError(f"deck {name} has no value for {leftover.group(0)}")
        handle.write(body)
        handle.write("\n.end\n")
    log = os.path.join(folder, f"model_{name}.log")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=1800)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"deck {name} timed out") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|fatal", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"deck {name} failed, log in {log}")
    return figures(result.stdout, f"deck {name}")


def fragment(name):
    with open(os.path.join(MODEL, f"{name}.sp")) as handle:
        return handle.read()


def band(points):
    """Centre frequency and Q from the -3 dB points of a bandpass sweep of (frequency, gain)."""
    if len(points) < 10:
        raise BenchError("the model sweep has fewer than 10 points")
    gains = [gain for _, gain in points]
    peak = max(gains)
    top = gains.index(peak)
    level = peak / math.sqrt(2)

    def crossing(indices):
        for this, that in zip(indices, indices[1:]):
            if (gains[this] - level) * (gains[that] - level) <= 0 and gains[this] != gains[that]:
                share = (level - gains[this]) / (gains[that] - gains[this])
                return points[this][0] * (points[that][0] / points[this][0]) ** share
        raise BenchError("the model sweep does not reach both -3 dB points")

    low = crossing(list(range(top, -1, -1)))
    high = crossing(list(range(top, len(points))))
    centre = math.sqrt(low * high)
    return centre, centre / (high - low), peak


def run_model(env, params, settings, tag):
    """Compile and run the model bench in Icarus; returns its printed lines."""
    folder = env["SIGNOFF_DIR"]
    binary = os.path.join(folder, f"model_{tag}.vvp")
    overrides = []
    for key, value in {**params, **settings}.items():
        text = str(value) if isinstance(value, int) else f"{value:.9e}"
        overrides.append(f"-Pmisquad_model_bench.{key}={text}")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", binary, *overrides,
                                  os.path.join(MODEL, "misquad.sv"),
                                  os.path.join(MODEL, "misquad_model_bench.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"Icarus could not compile the model: {compile_run.stderr.strip()}")
    try:
        result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True,
                                timeout=1800)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the model run {tag} timed out") from error
    with open(os.path.join(folder, f"model_{tag}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "done" not in result.stdout.split():
        raise BenchError(f"the model run {tag} did not finish")
    return result.stdout


def sweep_points(text):
    points = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            if len(fields) != 4:
                raise BenchError(f"garbled model sweep line '{line}'")
            points.append((float(fields[1]), float(fields[2])))
    return points


def harmonics(text):
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["harmonics"]:
            if len(fields) != 6:
                raise BenchError(f"garbled model harmonics line '{line}'")
            return [float(value) for value in fields[1:]]
    raise BenchError("the model printed no harmonics")


def clip_level(points, slope_limit):
    """First level past the steepest part of a swing sweep at which its incremental gain falls below slope_limit.

    points are (drive, level) pairs, drive rising from zero. The search starts
    at the steepest slope, because a ramped sweep lags at its start.
    """
    if len(points) < 5:
        raise BenchError("the swing sweep has fewer than 5 points")
    slopes = [(level_b - level_a) / (drive_b - drive_a)
              for (drive_a, level_a), (drive_b, level_b) in zip(points, points[1:])]
    steepest = max(slopes)
    if steepest <= slope_limit:
        raise BenchError("the swing sweep is never steeper than its clipping slope")
    start = slopes.index(steepest)
    for index in range(start, len(slopes)):
        if slopes[index] < slope_limit:
            return points[index][1]
    raise BenchError("the swing sweep never clips")


def cubic_term(points, span=0.5):
    """Relative cubic term a3 of i = g1 v (1 + a3 v^2) from a DC sweep of (vd, id), in 1/V^2.

    i / v = g1 + g3 v^2 + g5 v^4 is fitted by least squares over 0 < vd <= span,
    and a3 = g3 / g1; the fifth-order term only keeps the fit honest.
    """
    rows = [(vd * vd, current / vd) for vd, current in points if 0 < vd <= span]
    if len(rows) < 10:
        raise BenchError("the input sweep has fewer than 10 points inside its fitting span")
    # normal equations of the fit in x = vd^2
    sums = [[sum(x ** (i + j) for x, _ in rows) for j in range(3)] for i in range(3)]
    rhs = [sum(y * x ** i for x, y in rows) for i in range(3)]
    g1, g3, _ = solve3(sums, rhs)
    if g1 <= 0:
        raise BenchError("the input sweep gives no positive transconductance")
    return g3 / g1


def saturation(points):
    """Largest differential output current of the input sweep, which must have levelled off."""
    currents = [abs(current) for _, current in points]
    if len(currents) < 10:
        raise BenchError("the input sweep has fewer than 10 points")
    top = max(currents)
    tail = currents[-len(currents) // 10:]
    if min(tail) < 0.95 * top or (tail[-1] - tail[0]) > 0.02 * top:
        raise BenchError("the input sweep does not level off, so it shows no saturated current")
    return top


def solve3(matrix, rhs):
    """Gaussian elimination with partial pivoting for three unknowns."""
    rows = [list(row) + [value] for row, value in zip(matrix, rhs)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise BenchError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, 3):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * 3
    for row in (2, 1, 0):
        result[row] = (rows[row][3] - sum(rows[row][k] * result[k] for k in range(row + 1, 3))) / rows[row][row]
    return result



def resample(drive, level, points=200):
    """(drive, level) pairs on a uniform grid of the drive, by linear interpolation."""
    if len(drive) < 10:
        raise BenchError("a sweep has fewer than 10 samples")
    if drive[-1] <= drive[0]:
        raise BenchError("a sweep does not advance")
    grid = [drive[0] + (drive[-1] - drive[0]) * k / (points - 1) for k in range(points)]
    picked, index = [], 0
    for x in grid:
        while index < len(drive) - 2 and drive[index + 1] < x:
            index += 1
        share = (x - drive[index]) / (drive[index + 1] - drive[index])
        picked.append((x, level[index] + share * (level[index + 1] - level[index])))
    return picked


def wrdata(path, names):
    try:
        columns = measure.read_wrdata(path)
        return [measure.column(columns, name, path) for name in names]
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error


def settle_after(path, start, tolerance):
    """Worst settling time of the bp and lp common modes after start, against their final mean."""
    time, bp, lp = wrdata(path, ("time", "bpcm", "lpcm"))
    try:
        return max(measure.settle_time(time, values, start, measure.tail_mean(time, values, 0.5e-6), tolerance)
                   for values in (bp, lp))
    except measure.MeasureError as error:
        raise BenchError(f"{path}: {error}") from error


def block_parameters(env):
    """Run every block deck; returns the model's parameters and the transistor-level figures."""
    folder = env["SIGNOFF_DIR"]
    top = os.path.join(folder, "model_misquad_top.sp")
    with open(top, "w") as handle:
        handle.write(top_level(env["SIGNOFF_NETLIST"]))

    # the whole filter at Q = 5, which also sets the measuring frequency
    whole = run_deck(env, "q5", fragment("misquad_q5"),
                     {"top": top, "fixture": os.path.join(ROOT, "benches", "fixture.sp")})
    ready, f0_mhz, q5 = need(whole, ("ready_v", "transistor_f0_mhz", "transistor_q5"), "deck q5")
    if ready < 0.9:
        raise BenchError("deck q5: bias-good is low at the operating point, so the part is not live")
    f_meas = f0_mhz * 1e6

    small = run_deck(env, "vdba_ac", fragment("vdba_ac"), {"f_meas": f_meas})
    ready, gm_us, phase_deg, gz_us, cz_ff, cin_ff, beta = need(
        small, ("ready_v", "gm_us", "gm_phase_deg", "gz_us", "cz_ff", "cin_ff", "beta"), "deck vdba_ac")
    if ready < 0.9:
        raise BenchError("deck vdba_ac: bias-good is low at the operating point")

    passive = run_deck(env, "passives", fragment("passives"), {"f_meas": f_meas})
    r2 = need(passive, ("r2_kohm_0", "r2_kohm_1", "r2_kohm_2"), "deck passives")
    switch_ohm, c_pf = need(passive, ("switch_ohm_1", "c_pf"), "deck passives")

    ramp = {"v_in_stop": 1.2, "i_z_stop": 0.6e-6, "t_ramp": 200e-6, "t_step": 0.5e-6}
    run_deck(env, "vdba_dc", fragment("vdba_dc"), ramp)
    _, vd, current = wrdata(os.path.join(folder, "model_input_sweep.dat"), ("time", "vdin", "id"))
    sweep = resample(vd, current)
    a3, i_max = cubic_term(sweep), saturation(sweep)
    _, drive, swing = wrdata(os.path.join(folder, "model_swing_sweep.dat"), ("time", "iz", "zd"))
    # The z pair clips where its own incremental loss, 2 / (dzd / diz) per side,
    # reaches that of the Q = 10 string, so the swing starts to set the damping.
    z_clip = clip_level(resample(drive, swing), 2 * r2[2] * 1e3)

    wake = run_deck(env, "wake", fragment("wake"), {"top": top})
    bias_good_us, clamp_fall_us = need(wake, ("bias_good_us", "clamp_fall_us"), "deck wake")
    settle_us = settle_after(os.path.join(folder, "model_wake.dat"), clamp_fall_us * 1e-6, 0.01) * 1e6

    omega = 2 * math.pi * f_meas
    model = {
        "GM": gm_us * 1e-6,
        "TAU": -math.radians(phase_deg) / omega,
        "A3": a3,
        "I_MAX": i_max,
        "RZ": 1e6 / gz_us,
        "C": c_pf * 1e-12,
        "CZ": (cz_ff + cin_ff) * 1e-15,
        "R2_Q2": r2[0] * 1e3,
        "R2_Q5": r2[1] * 1e3,
        "R2_Q10": r2[2] * 1e3,
        "R_SWITCH": switch_ohm,
        "R_SOURCE": 1.0e3,
        "BETA": beta,
        "Z_CLIP": z_clip,
        "T_BIAS": bias_good_us * 1e-6,
        "T_SETTLE": settle_us * 1e-6,
    }
    transistor = {"f0_mhz": f0_mhz, "q5": q5}
    return model, transistor


def model_band(env, model, qcode, tag):
    points = sweep_points(run_model(env, model, {**SWEEP, "QCODE": qcode, "MODE": 0}, tag))
    return band(points)


PRINTED = (
    ("gm_us", "GM", 1e6), ("tau_ns", "TAU", 1e9), ("a3_per_v2", "A3", 1.0), ("i_max_ua", "I_MAX", 1e6), ("rz_mohm", "RZ", 1e-6),
    ("c_pf", "C", 1e12), ("cz_ff", "CZ", 1e15), ("r2_q2_kohm", "R2_Q2", 1e-3), ("r2_q5_kohm", "R2_Q5", 1e-3),
    ("r2_q10_kohm", "R2_Q10", 1e-3), ("switch_ohm", "R_SWITCH", 1.0), ("beta", "BETA", 1.0),
    ("z_clip_v", "Z_CLIP", 1.0), ("t_bias_us", "T_BIAS", 1e6), ("t_settle_us", "T_SETTLE", 1e6),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        env = environment()
        model, transistor = block_parameters(env)
        for name, key, scale in PRINTED:
            print(f"{name} = {model[key] * scale:.6g}")
        f0, quality, _ = model_band(env, model, 1, "q5")
        print(f"transistor_f0_mhz = {transistor['f0_mhz']:.6g}")
        print(f"transistor_q5 = {transistor['q5']:.6g}")
        print(f"model_f0_mhz = {f0 / 1e6:.6g}")
        print(f"model_q5 = {quality:.6g}")
        print(f"f0_error_pct = {abs(f0 / 1e6 / transistor['f0_mhz'] - 1) * 100:.4g}")
        print(f"q_error_pct = {abs(quality / transistor['q5'] - 1) * 100:.4g}")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
