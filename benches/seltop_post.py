#!/usr/bin/env python3
"""Figures of the top-frequency bench (benches/seltop.sp), from the seltop.dat its run wrote.

Between consecutive rising edges of div8 the selected input ph6 must show exactly eight rising
edges, and so must phsel.pre (the prescaler's input), phsel.out and the driver output. The frequency
of a window is 8 over its length. Windows are taken in time order (rising frequency); a node's
figure is the frequency of the last window before its first miscount. Prints
  div8_ok_ghz     pre and div8 right (the calibration's count) up to this frequency
  selout_ok_ghz   phsel.out drops no pulse up to this frequency
  drvout_ok_ghz   the driver output drops no pulse up to this frequency
  top_ratio       div8_ok_ghz over this corner's top frequency (4.2, 5.6 or 7.5 GHz); the sweep ends
                  at 1.1 x the top, so 1.1 is the largest figure it can show
An item that cannot be measured prints no figure, says why on stderr, and the script exits non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamutphase import measure as m  # noqa: E402


def load(path):
    with open(path) as f:
        names = [n[2:-1] if n.startswith("v(") else n for n in f.readline().split()]
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: raw[:, i] for i, n in enumerate(names)}


def top_frequency(vdd):
    """The corner's top, as the deck chooses it from the supply."""
    return 7.5e9 if vdd > 1.25 else (5.6e9 if vdd > 1.15 else 4.2e9)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = load(run_dir / "seltop.dat")
    t, mid = d["time"], vdd / 2
    dv = m.need(m.crossings(t, d["div8"], mid, "rise"), 6, "div8 rising edges")
    # the first window starts after the prescaler has left its reset (two div8 periods in)
    dv = dv[2:]
    edges = {n: m.crossings(t, d[n], mid, "rise") for n in ("ph6", "pre", "osel", "out")}
    counts = {n: np.array([np.sum((e > a) & (e <= b)) for a, b in zip(dv[:-1], dv[1:])]) for n, e in edges.items()}
    freq = 8.0 / np.diff(dv)
    m.need(freq, 4, "div8 windows")

    def ok_up_to(nodes):
        good = np.ones(freq.size, dtype=bool)
        for n in nodes:
            good &= counts[n] == 8
        if not good[0]:
            raise m.MeasureError(f"{'/'.join(nodes)} miscount already at {freq[0] / 1e9:.2f} GHz")
        bad = np.nonzero(~good)[0]
        return float(freq[bad[0] - 1] if bad.size else freq[-1])

    failed = []
    for name, nodes in (("div8_ok_ghz", ("ph6", "pre")), ("selout_ok_ghz", ("ph6", "osel")),
                        ("drvout_ok_ghz", ("ph6", "out"))):
        try:
            f = ok_up_to(nodes)
        except m.MeasureError as e:
            print(f"seltop_post: no {name}: {e}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{name} = {f / 1e9:.4f}")
        if name == "div8_ok_ghz":
            print(f"top_ratio = {f / top_frequency(vdd):.4f}")
    if failed:
        sys.exit(f"seltop_post: {len(failed)} figures not measured")


if __name__ == "__main__":
    main()
