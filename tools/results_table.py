#!/usr/bin/env python3
"""Print the README's results table from the spec/values.csv of one signoff run."""

import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- results table (tools/results_table.py): begin -->"
END = "<!-- results table (tools/results_table.py): end -->"
COLUMNS = ("row", "where", "value", "unit", "netlist")

# Benches whose figures come from the loop model or the RTL rather than from a netlist
SOURCES = {"model": "model", "logic": "RTL", "flow": "RTL"}

WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<conditions>(?: [\w.+-]+=\S+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>\S+) of (?P<count>\d+) samples)?")


class TableError(Exception):
    pass


# configuration

def load_rows(config, root="."):
    """Every [[spec]] row of a configuration and its includes, each marked as the specification's
    (from a locked limits file) or the project's own, and the configuration's name."""
    rows = []
    seen = set()

    def read(path):
        full = os.path.join(root, path)
        if full in seen:
            raise TableError(f"{path} is included twice")
        seen.add(full)
        try:
            with open(full, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise TableError(f"configuration {path} not found") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"configuration {path} is not valid TOML: {error}") from None
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included)
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise TableError(f"{path}: a [[spec]] row has no name or figure")
            rows.append(dict(entry, own=not path.endswith(".limits.toml")))
        return data

    top = read(config)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{config}: a row name appears twice")
    name = top.get("name") or os.path.splitext(os.path.basename(config))[0]
    return name, rows


