#!/usr/bin/env python3
"""Write the Misquad datasheet's min, typ and max table from sign-off runs."""

import argparse
import csv
import json
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "scripts/datasheet_table.py"
TYPICAL = "tt"
COLUMNS = ("row", "where", "value", "unit", "netlist")

# verdicts of a whole run; PARTIAL comes from --only and leaves rows out
FULL_RUN_VERDICTS = ("PASS", "OPEN", "FAIL")

# Benches that run their own tool rather than a deck on the configuration's
# netlists. The configuration cannot say what such a command simulates, so the
# source is named here. Benches of rows that are not built yet are listed too.
OWN_SOURCES = {
    "ctrl_flow": "routed logic",
    "ctrl": "logic",
    "model": "model",
}

FOOTNOTES = {
    "nominal": "Typ is the value at tt without mismatch.",
    "samples": "Typ is the range over the mismatch samples at tt, because the row is judged with mismatch only.",
    "none": "The row is not judged at tt, so it has no typical value.",
    "once": "The bench runs once and covers its own corners instead of the run's, so its one value fills every column.",
    "layout": "The figure is measured on the layout, so it does not depend on the corner.",
}


class TableError(Exception):
    pass


# Configurations

def project_path(path):
    return path if os.path.isabs(path) else os.path.join(ROOT, path)


