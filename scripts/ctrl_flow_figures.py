#!/usr/bin/env python3
"""Print the sign-off figures of the misquad_ctrl flow from its reports."""

import argparse
import json
import math
import re
import sys

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class ReportError(Exception):
    pass


def read_figures(path):
    figures = {}
    notes = []
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        if line.startswith("#"):
            notes.append(line)
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unreadable line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}: {match.group(1)} is not a number")
        if not math.isfinite(value):
            raise ReportError(f"{path}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures, notes


def read_route_metrics(path):
    try:
        with open(path, encoding="utf-8") as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}")
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        counts[key] = value
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="figures of the slow corner")
    parser.add_argument("--fast", required=True, help="figures of the fast corner")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route")
    args = parser.parse_args()

    try:
        lines = []
        for corner, path in (("slow", args.slow), ("fast", args.fast)):
            figures, notes = read_figures(path)
            setup_name = f"setup_slack_{corner}_ns"
            hold_name = f"hold_slack_{corner}_ns"
            for name in (setup_name, hold_name):
                if name not in figures:
                    raise ReportError(f"{path}: no {name}")
            lines.append(f"{setup_name} = {figures[setup_name]:.4f}")
            lines.append(f"{hold_name} = {figures[hold_name]:.4f}")
            lines.append(f"slack_{corner}_ns = {min(figures[setup_name], figures[hold_name]):.4f}")
            lines.extend(note for note in notes if note not in lines)
        counts = read_route_metrics(args.route)
    except ReportError as error:
        print(f"ctrl_flow_figures: {error}", file=sys.stderr)
        return 1

    drc_errors = counts["detailedroute__route__drc_errors"]
    antenna_nets = counts["detailedroute__antenna__violating__nets"]
    lines.append(f"drc_errors = {drc_errors}")
    lines.append(f"antenna_nets = {antenna_nets}")
    lines.append(f"violations = {drc_errors + antenna_nets}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
