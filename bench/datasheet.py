#!/usr/bin/env python3

import csv
import datetime
import fnmatch
import io
import math
import os
import re
import subprocess
import sys
import tomllib

USAGE = """usage:
  datasheet.py record NAME    copy build/signoff/NAME/spec/values.csv to doc/runs/NAME.csv with its run line
  datasheet.py write DOC...   write every figures region of each datasheet again
  datasheet.py check DOC...   exit 1 where a region differs from what write would give"""
RUNS = "doc/runs"
PENDING = "signoff/pending"
REGION = re.compile(r"(<!-- figures (\S+) (\S+) -->\n)(.*?)(<!-- end figures -->)", re.S)
RUN_LINE = re.compile(r"# run: (.+)")


class DatasheetError(Exception):
    pass


def configuration(path):
    """The [[spec]] rows and corner names of a configuration and the files it includes."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing configuration {path}")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
    rows, corners = [], []
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        more_rows, more_corners = configuration(included)
        rows += more_rows
        corners += more_corners
    rows += data.get("spec", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


def read_run(path):
    """The run line and {row: [(where, value, unit, netlist)]} of a run record."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing run record {path}")
    with open(path) as handle:
        text = handle.read()
    first, _, body = text.partition("\n")
    match = RUN_LINE.fullmatch(first)
    if not match:
        raise DatasheetError(f"{path}: the first line is no '# run: ...' line")
    values = {}
    reader = csv.DictReader(io.StringIO(body))
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: garbled header {reader.fieldnames}")
    for number, line in enumerate(reader, start=3):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: line {number}: garbled number {line['value']!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: non-finite value {line['value']}")
        values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no value")
    return match.group(1), values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return ", ".join(parts) if parts else "none"


def worst(row, values):
    """The value of values that lies worst against the row's limit; the greatest past a lone max."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    if "min" in row:
        return max(values, key=lambda value: max(row["min"] - value, value - row["max"]))
    return None


def verdict(row, values):
    inside = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
                 for value in values)
    if "min" not in row and "max" not in row:
        word = "measured"
    else:
        word = "met" if inside else "missed"
    return word + (" (stretch)" if row.get("stretch") else "")


def pending(name):
    """The keys of signoff/pending that stand for rows of configuration name, as patterns."""
    if not os.path.isfile(PENDING):
        return []
    with open(PENDING) as handle:
        keys = [line.split()[0] for line in handle if line.strip()]
    return [key.split(":", 2)[2] for key in keys if key.startswith(f"{name}:spec:") and key.count(":") == 2]


def table(name, cell, rows, corners, values, open_rows=()):
    """The Markdown table of one cell's rows, a column a corner; a binding row that the run lacks must
    stand on signoff/pending."""
    mine = [row for row in rows if row.get("cell") == cell]
    if not mine:
        raise DatasheetError(f"{name}: no row of cell {cell}")
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Verdict |",
             "|---" * (len(corners) + 4) + "|"]
    netlists = set()
    for row in mine:
        found = values.get(row["name"])
        if not found:
            # a stretch row gates nothing, and a binding one must stand on signoff/pending
            if row.get("stretch"):
                why = "not measured (stretch)"
            elif any(fnmatch.fnmatchcase(row["name"], key) for key in open_rows):
                why = "not measured, on signoff/pending"
            else:
                raise DatasheetError(f"{name}: the run holds no value of row {row['name']}")
            lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join([""] * len(corners))
                         + f" | {why} |")
            continue
        # mismatch samples run at the typical corner alone
        wanted = ["tt"] if "samples" in row else row.get("corners", corners)
        qualifiers = {entry[0][len(entry[0].split(",")[0].split()[0]):].strip(" ,") for entry in found}
        shared = qualifiers.pop() if len(qualifiers) == 1 else None
        columns = []
        for corner in corners:
            here = [entry for entry in found if entry[0].split(",")[0].split()[0] == corner]
            if corner in wanted and not here:
                raise DatasheetError(f"{name}: row {row['name']} has no value at {corner}")
            if not here:
                columns.append("")
                continue
            numbers = [entry[1] for entry in here]
            shown = worst(row, numbers)
            if shown is None:
                text = number(numbers[0]) if len(numbers) == 1 else f"{number(min(numbers))} to {number(max(numbers))}"
                named = here if len(here) > 1 else here[:1]
            else:
                text = number(shown)
                named = [next(entry for entry in here if entry[1] == shown)]
            if "samples" in row and len(here) > 1:
                text += f", worst of {len(here)} samples"
            elif shared is None:
                # the qualifier of the value shown, not of the first value at this corner
                where = dict.fromkeys(entry[0][len(corner):].strip(" ,") for entry in named)
                text += f" ({', '.join(where)})"
            columns.append(text)
            netlists.update(entry[3] for entry in here)
        label = row["name"] + (f" ({shared})" if shared and not shared.startswith("sample") else "")
        unit = found[0][2]
        lines.append(f"| {label} | {limit_text(row)} | {unit} | " + " | ".join(columns)
                     + f" | {verdict(row, [entry[1] for entry in found])} |")
    return lines, netlists


def region(config_name, cell):
    """The text of one figures region."""
    config = os.path.join("signoff", f"{config_name}.toml")
    rows, corners = configuration(config)
    run, values = read_run(os.path.join(RUNS, f"{config_name}.csv"))
    lines, netlists = table(config_name, cell, rows, corners, values, pending(config_name))
    source = " and ".join(sorted(netlists))
    notice = (f"Generated by bench/datasheet.py from {RUNS}/{config_name}.csv, {run}, on the {source} netlist; "
              "limits from the configuration. Do not edit by hand.")
    return notice + "\n\n" + "\n".join(lines) + "\n"


def rewrite(path):
    """The datasheet's text with every figures region written again."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing datasheet {path}")
    with open(path) as handle:
        text = handle.read()
    if not REGION.search(text):
        raise DatasheetError(f"{path}: no figures region")
    return REGION.sub(lambda m: m.group(1) + region(m.group(2), m.group(3)) + m.group(5), text), text


def record(name):
    """Copy a run's values into its record, with the commit it ran on."""
    values = os.path.join("build", "signoff", name, "spec", "values.csv")
    if not os.path.isfile(values):
        raise DatasheetError(f"missing {values}: run signoff run signoff/{name}.toml first")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc"], capture_output=True, text=True).stdout
    if dirty.strip():
        raise DatasheetError("the tree has changes outside doc/, so the run names no commit")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()

    # A run made before the last commit ran on another tree, which the record would misname.
    committed = subprocess.run(["git", "log", "-1", "--format=%ct"], capture_output=True, text=True).stdout.strip()
    if not committed.isdigit():
        raise DatasheetError("git names no commit here")
    if os.path.getmtime(values) < int(committed):
        raise DatasheetError(f"{values} is older than commit {commit}: run signoff run signoff/{name}.toml again")
    day = datetime.date.fromtimestamp(os.path.getmtime(values)).isoformat()
    with open(values) as handle:
        body = handle.read()
    os.makedirs(RUNS, exist_ok=True)
    with open(os.path.join(RUNS, f"{name}.csv"), "w") as handle:
        handle.write(f"# run: signoff run signoff/{name}.toml on commit {commit} ({day})\n" + body)


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("record", "write", "check"):
        print(USAGE, file=sys.stderr)
        return 2
    if arguments[0] == "record":
        try:
            for name in arguments[1:]:
                record(name)
        except DatasheetError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    # every datasheet, also past one that fails
    status = 0
    for path in arguments[1:]:
        try:
            new, old = rewrite(path)
        except DatasheetError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        if arguments[0] == "write":
            with open(path, "w") as handle:
                handle.write(new)
        elif new != old:
            print(f"error: {path}: a figures region differs from its run record", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
