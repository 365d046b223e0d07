#!/usr/bin/env python3
"""Figures of the phsel block bench (benches/phsel.sp), from the phsel.dat its run wrote.

Definitions are gamutphase/measure.py's: crossings at VDD/2, phase of a select = phasor mean of the
pulse centres of `out` over one whole reference period, deviation against the best-fit 45-degree
grid. The reference grid is the bench's own source timing, r0 + n tref. Prints name = value; an item
that cannot be measured prints no figure and says why on stderr, and the script then exits non-zero.

Figures (all at `out` = the driver output into the PA gate, unless named):
  skew_ps             spread (max - min) of the eight selects' deviations from the grid, in ps
  grid_dev_deg        largest |deviation| (measure.phase_dev), degrees
  duty_min_pct, duty_max_pct, duty_span_pct   duty of out over each select's period, and its spread
  swing_pct           (min high - max low) / VDD at out over the select-0 period
  sel_dev_deg         largest |deviation| of phsel's own output (before the driver)
  settle_cycles       worst, over the seven select changes, count of out pulses after the logic edge
                      until out stays within 0.5 deg of the new select's steady phase
  wake_err_deg        phase of out in the period after a sleep and a wake with sel changed to 5,
                      against select 5's phase in the sweep
  wake_cycles         out pulses after the wake's en edge until out stays within 0.5 deg of it
  div8_err            largest |pre edges per div8 period - 8| over the select-0 stretch after wake
  phsel_mw, driver_mw, prescaler_mw   supply power of each block over the sweep (periods 3 to 18)
  r7_spread_ps        worst, over the eight held selects, spread of the eight ph[k] rising edges
                      (against their sources' grid): the inputs' load must not depend on k
  r7_shift_ps         largest move of any ph[k] rising edge between held selects (the selected
                      input, the retiming and the decoder states must not change its load)
  sleep_phsel_ua, sleep_driver_ua, sleep_prescaler_ua   supply current with en = 0, inputs static
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamutphase import measure as m  # noqa: E402

FC = 3.5e9
T = 1.0 / FC
TREF = 8.0 * T
R0 = 0.5e-9
CQ = 0.15e-9


def load(path):
    with open(path) as f:
        names = [n[2:-1] if n.startswith("v(") else n for n in f.readline().split()]
    raw = np.loadtxt(path, skiprows=1, ndmin=2)
    if raw.shape[1] != len(names):
        raise m.MeasureError(f"{path}: {raw.shape[1]} columns for {len(names)} names")
    return {n: raw[:, i] for i, n in enumerate(names)}


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    mid = vdd / 2
    d = load(run_dir / "phsel.dat")
    t = d["time"]
    refs = R0 + np.arange(25) * TREF
    failed = []

    def item(name, fn):
        try:
            value = fn()
        except (m.MeasureError, KeyError, IndexError, ValueError) as e:
            print(f"phsel_post: no {name}: {e}", file=sys.stderr)
            failed.append(name)
            return None
        print(f"{name} = {value:.6g}")
        return value

    def phases(node):
        return np.array([m.carrier_phase(t, d[node], mid, refs, 3 + 2 * k) for k in range(8)])

    def out_dev():
        return m.grid_deviation(phases("out"))

    item("skew_ps", lambda: float(np.ptp(out_dev())) / 360.0 * T * 1e12)
    item("grid_dev_deg", lambda: m.phase_dev(phases("out")))
    item("sel_dev_deg", lambda: m.phase_dev(phases("osel")))
    duties = []

    def duty(k):
        if not duties:
            duties.extend(m.duty(t, d["out"], mid, refs[3 + 2 * j], refs[4 + 2 * j]) for j in range(8))
        return duties[k]

    item("duty_min_pct", lambda: min(duty(k) for k in range(8)))
    item("duty_max_pct", lambda: max(duty(k) for k in range(8)))
    item("duty_span_pct", lambda: max(duties) - min(duties) if duties else m.need([], 1, "duty"))
    item("swing_pct", lambda: m.swing_pct(t, d["out"], vdd, refs[3], refs[4]))

    def settle(edge_time, final_phase, stop):
        """Out pulses after edge_time until every later pulse centre is within 0.5 deg of final_phase."""
        centres = m.pulse_centres(t, d["out"], mid, edge_time, stop)
        m.need(centres, 10, "pulses after a select change")
        ang = 360.0 * (centres - R0) / T
        off = np.abs(m.wrap180(ang - (final_phase + 90.0)))
        bad = np.nonzero(off > 0.5)[0]
        return int(bad[-1] + 1) if bad.size else 0

    def settle_worst():
        ph = phases("out")
        worst = 0
        for k in range(1, 8):
            edge = R0 + CQ + (2 + 2 * k) * TREF
            worst = max(worst, settle(edge, ph[k], refs[4 + 2 * k]))
        return worst

    item("settle_cycles", settle_worst)

    def wake_phase():
        return m.carrier_phase(t, d["out"], mid, refs, 21)

    item("wake_err_deg", lambda: abs(float(m.wrap180(wake_phase() - phases("out")[5]))))
    item("wake_cycles", lambda: settle(R0 + CQ + 20 * TREF, phases("out")[5], refs[22]))

    def div8_err():
        # the select-0 stretch (en edge to the first select change) carries no phase switch; the
        # first div8 period after the reset is skipped; benches/seltop.sp sweeps the frequency
        pre = m.crossings(t, d["pre"], mid, "rise")
        dv = m.crossings(t, d["div8"], mid, "rise")
        dv = dv[(dv > R0 + CQ) & (dv <= R0 + CQ + 4 * TREF)][1:]
        errs = [abs(int(np.sum((pre > x) & (pre <= y))) - 8) for x, y in zip(dv[:-1], dv[1:])]
        m.need(errs, 2, "div8 periods in the select-0 stretch")
        return max(errs)

    item("div8_err", div8_err)

    def power(src):
        w = (t >= refs[3]) & (t <= refs[18])
        return -np.trapezoid(d[f"i({src})"][w], t[w]) / (t[w][-1] - t[w][0]) * vdd * 1e3

    item("phsel_mw", lambda: power("vps"))
    item("driver_mw", lambda: power("vdr"))
    item("prescaler_mw", lambda: power("vpr"))

    def ph_edges(k, period):
        """Mean offset (s) of ph[k] rising edges from their source grid over one reference period."""
        e = m.crossings(t, d[f"ph{k}"], mid, "rise")
        e = m.need(e[(e >= refs[period]) & (e < refs[period + 1])], 6, f"ph{k} edges")
        # the source of ph[k] falls at r0 + k T/8 + T/2 + n T; ph[k] rises after it
        ang = 360.0 * (e - R0 - k * T / 8 - T / 2) / T
        return m.circular_mean(ang) / 360.0 * T

    def r7():
        table = np.array([[ph_edges(k, 3 + 2 * s) for k in range(8)] for s in range(8)])
        spread = max(np.ptp(row) for row in table)
        shift = max(np.ptp(table[:, k]) for k in range(8))
        return spread, shift

    r7_cache = []

    def r7_item(i):
        if not r7_cache:
            r7_cache.extend(r7())
        return r7_cache[i] * 1e12

    item("r7_spread_ps", lambda: r7_item(0))
    item("r7_shift_ps", lambda: r7_item(1))

    def sleep(src):
        w = (t >= refs[24]) & (t <= refs[24] + 0.5 * TREF)
        m.need(t[w], 20, "samples in the sleep window")
        return -np.mean(d[f"i({src})"][w]) * 1e6

    item("sleep_phsel_ua", lambda: sleep("vps"))
    item("sleep_driver_ua", lambda: sleep("vdr"))
    item("sleep_prescaler_ua", lambda: sleep("vpr"))
    if failed:
        sys.exit(f"phsel_post: {len(failed)} figures not measured: {', '.join(failed)}")


if __name__ == "__main__":
    main()
