#!/usr/bin/env python3
"""carrier: the calibration search and the locked runs of the whole circuit, in one ngspice session.

One session a corner or mismatch sample, on the whole gamutphase, so the ring that locks is the ring
the code was searched on (review finding F1):
1. Wake for calibration: en rises one clock-to-output after refclk edge 1 with inj_en = 0 (injgen
   must still release the ring), fine = 16, sel = 3 (a select other than the reset value, so the
   search also shows the selector and prescaler waking on a changed select, F14: out must follow
   ph[3] as closely as it follows ph[0] at sel = 0 in the locked run).
2. The search of architecture section 3 (gamutphase/search.py), once taking floor(x) and once
   ceil(x) at every trial, with the code changed while the ring runs, one clock-to-output after a
   refclk edge, as the logic changes it; a trial is settling plus ten ring cycles (FreeRunning).
   Every interval between div8 edges in a trial's settled stretch (from its settled window to the
   next code change, where the logic would count) must hold exactly eight ring cycles.
3. For each distinct end code, worst |e| first: sleep (en = 0 for SLEEP_REFS reference periods, the
   logic sets the code, inj_en = 1 and sel = 0), the ring checked at rest, then a wake from rest. The
   worst code holds sel = 0 to 100 ns after en (wake and lock), the other to 64 ns; then sel = 0..7
   for two reference periods each, measured over the second. Each code's run prints lock_ppm over the
   16 reference periods before its sweep; a run with lock_ppm over 100 gives no phase or duty figure,
   and says why (F2).
Prints, in the units of the locked rows: lock_ppm swing_pct phase_dev_deg duty_pct (eight a run)
wake_ns power_mw; for each simulated code: code, freq_err_pct, vring_v, the grid deviation at ph_r,
at ph and at out (dev_phr_deg, dev_ph_deg, dev_out_deg: where a sample's error arises); the cost.
Run it through signoff (`signoff sim signoff/gamutphase.toml carrier --corner tt`).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamutphase import chip as ch  # noqa: E402
from gamutphase import fixture as fx  # noqa: E402
from gamutphase import measure as m  # noqa: E402
from gamutphase import runner  # noqa: E402
from gamutphase import search  # noqa: E402

STEP_PS = 10                # maximum time step (ps): see the design notes on accuracy against 5 ps
HOLD_NS = 100.0             # worst code: sel = 0 from en to here (wake and lock)
SECOND_HOLD_NS = 64.0       # the other code: past the 60 ns wake limit, for its lock, phase and duty
SEARCH_SEL = 3              # sel while calibrating
SLEEP_REFS = 4              # reference periods of sleep before each locked run
REST_V = 0.05               # no ring node moves more than this in a sleep's last period: at rest
LOCK_MAX_PPM = 100          # the function row's limit: a run over it is not locked (F2)
PH = [f"v(xdut.ph{k})" for k in range(8)]
PHR = [f"v(xdut.xcore.phr{k})" for k in range(8)]
VRING = "v(xdut.xcore.xring.vring)"
EN = "v(xdut.en_d)"


def en_offset():
    """make wake-sweep moves en across one reference period in 8 steps (signoff sim --at en_step=K)."""
    step = float(os.environ.get("SIGNOFF_EN_STEP", "0"))
    if not (step == int(step) and 0 <= step <= 7):
        raise runner.RunError(f"en_step is a whole number from 0 to 7, not {step}")
    return step * fx.T_REF / 8


def node_phase(data, name, refs, periods, level=None):
    """Phase (deg) of a node's fundamental: the circular mean of carrier_phase over the given
    reference periods; a ring node (0..vring) at the middle of its own swing."""
    t, v = data[name]
    if level is None:
        seg = v[(t >= refs[periods[0]]) & (t <= refs[periods[-1] + 1])]
        level = 0.5 * (seg.max() + seg.min())
    return m.circular_mean([m.carrier_phase(t, v, level, refs, i) for i in periods])


def locked_run(chip, code, hold_ns, found):
    """Sleep, then wake at this code with inj_en = 1 and sel = 0; the figures of one end code."""
    vdd, mid = chip.vdd, chip.vdd / 2
    i_sleep = fx.edge_after(chip.now)
    chip.set(fx.logic_time(i_sleep), en=0, injen=1, **fx.levels(code=code, sel=0))
    i_wake = i_sleep + SLEEP_REFS
    t_en_nominal = fx.logic_time(i_wake) + en_offset()
    chip.run_to(t_en_nominal)
    # at rest: no ring node (nor vring) moves by REST_V in the last reference period of the sleep
    for name, (t, v) in chip.data([VRING, *PHR]).items():
        late = v[t >= t_en_nominal - fx.T_REF]
        if late.max() - late.min() > REST_V:
            raise m.MeasureError(f"code {code}: {name} still moves by {late.max() - late.min():.3f} V after "
                                 f"{SLEEP_REFS} reference periods of sleep: the ring is not at rest")
    chip.set(t_en_nominal, en=1)
    i_sweep = math.ceil((t_en_nominal + hold_ns * 1e-9 - fx.REF_DELAY) / fx.T_REF)
    for k in range(1, 8):
        chip.set(fx.logic_time(i_sweep + 2 * k), **fx.levels(sel=k))
    stop = fx.ref_edge(i_sweep + 16) + 0.3e-9
    chip.run_to(stop)
    data = chip.data()
    refs = m.crossings(*data["v(refclk)"], mid, "rise")
    m.need(refs, i_sweep + 17, "refclk")
    t_en = m.crossings(*data[EN], mid, "rise")
    t_en = m.need(t_en[t_en > fx.logic_time(i_wake) - 0.1e-9], 1, "en at the wake")[0]
    sweep = refs[i_sweep]
    run = {"code": code}

    def figure(name, compute):
        """A figure the circuit may fail to show (no lock, a dead node): left out, with the reason."""
        try:
            run[name] = compute()
        except m.MeasureError as error:
            print(f"carrier: code {code}: {name} not measured: {error}", file=sys.stderr)

    edges = [m.crossings(*data[name], mid, "rise") for name in PH]
    out_edges = m.crossings(*data["v(out)"], mid, "rise")
    out_edges = out_edges[out_edges > t_en]
    figure("wake_ns", lambda: 1e9 * m.wake(t_en, edges, refs, refs[i_sweep - 8], sweep))
    figure("lock", lambda: m.lock_ppm(out_edges, refs, sweep))
    i0 = run["lock"][1] if "lock" in run else i_sweep - 16
    window = (refs[i0], refs[i0 + 16])
    if "lock" in run:
        run["lock_ppm"] = run.pop("lock")[0]
    figure("swing_pct", lambda: m.swing_pct(*data["v(out)"], vdd, *window))
    ti, current = data["vdut#branch"]
    keep = (ti >= window[0]) & (ti <= window[1])
    run["power_mw"] = -np.trapezoid(current[keep], ti[keep]) / (window[1] - window[0]) * vdd * 1e3
    tv, vring = data[VRING]
    run["vring_v"] = float(vring[(tv >= window[0]) & (tv <= window[1])].mean())
    if run.get("lock_ppm", math.inf) > LOCK_MAX_PPM:
        print(f"carrier: code {code}: no phase or duty figure: lock_ppm is "
              f"{run.get('lock_ppm', 'not measured')} over the 16 periods before the sweep (not locked)", file=sys.stderr)
        return run
    # the F14 reference: how far out lags ph0 at sel = 0, only where the ring is locked
    figure("sel0_lag_deg", lambda: ch.lag_deg(out_edges, edges[0], *window))
    steady = list(range(i_sweep - 8, i_sweep))
    figure("phases", lambda: [m.carrier_phase(*data["v(out)"], mid, refs, i_sweep + 2 * k + 1) for k in range(8)])
    if "phases" in run:
        run["phase_dev_deg"] = m.phase_dev(run["phases"])
    figure("duty_pct", lambda: [m.duty(*data[name], mid, refs[i_sweep - 8], sweep) for name in PH])
    figure("dev_phr_deg", lambda: m.phase_dev([node_phase(data, name, refs, steady) for name in PHR]))
    figure("dev_ph_deg", lambda: m.phase_dev([node_phase(data, name, refs, steady, mid) for name in PH]))
    return run


def main():
    session = runner.Session()
    vdd = session.vdd
    start = fx.levels(code=128, sel=SEARCH_SEL, en=0, injen=0)
    # the longest session: wake and 15 trials of up to 12 ns, two sleeps and two locked runs
    tstop = 15 * 12e-9 + 2 * (SLEEP_REFS + 20) * fx.T_REF + 2 * HOLD_NS * 1e-9 + 40e-9
    vectors = ["v(out)", EN, *PH, *PHR, VRING, "vdut#branch"]
    chip = ch.Chip(session, "carrier", vectors, tstop, STEP_PS, start)
    try:
        t_en = fx.logic_time(1)
        chip.set(t_en, en=1)
        t_run = ch.run_time(chip, t_en)
        ring = ch.FreeRunning(chip, 128, t_run)
        codes = search.end_codes(ring, fx.F_REF)
        search_end = chip.now
        # F14: the selector woke on sel = 3 (its flops reset to 0 in sleep): out must follow ph[3].
        # Taken over the last trial's settled stretch, whose code is next to the carrier, so that
        # the lag in degrees compares with the locked run's (the path's delay is nearly fixed in ps).
        found = chip.data(["v(out)", PH[SEARCH_SEL]])
        last_start, last_stop = ring.settled(search_end)[-1]
        wake_lag = ch.lag_deg(m.crossings(*found["v(out)"], vdd / 2, "rise"),
                              m.crossings(*found[PH[SEARCH_SEL]], vdd / 2, "rise"), last_start, last_stop)
        try:
            bad, checked = ch.div8_miscounts(chip.data([*ch.RING, "v(div8)"]), ring.settled(search_end), vdd)
        except m.MeasureError as error:
            bad, checked = str(error), 0
        runs = []
        for code in codes:
            runs.append(locked_run(chip, code, HOLD_NS if code == codes[0] else SECOND_HOLD_NS, {}))
        sim_ns = chip.now * 1e9
    finally:
        cpu_s = chip.close()
    for run in runs:
        code = run["code"]
        print(f"code = {code}")
        print(f"freq_err_pct = {search.freq_error(ring(code), fx.F_REF) * 100:.4f}")
        print(f"vring_v = {run['vring_v']:.4f}")
        for name in ("lock_ppm", "swing_pct", "phase_dev_deg", "dev_phr_deg", "dev_ph_deg"):
            if name in run:
                print(f"{name} = {run[name]:.4f}")
        if "phase_dev_deg" in run:
            print(f"dev_out_deg = {run['phase_dev_deg']:.4f}")
        for k, phase in enumerate(run.get("phases", [])):
            print(f"phase_sel{k}_deg = {phase:.3f}")
        for value in run.get("duty_pct", []):
            print(f"duty_pct = {value:.3f}")
    # wake from the worst code's run, which holds sel = 0 for 100 ns; power from the same run
    if "wake_ns" in runs[0]:
        print(f"wake_ns = {runs[0]['wake_ns']:.3f}")
    if len(runs) > 1 and "wake_ns" in runs[1]:
        print(f"wake_second_ns = {runs[1]['wake_ns']:.3f}")
    print(f"power_mw = {runs[0]['power_mw']:.3f}")
    print(f"search_trials = {len(ring.cache)}")
    print(f"sel_wake_lag_deg = {wake_lag:.2f}")
    # F14's reference lag from the worst code's run, or the other's where only that one locked
    reference = next((run["sel0_lag_deg"] for run in runs if "sel0_lag_deg" in run), None)
    if reference is not None:
        print(f"sel0_lag_deg = {reference:.2f}")
    print(f"search_ns = {(search_end - t_en) * 1e9:.1f}")
    print(f"div8_intervals_checked = {checked}")
    if not isinstance(bad, str):
        print(f"div8_miscounts = {bad}")
    print(f"simulated_ns = {sim_ns:.1f}")
    print(f"cost_cpu_min = {cpu_s / 60:.2f}")
    print(f"cost_cpu_s_per_ns = {cpu_s / sim_ns:.3f}")
    if reference is None:
        raise m.MeasureError(f"the select after the wake on sel = {SEARCH_SEL} cannot be checked: no locked run "
                             "gives out's lag behind ph0 at sel = 0")
    if abs(float(m.wrap180(wake_lag - reference))) > 22.5:
        raise m.MeasureError(f"after the wake on sel = {SEARCH_SEL}, out lags ph{SEARCH_SEL} by {wake_lag:.1f} deg, "
                             f"against {reference:.1f} deg behind ph0 at sel = 0: it follows another phase")
    if isinstance(bad, str):
        raise m.MeasureError(f"div8 during the search: {bad}")
    if bad:
        raise m.MeasureError(f"div8 miscounted {bad} of {checked} intervals during the search: the calibration would count wrong")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, m.MeasureError, search.SearchError, ValueError) as error:
        print(f"carrier: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
