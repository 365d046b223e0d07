#!/usr/bin/env python3
"""Writes the table of results into README.md and docs/datasheet.md from a sign-off run.

Reads the rows and corners of signoff/gamutphase.limits.toml and the figures that each bench
printed in build/signoff/gamutphase/spec/BENCH/POINT/{command,run}.log, which `signoff run
signoff/gamutphase.toml` leaves. A figure printed by a run whose command bench then failed (its last
line 'BENCH: FAILED: ...', exit non-zero, so signoff did not take it) is shown in brackets. Every figure is a schematic simulation. Usage,
from the project's root: python3 docs/results.py "RUN NAME"; the table replaces the text between
the results markers of both files.
"""

import re
import sys
import tomllib
from pathlib import Path

RUNS = Path("build/signoff/gamutphase/spec")
LIMITS = Path("signoff/gamutphase.limits.toml")
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def printed(bench, point):
    """{figure: [values]} printed by one run, and whether signoff kept the run."""
    folder = RUNS / bench / point
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        return None, False
    text = logs[0].read_text(errors="replace")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\b", text):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            continue
    return found, not re.search(r"(?m)^\w+: FAILED: ", text)


def worst(values, row):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def within(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    parts = ([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + f" {row['unit']}"


def table(run_name):
    limits = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    lines = [f"Schematic simulations, {run_name}. Worst figure of each row at each corner; mismatch rows: "
             "worst of the eight fixed-seed samples at tt. [x]: printed by a run whose bench then exited "
             "non-zero (a failed check), so the sign-off did not take it. - : no figure.", "",
             "| row | limit | " + " | ".join(corners) + " | mismatch |", "|---|---|" + "---|" * (len(corners) + 1)]
    for row in limits["spec"]:
        bench, figure = row["figure"].split(".")
        cells = []
        for corner in corners + ["mismatch"]:
            if corner == "mismatch":
                points = [f"tt_sample_{n}" for n in range(1, row.get("samples", 0) + 1)]
            else:
                points = [corner] if corner in row.get("corners", corners) and not row.get("samples") else []
            values, kept = [], True
            for point in points:
                found, ok = printed(bench, point)
                if found and figure in found:
                    values += found[figure]
                    kept = kept and ok
            if not points:
                cells.append("")
            elif not values:
                cells.append("-")
            else:
                value = worst(values, row)
                mark = "" if within(value, row) else " (miss)"
                cells.append(f"{value:.4g}{mark}" if kept else f"[{value:.4g}]{mark}")
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace(path, text):
    body = path.read_text()
    if BEGIN not in body or END not in body:
        sys.exit(f"results: {path} has no results markers")
    head, rest = body.split(BEGIN, 1)
    path.write_text(head + BEGIN + "\n" + text + "\n" + END + rest.split(END, 1)[1])


if __name__ == "__main__":
    if len(sys.argv) != 2 or not RUNS.is_dir():
        sys.exit("usage: python3 docs/results.py 'RUN NAME', after signoff run signoff/gamutphase.toml")
    made = table(sys.argv[1])
    for target in (Path("README.md"), Path("docs/datasheet.md")):
        replace(target, made)
