#!/usr/bin/env python3
"""Figures of the top-frequency bench (benches/seltop.sp), from the seltop.dat its run wrote.

The eight inputs hold 2.0 GHz for 6 ns, then sweep up in frequency; checks start at 5 ns. A node keeps up while each of its rising edges follows the
matching rising edge of the selected input ph0 by a steady lag: a dropped or extra pulse moves the
lag by a whole period. div8 must in addition show exactly eight pre rising edges per period. Each
figure is the input frequency (from ph0's own period) at the last edge before the first slip:
  div8_ok_ghz     pre keeps up with ph0 and every div8 period holds eight pre edges
  selout_ok_ghz   phsel.out keeps up
  drvout_ok_ghz   the driver output keeps up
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


def keeps_up(ref, node, after):
    """Frequency of ref at its last edge before node's edges stop following it one for one."""
    ref = m.need(ref[ref > after], 8, "input edges")
    node = m.need(node[node > ref[0]], 8, "output edges")
    period = np.diff(ref)
    n = min(ref.size, node.size)
    lag = node[:n] - ref[:n]
    slip = np.nonzero(np.abs(np.diff(lag)) > 0.5 * period[: n - 1])[0]
    last = slip[0] if slip.size else n - 2
    if last < 4:
        raise m.MeasureError("the output does not follow the input from the start of the sweep")
    return float(1.0 / period[last])


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = load(run_dir / "seltop.dat")
    t, mid = d["time"], vdd / 2
    edges = {n: m.crossings(t, d[n], mid, "rise") for n in ("ph0", "pre", "osel", "out", "div8")}
    after = 5.0e-9        # the first prescaler periods after en are not counted; the sweep starts at 6 ns
    failed = []

    def div8_ok():
        """div8 must rise once every eight pre edges: each div8 edge follows every eighth pre edge by
        the divider's own delay, steady up to a slowly drifting part; a miscount moves it by a pre
        period (a count of pre edges between div8 edges would miss-count as the delay slides)."""
        f_pre = keeps_up(edges["ph0"], edges["pre"], after)
        pre = edges["pre"][edges["pre"] > after]
        dv = m.need(edges["div8"][edges["div8"] > pre[0]], 6, "div8 rising edges")
        best = None
        for o in range(8):
            seq = pre[o::8]
            n = min(seq.size, dv.size)
            lag = dv[:n] - seq[:n]
            if np.all(lag[:3] > 0) and (best is None or np.median(lag[:3]) < best[0]):
                best = (float(np.median(lag[:3])), o)
        if best is None:
            raise m.MeasureError("div8 does not follow pre from the start")
        seq = pre[best[1]::8]
        n = min(seq.size, dv.size)
        lag = dv[:n] - seq[:n]
        period = np.diff(pre)[best[1]::8][: n - 1]
        slip = np.nonzero(np.abs(np.diff(lag)) > 0.5 * period[: n - 1])[0]
        if slip.size == 0:
            return f_pre
        ph = edges["ph0"][edges["ph0"] <= seq[slip[0]]]
        return min(f_pre, 1.0 / float(np.diff(ph[-2:])[0]))

    for name, fn in (("div8_ok_ghz", div8_ok),
                     ("selout_ok_ghz", lambda: keeps_up(edges["ph0"], edges["osel"], after)),
                     ("drvout_ok_ghz", lambda: keeps_up(edges["ph0"], edges["out"], after))):
        try:
            f = fn()
        except (m.MeasureError, IndexError) as e:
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
