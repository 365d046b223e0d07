#!/usr/bin/env python3
"""Plot the wake of the ring with injgen from the lock-range runs: phase error of ph_r[0] against its
final (locked) phase in every reference period after en, for each corner and detuning found.

usage: python3 benches/plot_wake.py OUT.png RUN_FOLDER [RUN_FOLDER ...]
Each RUN_FOLDER is a ring_lock run folder of `signoff sim` (.../spec/ring_lock/<corner>) holding
wake_lock_<minus|zero|plus>.csv as ring_lock.py writes them. A folder without them is reported.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(out, folders):
    fig, ax = plt.subplots(figsize=(7, 3.6))
    drawn = 0
    for folder in map(Path, folders):
        for tag, style in (("minus", ":"), ("zero", "-"), ("plus", "--")):
            path = folder / f"wake_lock_{tag}.csv"
            if not path.is_file():
                print(f"plot_wake: no {path}", file=sys.stderr)
                continue
            data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
            ax.plot(data[:, 0], np.abs(data[:, 1]), style, marker=".", label=f"{folder.name}, e {tag}")
            drawn += 1
    if not drawn:
        raise SystemExit("plot_wake: nothing to plot")
    ax.axhline(5.0, color="grey", lw=0.8)
    ax.set_xlabel("time from en (ns)")
    ax.set_ylabel("|phase error of ph_r[0]| (deg)")
    ax.set_yscale("log")
    ax.set_title("ring + injgen wake (schematic, ring_lock runs)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
