#!/usr/bin/env python3
# Crossings report writer

import argparse
import csv
import math
import os
import re
import sys
import tomllib

PLACEHOLDER = ".. crossings-tables"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER}))?$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class ReportError(Exception):
    pass


def relative(path):
    path = os.path.normpath(path)
    inside = os.path.relpath(path)
    return path if inside.startswith("..") else inside


# Configuration

def load_toml(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: configuration is missing")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"{path}: {error}") from None


def load_rows(path, seen=()):
    if path in seen:
        raise ReportError(f"{path}: includes itself")
    data = load_toml(path)
    rows = []
    include = data.get("include")
    for included in [include] if isinstance(include, str) else include or []:
        rows += load_rows(included, seen + (path,))
    rows += data.get("spec", [])
    return rows


def load_crossings(config):
    corners = load_toml(config).get("corner", [])
    if not corners:
        raise ReportError(f"{config}: holds no [[corner]] entry")
    return corners


# Run log of one crossing

def read_log(path, crossing):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: run log is missing")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]

    # Check the frame written around signoff sim
    if not lines or not lines[0].startswith(f"== crossing {crossing}, "):
        raise ReportError(f"{path}: first line does not name crossing {crossing}")
    started = lines[0].split(", ", 1)[1]
    if len(lines) < 2 or not lines[1].startswith("$ signoff sim "):
        raise ReportError(f"{path}: second line is not the signoff sim command")
    command = lines[1][2:]
    status = re.fullmatch(r"== exit status (\d+)", lines[-1])
    if not status:
        raise ReportError(f"{path}: no exit status at the end, the run did not finish")

    # Take the benches and options from the command
    words = command.split()
    options = {words[index]: words[index + 1] for index in range(len(words) - 1) if words[index].startswith("--")}
    first_option = next((index for index, word in enumerate(words) if word.startswith("-")), len(words))
    benches = words[3:first_option]
    if not benches:
        raise ReportError(f"{path}: the command names no bench")
    if options.get("--corner") != crossing:
        raise ReportError(f"{path}: the command runs corner {options.get('--corner')}, not {crossing}")
    if options.get("--samples") != "0":
        raise ReportError(f"{path}: the command does not run with --samples 0")

    # Read one result line for each bench
    results = {}
    for number, line in enumerate(lines[2:-1], start=3):
        bench, _, rest = line.partition(" ")
        if bench not in benches or not rest.startswith(f"{crossing}: "):
            continue
        if bench in results:
            raise ReportError(f"{path}: line {number} repeats the result of bench {bench}")
        results[bench] = read_result(rest[len(crossing) + 2:], path, number)
    for bench in benches:
        if bench not in results:
            raise ReportError(f"{path}: no result line for bench {bench}")
    return {"started": started, "command": command, "status": int(status.group(1)),
            "benches": benches, "results": results}


def read_result(text, path, number):
    if "; see " in text:
        reason, _, log = text.rpartition("; see ")
        return {"failed": True, "reason": reason.strip(), "log": relative(log.strip())}
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise ReportError(f"{path}: line {number} holds no figure and no failure: {item!r}")
        name, least, greatest = match.groups()
        if name in figures:
            raise ReportError(f"{path}: line {number} repeats figure {name}")
        for value in (least, greatest):
            if value is not None and not math.isfinite(float(value)):
                raise ReportError(f"{path}: line {number} holds a non-finite {name}")
        figures[name] = least if greatest is None else f"{least} to {greatest}"
    return {"failed": False, "figures": figures}


# Sign-off tables of one crossing

def read_values(path, crossing, names):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: values.csv is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ReportError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        if row not in names:
            raise ReportError(f"{path}: line {number} names row {row!r}, which the configuration lacks")
        if where != crossing:
            raise ReportError(f"{path}: line {number} is at {where!r}, not {crossing}")
        try:
            number_value = float(value)
        except ValueError:
            raise ReportError(f"{path}: line {number} holds a non-numeric value {value!r}") from None
        if not math.isfinite(number_value) or not netlist:
            raise ReportError(f"{path}: line {number} is garbled: {','.join(fields)}")
        values.setdefault(row, []).append((number_value, netlist))
    return values


def read_table(path, rows_by_about):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: table.md is missing")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise ReportError(f"{path}: header is not | {' | '.join(TABLE_HEADER)} |")
    table = {}
    for number, fields in enumerate(cells[2:], start=3):
        if len(fields) != len(TABLE_HEADER):
            raise ReportError(f"{path}: line {number} has {len(fields)} cells, not {len(TABLE_HEADER)}")
        entry = dict(zip(TABLE_HEADER, fields))
        name = rows_by_about.get(entry["Row"])
        if name is None:
            raise ReportError(f"{path}: line {number} holds a row that the configuration lacks: {entry['Row']!r}")
        if not re.match(r"(met|missed|not measured)\b", entry["Status"]):
            raise ReportError(f"{path}: line {number} has an unknown status {entry['Status']!r}")
        table[name] = entry
    if not table:
        raise ReportError(f"{path}: table holds no row")
    return table


def read_crossing(folder, crossing, rows):
    out = os.path.join(folder, crossing)
    if not os.path.isdir(out):
        raise ReportError(f"{out}: out folder is missing")
    log = read_log(os.path.join(folder, f"{crossing}.log"), crossing)
    names = {row["name"] for row in rows}
    rows_by_about = {}
    for row in rows:
        about = row.get("about", row["name"])
        if about in rows_by_about:
            raise ReportError(f"rows {rows_by_about[about]} and {row['name']} share the text {about!r}")
        rows_by_about[about] = row["name"]
    values = read_values(os.path.join(out, "spec", "values.csv"), crossing, names)
    table = read_table(os.path.join(out, "spec", "table.md"), rows_by_about)
    log["values"] = values
    log["table"] = table
    return log


# Document

def list_table(title, header, lines, widths=None):
    text = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def verdict(entry, netlists):
    status = entry["Status"]
    for netlist in netlists:
        status = status.replace(f" on the {netlist}", "")
    if status.startswith("not measured"):
        return status
    return f"{entry['Worst']}, {status}"


def tables(crossings, runs, rows):
    text = []

    # List the crossings
    lines = []
    for corner in crossings:
        passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    text += list_table("Crossings", ["Crossing", "Process", "Supply (V)", "Temperature (C)", "res/cap/hbt"], lines)

    # Print every figure of each bench
    benches = runs[crossings[0]["name"]]["benches"]
    for bench in benches:
        names = []
        for corner in crossings:
            result = runs[corner["name"]]["results"][bench]
            for name in result.get("figures", {}):
                if name not in names:
                    names.append(name)
        lines = []
        for corner in crossings:
            result = runs[corner["name"]]["results"][bench]
            if result["failed"]:
                lines.append([corner["name"]] + ["failed"] * max(len(names), 1))
            else:
                lines.append([corner["name"]] + [result["figures"].get(name, "not printed") for name in names])
        text += list_table(f"Figures of the {bench} bench", ["Crossing"] + (names or ["figures"]), lines)

    # Give the verdict of every row
    judged = [row for row in rows if any(row["name"] in runs[corner["name"]]["table"] for corner in crossings)]
    netlists = sorted({netlist for run in runs.values() for entries in run["values"].values() for _, netlist in entries})
    header = ["Crossing"] + [row["name"] + (" (stretch)" if row.get("stretch") else "") for row in judged]
    lines = []
    for corner in crossings:
        table = runs[corner["name"]]["table"]
        lines.append([corner["name"]] + [verdict(table[row["name"]], netlists) if row["name"] in table
                                         else "not judged" for row in judged])
    text += list_table(f"Verdicts (netlist as signoff labels it: {', '.join(netlists) or 'none'})", header, lines)

    # Give the limit of every judged row
    lines = []
    for row in judged:
        entry = next(runs[corner["name"]]["table"][row["name"]] for corner in crossings
                     if row["name"] in runs[corner["name"]]["table"])
        kind = "stretch" if row.get("stretch") else "binding"
        lines.append([row["name"], f"{entry['Limit']} {entry['Unit']}", kind, entry["Row"]])
    text += list_table("Rows", ["Row", "Limit", "Kind", "About"], lines, widths=[20, 15, 10, 55])

    # List every bench that did not run
    failures = [[corner["name"], bench, result["reason"], f"``{result['log']}``"]
                for corner in crossings for bench, result in runs[corner["name"]]["results"].items()
                if result["failed"]]
    if failures:
        text += list_table("Benches that did not run", ["Crossing", "Bench", "Reason", "Log"], failures,
                           widths=[15, 10, 50, 25])
    else:
        text += ["Every bench ran at every crossing.", ""]
    return text


def main():
    parser = argparse.ArgumentParser(description="Write the crossings report from the runs of make crossings")
    parser.add_argument("config", help="configuration that holds the crossings as [[corner]] entries")
    parser.add_argument("runs", help="folder with one out folder and one log for each crossing")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--template", default="doc/crossings.rst.in", help="hand-written text around the tables")
    arguments = parser.parse_args()

    try:
        # Read the configuration and the template
        crossings = load_crossings(arguments.config)
        rows = load_rows(arguments.config)
        if not os.path.isfile(arguments.template):
            raise ReportError(f"{arguments.template}: template is missing")
        with open(arguments.template) as handle:
            template = handle.read().split("\n")
        if template.count(PLACEHOLDER) != 1:
            raise ReportError(f"{arguments.template}: needs exactly one line {PLACEHOLDER!r}")

        # Read every crossing before writing anything
        runs = {}
        for corner in crossings:
            print(f"crossings: reading {corner['name']}", file=sys.stderr)
            runs[corner["name"]] = read_crossing(arguments.runs, corner["name"], rows)
        benches = {tuple(run["benches"]) for run in runs.values()}
        if len(benches) != 1:
            raise ReportError(f"{arguments.runs}: the crossings ran different benches: {sorted(benches)}")
    except ReportError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        sys.exit(1)

    # Write the header, the template and the tables
    first = runs[crossings[0]["name"]]
    header = [
        f".. Generated by doc/crossings.py from the run of make crossings started {first['started']},",
        f"   one {first['command'].split(' --corner ')[0]} --corner NAME --samples 0 for each crossing.",
        f"   Edit {arguments.template} instead, whose findings are written by hand from this run.",
        "",
    ]
    index = template.index(PLACEHOLDER)
    body = template[:index] + tables(crossings, runs, rows) + template[index + 1:]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(header + body).rstrip("\n") + "\n")
    print(f"crossings: wrote {arguments.output} for {len(crossings)} crossings", file=sys.stderr)


if __name__ == "__main__":
    main()
