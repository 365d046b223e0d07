#!/usr/bin/env python3
"""Writes the datasheet's plots (docs/*.png) from the figures a sign-off run printed.

Reads build/signoff/gamutphase/spec/{range,carrier}/CORNER/command.log, which `signoff run
signoff/gamutphase.toml` leaves (schematic simulations). Run from the project's root after a
sign-off run: python3 docs/plots.py. A missing log is an error, not a skipped curve.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = Path("build/signoff/gamutphase/spec")
CORNERS = ["tt", "slow", "slow_cold", "fast", "fast_cold"]
OUT = Path("docs")


def figures(bench, corner):
    log = RUNS / bench / corner / "command.log"
    if not log.is_file():
        sys.exit(f"plots: {log} is missing: run the sign-off first")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()):
        found.setdefault(name, []).append(float(value))
    return found


def range_plot():
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        got = figures("range", corner)
        codes = sorted(int(name[6:-4]) for name in got if re.fullmatch(r"f_code\d+_ghz", name))
        if not codes:
            sys.exit(f"plots: range at {corner} printed no f_codeN_ghz")
        ax.plot(codes, [got[f"f_code{c}_ghz"][0] for c in codes], marker=".", label=corner)
    ax.axhspan(3.15, 3.85, color="0.9", label="3.15-3.85 GHz")
    ax.set_xlabel("code (coarse and medium, fine = 16)")
    ax.set_ylabel("free-running f (GHz)")
    ax.set_title("Free-running frequency (schematic, range bench)", fontsize=10)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "range.png")


def phase_plot():
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner in CORNERS:
        got = figures("carrier", corner)
        phases = [got.get(f"phase_sel{k}_deg", [None])[0] for k in range(8)]
        if None not in phases:
            rel = np.array(phases) - 45.0 * np.arange(8)
            mean = np.degrees(np.angle(np.exp(1j * np.radians(rel)).sum()))
            dev = (rel - mean + 180.0) % 360.0 - 180.0
            left.plot(range(8), dev, marker="o", label=corner)
        duties = got.get("duty_pct", [])
        if duties:
            right.plot(range(len(duties)), duties, marker=".", linestyle="", label=corner)
    left.axhspan(-6, 6, color="0.92")
    left.set_xlabel("select k")
    left.set_ylabel("deviation from 45 k grid (deg)")
    left.set_title("Selected phase (schematic, carrier)", fontsize=9)
    left.legend(fontsize=7)
    right.axhspan(48, 52, color="0.92")
    right.set_xlabel("buffer (eight a simulated code)")
    right.set_ylabel("duty (%)")
    right.set_title("Buffer duty (schematic, carrier)", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / "phase-duty.png")


if __name__ == "__main__":
    range_plot()
    phase_plot()