def read_toml(path):
    full = project_path(path)
    if not os.path.isfile(full):
        raise TableError(f"{path}: no such configuration")
    try:
        with open(full, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def read_configuration(path):
    """Corners, benches, cells and rows of a configuration and the files it includes.

    Rows from an included file are the specification's, and the others are the
    project's own.
    """
    config = {"path": path, "corners": [], "conditions": [], "benches": {}, "cells": {}, "library": [], "rows": []}
    seen = set()

    def load(file_path, included):
        if file_path in seen:
            raise TableError(f"{file_path}: included twice")
        seen.add(file_path)
        data = read_toml(file_path)
        if not included:
            config["name"] = data.get("name", os.path.splitext(os.path.basename(file_path))[0])
        config["corners"] += [corner["name"] for corner in data.get("corner", [])]
        config["conditions"] += [corner_text(corner) for corner in data.get("corner", [])]
        config["benches"].update((bench["name"], bench) for bench in data.get("bench", []))
        config["cells"].update((cell["name"], cell) for cell in data.get("cell", []))
        config["library"] += data.get("library", {}).get("cells", [])
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise TableError(f"{file_path}: a [[spec]] row lacks its name or figure")
            config["rows"].append(dict(spec, specification=included))
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            load(name, True)

    load(path, False)
    if TYPICAL not in config["corners"]:
        raise TableError(f"{path}: no {TYPICAL} corner")
    for row in config["rows"]:
        row.setdefault("corners", config["corners"])
        row["kind"] = row_kind(row, config)
    return config


def corner_text(corner):
    """tt (tt, 1.8 V, 27 C), or slow (ss, 1.62 V, -40 C, R and C high)."""
    parts = [corner.get("process", ""), f"{corner['vdd']:g} V" if "vdd" in corner else "",
             f"{corner['temp']:g} C" if "temp" in corner else ""]
    if "res" in corner and corner.get("res") == corner.get("cap"):
        parts.append(f"R and C {corner['res']}")
    else:
        parts += [f"R {corner['res']}" if "res" in corner else "", f"C {corner['cap']}" if "cap" in corner else ""]
    return f"{corner['name']} ({', '.join(part for part in parts if part)})"


def row_kind(row, config):
    """corners for a bench run at each corner, once for a bench without corners, layout for a cell figure."""
    prefix = row["figure"].split(".")[0]
    bench = config["benches"].get(prefix)
    if bench is None and prefix in config["cells"]:
        return "layout"
    if bench is not None and "no_corners" in bench:
        return "once"
    return "corners"


# Sources

def extracted_cells(config):
    return [name for name, cell in config["cells"].items() if "layout" in cell or "parasitics" in cell]


def netlist_of(names, config):
    extracted = [name for name in names if name in extracted_cells(config)]
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def source_of(row, config):
    """Name the netlists or tool that a row's figure comes from.

    A deck bench simulates the configuration's cells, extracted where the
    [[cell]] has a layout and from the schematic otherwise, and a command bench
    with a cell key simulates that cell's netlist. The netlist column of
    values.csv reads schematic in both cases, so it is not used.
    """
    prefix = row["figure"].split(".")[0]
    bench = config["benches"].get(prefix)
    if row["kind"] == "layout":
        return "layout"
    if bench is None:
        return OWN_SOURCES.get(prefix, "not built")
    if "command" in bench:
        if prefix in OWN_SOURCES:
            return OWN_SOURCES[prefix]
        if "cell" in bench:
            return netlist_of([bench["cell"]], config)
        raise TableError(f"{config['path']}: command bench {prefix} has no source in {GENERATOR}")
    return netlist_of(config["cells"], config)


def netlist_note(config):
    """One sentence on the netlists that a configuration's deck benches simulate."""
    extracted = extracted_cells(config)
    if not extracted:
        return f"The bench decks of {config['path']} simulate every cell from its schematic netlist."
    others = [name for name in config["library"] or config["cells"] if name not in extracted]
    schematic = [f"``{name}``" for name in others if name in config["cells"]]
    if any(name not in config["cells"] for name in others):
        schematic.append("the kit cells")
    cells = join_words(f"``{name}``" for name in extracted)
    sentence = f"The bench decks of {config['path']} simulate {cells} from the extracted layout"
    if schematic:
        sentence += f", and {join_words(schematic)} from the schematic netlists"
    return sentence + "."


def join_words(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


# Values

def check_report(values_path, config):
    """The run beside values.csv must be a whole run of this configuration."""
    path = os.path.join(os.path.dirname(os.path.dirname(values_path)), "report.json")
    full = project_path(path)
    if not os.path.isfile(full):
        raise TableError(f"{path}: no such report beside {values_path}")
    try:
        with open(full, encoding="utf-8") as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}")
    if not isinstance(report, dict):
        raise TableError(f"{path}: not a sign-off report")
    if report.get("name") != config["name"]:
        raise TableError(f"{path}: a run of {report.get('name')!r}, not of {config['path']}")
    if report.get("verdict") not in FULL_RUN_VERDICTS:
        raise TableError(f"{path}: verdict {report.get('verdict')!r}, so it was not a whole run")


def parse_where(where, corners, place):
    """(corner, sample, conditions) from 'slow sample 8' or 'tt vincm=0.3'."""
    tokens = where.split()
    if not tokens or tokens[0] not in corners:
        raise TableError(f"{place}: unknown corner in {where!r}")
    corner, sample, conditions = tokens[0], None, []
    rest = tokens[1:]
    while rest:
        if rest[0] == "sample" and len(rest) > 1 and rest[1].isdigit() and sample is None:
            sample = int(rest[1])
            rest = rest[2:]
        elif "=" in rest[0]:
            conditions.append(rest.pop(0))
        else:
            raise TableError(f"{place}: cannot read {where!r}")
    return corner, sample, tuple(conditions)


def read_values(path, config):
    """{row name: [values]} of one values.csv, checked against its configuration."""
    full = project_path(path)
    if not os.path.isfile(full):
        raise TableError(f"{path}: no such values file (it comes from signoff run {config['path']})")
    check_report(path, config)
    rows = {row["name"]: row for row in config["rows"]}
    values = {}
    with open(full, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise TableError(f"{path}: empty file")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise TableError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
        index = {name: header.index(name) for name in COLUMNS}

        for fields in reader:
            place = f"{path}:{reader.line_num}"
            if not fields:
                continue
            if len(fields) != len(header):
                raise TableError(f"{place}: {len(fields)} fields, expected {len(header)}")
            entry = {name: fields[index[name]].strip() for name in COLUMNS}
            row = rows.get(entry["row"])
            if row is None:
                raise TableError(f"{place}: row {entry['row']!r} is not defined by {config['path']}")
            try:
                value = float(entry["value"])
            except ValueError:
                raise TableError(f"{place}: not a number: {entry['value']!r}")
            if not math.isfinite(value):
                raise TableError(f"{place}: not finite: {entry['value']!r}")
            unit = row.get("unit", "")
            if entry["unit"] != unit:
                raise TableError(f"{place}: unit {entry['unit']!r}, but row {row['name']} is in {unit!r}")

            where = " ".join(entry["where"].split())
            corner, sample, conditions = None, None, ()
            if row["kind"] != "layout":
                corner, sample, conditions = parse_where(where, config["corners"], place)
                if corner not in row["corners"]:
                    raise TableError(f"{place}: row {row['name']} is not judged at {corner}")
            values.setdefault(row["name"], []).append({
                "value": value, "where": where, "corner": corner, "sample": sample, "conditions": conditions,
            })
    return values


# Summary of one row

def margin(row, value):
    """Distance inside the nearer limit, negative when outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def summarize(row, entries, corners):
    # sort first, so that ties go to the same place whatever the file's order
    ordered = sorted(entries, key=lambda entry: (
        corners.index(entry["corner"]) if entry["corner"] in corners else -1,
        entry["sample"] or 0, entry["conditions"], entry["where"], entry["value"]))
    values = [entry["value"] for entry in ordered]
    summary = {"min": min(values), "max": max(values), "worst": None, "missed": False}

    nominal = [entry["value"] for entry in ordered if entry["corner"] == TYPICAL and entry["sample"] is None]
    sampled = [entry["value"] for entry in ordered if entry["corner"] == TYPICAL and entry["sample"] is not None]
    kind = row.get("kind", "corners")
    if kind != "corners":
        summary["typ"], summary["typ_from"] = (min(values), max(values)), kind
    elif nominal:
        summary["typ"], summary["typ_from"] = (min(nominal), max(nominal)), "nominal"
    elif sampled:
        summary["typ"], summary["typ_from"] = (min(sampled), max(sampled)), "samples"
    else:
        summary["typ"], summary["typ_from"] = None, "none"

    if "min" in row or "max" in row:
        worst = min(ordered, key=lambda entry: margin(row, entry["value"]))
        summary["worst"] = "one run" if kind == "once" else worst["where"]
        summary["missed"] = margin(row, worst["value"]) < 0
        if "min" in row and "max" in row:
            summary["side"] = "Min" if worst["value"] - row["min"] < row["max"] - worst["value"] else "Max"
    return summary


# Formatting

def figure(value):
    """Four significant digits, trailing zeros kept."""
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        text = "reported"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def span_text(low, high):
    return figure(low) if figure(low) == figure(high) else f"{figure(low)} to {figure(high)}"


def table_lines(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    header = ("Row", "Description", "Unit", "Limit", "Min", "Typ", "Max", "Worst at", "Source")
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines + [""]


def row_cells(line, footnotes):
    row, summary = line["row"], line["summary"]
    start = (f"``{row['name']}``", row.get("about", ""), row.get("unit", ""), limit_text(row))
    if summary is None:
        return start + ("", "not in this run", "", "", line["source"])

    if summary["typ_from"] not in footnotes:
        footnotes.append(summary["typ_from"])
    marker = f"[{footnotes.index(summary['typ_from']) + 1}]_"
    typ = marker if summary["typ"] is None else f"{span_text(*summary['typ'])} {marker}"

    where = summary["worst"] or "no limit"
    if "side" in summary:
        where += f" ({summary['side']})"
    if summary["missed"]:
        where += ", missed"
    return start + (figure(summary["min"]), typ, figure(summary["max"]), where, line["source"])


def collect(runs):
    """Every row of the configurations with the summary of its values, and notes on the corners and netlists.

    runs: [(configuration path, values.csv path or None)]
    """
    lines, notes, names, corners = [], [], set(), {}
    for config_path, values_path in runs:
        config = read_configuration(config_path)
        values = read_values(values_path, config) if values_path else {}
        corners.setdefault(join_words(config["conditions"]), []).append(config_path)
        notes.append(netlist_note(config))
        for row in config["rows"]:
            if row["name"] in names:
                raise TableError(f"{config_path}: row {row['name']} is defined twice")
            names.add(row["name"])
            entries = values.get(row["name"])
            lines.append({
                "row": row,
                "summary": summarize(row, entries, config["corners"]) if entries else None,
                "source": source_of(row, config),
            })
    if len(corners) == 1:
        corner_notes = [f"The corners are {next(iter(corners))}."]
    else:
        corner_notes = [f"The corners of {join_words(paths)} are {text}." for text, paths in corners.items()]
    return lines, {"corners": corner_notes, "netlists": notes}


def render(lines, notes, run_text):
    footnotes = []
    specification = [row_cells(line, footnotes) for line in lines if line["row"]["specification"]]
    own = [row_cells(line, footnotes) for line in lines if not line["row"]["specification"]]
    text = [
        f".. Generated by {GENERATOR} from {run_text}. Edit the generator, not this file.",
        "",
        "Results",
        "=======",
        "",
        " ".join([f"Every value below comes from {run_text}."] + notes["corners"] + [
            "Min and Max cover every corner, mismatch sample and condition at which a row is judged. "
            "Worst at names the value nearest its limit, with its side for a row that has two limits. "
            "A row that the run did not produce reads not in this run."]),
        "",
    ]
    if specification:
        text += table_lines("Specification", specification)
    if own:
        text += table_lines("Own rows", own)
    text += [" ".join(notes["netlists"]), ""]
    text += [f".. [{number}] {FOOTNOTES[key]}" for number, key in enumerate(footnotes, start=1)]
    return "\n".join(text) + "\n"


def build_table(runs, run_text):
    lines, notes = collect(runs)
    return render(lines, notes, run_text)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", nargs=2, action="append", default=[], metavar=("CONFIG", "CSV"),
                        help="a configuration and the spec/values.csv of its run")
    parser.add_argument("--config", action="append", default=[],
                        help="a configuration whose rows are listed without a run")
    parser.add_argument("--run", required=True, help='the run, as "signoff run signoff/misquad.toml of commit 1577024"')
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    if not args.values:
        parser.error("give at least one --values CONFIG CSV")
    if not args.run.strip():
        parser.error("--run must name the run")

    runs = [tuple(pair) for pair in args.values] + [(path, None) for path in args.config]
    try:
        text = build_table(runs, args.run.strip())
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 2
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