def pending_rows(path, name, rows):
    """Names of the rows that the pending list holds for the configuration called name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise TableError(f"pending list {path} not found") from None
    held = set()
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()[0].split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(name, parts[0]):
            continue
        item = parts[2].split("/")[0] if len(parts) > 2 else "*"
        held |= {row["name"] for row in rows if fnmatch.fnmatchcase(row["name"], item)}
    return held


# values

def read_values(folder, rows):
    """{row: [(corner, conditions, sample, statistic, value, netlist)]} from a run's values.csv."""
    path = folder
    for inside in (os.path.join(folder, "spec", "values.csv"), os.path.join(folder, "values.csv")):
        if os.path.isdir(path):
            path = inside
    if not os.path.isfile(path):
        raise TableError(f"no values.csv at {folder}")
    units = {row["name"]: row.get("unit", "") for row in rows}
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: missing column {', '.join(missing)}")
        for number, line in enumerate(reader, start=2):
            if None in line or any(line[column] is None for column in COLUMNS):
                raise TableError(f"{path}, line {number}: wrong number of fields")
            name = line["row"]
            if name not in units:
                raise TableError(f"{path}, line {number}: row {name!r} is not in the configuration")
            if line["unit"] != units[name]:
                raise TableError(f"{path}, line {number}: {name} in {line['unit']!r}, the configuration says {units[name]!r}")
            try:
                value = float(line["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{path}, line {number}: value {line['value']!r} of {name} is not a finite number")
            where = WHERE.fullmatch(line["where"])
            if not where:
                raise TableError(f"{path}, line {number}: can't read where {line['where']!r}")
            found.setdefault(name, []).append((where["corner"], where["conditions"].strip(), where["sample"],
                                               where["statistic"], value, line["netlist"]))
    if not found:
        raise TableError(f"{path} holds no values")
    return found


# text

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def margin(row, value):
    bars = [(1, row.get("min")), (-1, row.get("max"))]
    return min([sign * (value - bar) for sign, bar in bars if bar is not None], default=0)


def limit_text(row, corners):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"<= {number(high)}"
    elif low is not None:
        text = f">= {number(low)}"
    else:
        text = "none"
    text = f"{text} {unit}".strip()
    notes = []
    if row.get("samples"):
        notes.append(f"{row.get('statistic', 'worst')} of {row['samples']} samples")
    if row.get("corners") and set(row["corners"]) != set(corners):
        notes.append(", ".join(row["corners"]))
    return text + "".join(f" ({note})" for note in notes)


def cell(row, entries):
    """The figure of one corner and condition: the worst value, or both ends of a +-3 sigma span."""
    values = [entry[4] for entry in entries]
    statistics = {entry[3] for entry in entries}
    if statistics != {None}:
        return " to ".join(number(value) for value in sorted(set(values)))
    return number(min(values, key=lambda value: margin(row, value)))


def table_line(row, values, corners, held):
    conditions = list(dict.fromkeys(entry[1] for entry in values))
    label = row["name"] + (f" ({'; '.join(conditions)})" if any(conditions) else "")
    if row.get("stretch"):
        label += " (stretch)"

    figures = []
    for corner in corners:
        here = [entry for entry in values if entry[0] == corner]
        parts = [cell(row, [entry for entry in here if entry[1] == condition]) if any(entry[1] == condition for entry in here)
                 else "none" for condition in conditions]
        figures.append(", ".join(parts) if here else "")

    bench = row["figure"].rpartition(".")[0]
    netlists = sorted({entry[5] for entry in values})
    source = SOURCES.get(bench) or ("/".join(netlists) if values else "")
    source = f"{source}, {bench}" if source else bench

    wanted = row.get("corners") or corners
    absent = [corner for corner in wanted if corner in corners and not any(entry[0] == corner for entry in values)]
    within = all(margin(row, entry[4]) >= 0 for entry in values)
    if not values:
        state = "not measured"
    elif not within:
        state = "missed"
    else:
        state = "met"
    if row["name"] in held:
        state = "pending" if state != "met" else "met (still on the pending list)"
    elif values and absent:
        state += f" (not run at {', '.join(absent)})"
    if row.get("stretch"):
        state = f"gates nothing, {state}"
    return f"| {label} | {limit_text(row, corners)} | " + " | ".join(figures) + f" | {source} | {state} |"


def results_table(folder, run, config="signoff/namsan_tick.toml", pending="signoff/pending",
                  corners=("tt", "ss", "ff"), root="."):
    name, rows = load_rows(config, root)
    values = read_values(folder, rows)
    held = pending_rows(os.path.join(root, pending), name, rows)
    stray = sorted({entry[0] for entries in values.values() for entry in entries} - set(corners))
    if stray:
        raise TableError(f"values at {', '.join(stray)}, which the table has no column for (see --corners)")

    header = "| row | limit | " + " | ".join(corners) + " | source, bench | state |"
    rule = "|---" * (len(corners) + 4) + "|"
    lines = [f"The figures below come from the signoff run of {run}.", ""]
    for own, title in ((False, None), (True, "The project's own rows:")):
        chosen = [row for row in rows if row["own"] == own]
        if not chosen:
            continue
        if title:
            lines += ["", title, ""]
        lines += [header, rule]
        lines += [table_line(row, values.get(row["name"], []), list(corners), held) for row in chosen]
    return "\n".join(lines) + "\n"


def write_between_markers(path, text):
    try:
        with open(path) as handle:
            document = handle.read()
    except FileNotFoundError:
        raise TableError(f"{path} not found") from None
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError(f"{path} needs one line {BEGIN!r} and, after it, one line {END!r}")
    head, rest = document.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    with open(path, "w") as handle:
        handle.write(f"{head}{BEGIN}\n\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", help="folder of the signoff run, holding spec/values.csv (or the file itself)")
    parser.add_argument("run_name", help="the run's name, such as its commit")
    parser.add_argument("--config", default="signoff/namsan_tick.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--corners", default="tt,ss,ff", help="corner columns, with commas between them")
    parser.add_argument("--write", metavar="FILE", help="replace the part of FILE between the table's markers")
    args = parser.parse_args(argv)
    try:
        text = results_table(args.run_folder, args.run_name, args.config, args.pending, tuple(args.corners.split(",")))
        if args.write:
            write_between_markers(args.write, text)
        else:
            sys.stdout.write(text)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
