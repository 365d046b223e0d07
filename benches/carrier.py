#!/usr/bin/env python3
"""carrier: the calibration search on the transistors, then the locked run of the whole circuit.

1. The search of architecture section 3 runs on the free-running core with its selector load
   (inj_en = 0: no injection), once taking floor(x) and once ceil(x) at every trial; trials are
   shared between the two searches. Both end codes are kept, worst |e| first.
2. For each end code (one, or two where they differ) gamutphase runs from rest: en rises one
   clock-to-output after a refclk edge, sel = 0 is held to 100 ns after en (wake and lock), then
   sel = 0..7 for two reference periods each, measured over the second. The other end code's run
   holds sel = 0 for 64 ns only (past the 60 ns wake limit): it gives phase and duty, the first
   gives wake and lock as well.
Prints, in the units of the locked rows: lock_ppm swing_pct phase_dev_deg duty_pct (eight a
run) wake_ns power_mw, and code freq_err_pct vring_v for each simulated code. Run it through
signoff (`signoff sim signoff/gamutphase.toml carrier --corner tt`).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamutphase import fixture as fx  # noqa: E402
from gamutphase import measure as m  # noqa: E402
from gamutphase import runner  # noqa: E402
from gamutphase import search  # noqa: E402
from gamutphase.freerun import FreeRunning  # noqa: E402

STEP_PS = 5                 # 0.1 % period error on a ring against a 1 ps step, checked at tt
HOLD_NS = 100.0             # sel = 0 from en to here: wake and lock
SECOND_HOLD_NS = 64.0       # a second end code is simulated for phase and duty only (wake <= 60 ns)
PH = [f"v(xdut.ph{k})" for k in range(8)]
VRING = "v(xdut.xcore.xring.vring)"


def en_offset():
    """make wake-sweep moves en across one reference period in 8 steps (signoff sim --at en_step=K)."""
    step = float(os.environ.get("SIGNOFF_EN_STEP", "0"))
    if not (step == int(step) and 0 <= step <= 7):
        raise runner.RunError(f"en_step is a whole number from 0 to 7, not {step}")
    return step * fx.T_REF / 8


def locked_body(code, vdd, i_en, i_sweep, stop):
    sel_changes = [(fx.ref_edge(i_sweep + 2 * k) + fx.CLK_Q, k) for k in range(1, 8)]
    pins = fx.logic_pin("en", vdd, 0, [(fx.ref_edge(i_en) + fx.CLK_Q + en_offset(), 1)]) + fx.logic_pin("injen", vdd, 1)
    for bit in range(3):
        pins += fx.logic_pin(f"s{bit}", vdd, 0, [(when, (k >> bit) & 1) for when, k in sel_changes
                                                  if ((k >> bit) & 1) != ((k - 1) >> bit) & 1])
    return (fx.WHOLE + fx.supplies(vdd) + fx.refclk(vdd) + pins
            + fx.static_levels(vdd) + fx.static_bits("c", code, 8) + fx.static_bits("f", fx.FINE_MID, 5)
            + fx.TOP + fx.pa_load("out") + fx.tran(STEP_PS, stop))


def locked_run(session, code, hold_ns):
    vdd, mid = session.vdd, session.vdd / 2
    i_en = 1
    t_en_nominal = fx.ref_edge(i_en) + fx.CLK_Q
    i_sweep = math.ceil((t_en_nominal + hold_ns * 1e-9 - fx.REF_DELAY) / fx.T_REF)
    stop = fx.ref_edge(i_sweep + 16) + 0.3e-9
    vectors = ["v(refclk)", "v(en)", "v(out)", *PH, VRING, "vdut#branch"]
    data = session.run(f"locked{code:03d}", locked_body(code, vdd, i_en, i_sweep, stop), vectors, stop * 1e9)
    refs = m.crossings(*data["v(refclk)"], mid, "rise")
    m.need(refs, i_sweep + 17, "refclk")
    t_en = m.need(m.crossings(*data["v(en)"], mid, "rise"), 1, "en")[0]
    sweep = refs[i_sweep]
    found = {}

    def figure(name, compute):
        """A figure the circuit may fail to show (no lock, a dead node): then it is left out, with the reason."""
        try:
            found[name] = compute()
        except m.MeasureError as error:
            print(f"carrier: code {code}: {name} not measured: {error}", file=sys.stderr)

    edges = [m.crossings(*data[name], mid, "rise") for name in PH]
    out_edges = m.crossings(*data["v(out)"], mid, "rise")
    figure("wake_ns", lambda: 1e9 * m.wake(t_en, edges, refs, refs[i_sweep - 8], sweep))
    figure("lock", lambda: m.lock_ppm(out_edges, refs, sweep))
    # the lock window: 16 reference periods inside the sel = 0 stretch (the last 16 before the sweep
    # where the lock figure found none)
    i0 = found["lock"][1] if "lock" in found else i_sweep - 16
    window = (refs[i0], refs[i0 + 16])
    if "lock" in found:
        found["lock_ppm"] = found.pop("lock")[0]
    figure("swing_pct", lambda: m.swing_pct(*data["v(out)"], vdd, *window))
    figure("phases", lambda: [m.carrier_phase(*data["v(out)"], mid, refs, i_sweep + 2 * k + 1) for k in range(8)])
    if "phases" in found:
        found["phase_dev_deg"] = m.phase_dev(found["phases"])
    figure("duty_pct", lambda: [m.duty(*data[name], mid, refs[i_sweep - 8], sweep) for name in PH])
    ti, current = data["vdut#branch"]
    keep = (ti >= window[0]) & (ti <= window[1])
    found["power_mw"] = -np.trapezoid(current[keep], ti[keep]) / (window[1] - window[0]) * vdd * 1e3
    tv, vring = data[VRING]
    keep = (tv >= window[0]) & (tv <= window[1])
    found["vring_v"] = float(vring[keep].mean())
    found["lock_start_ns"] = (window[0] - t_en) * 1e9
    return found


def main():
    session = runner.Session()
    ring = FreeRunning(session, STEP_PS)
    codes = search.end_codes(ring, fx.F_REF)
    core_cost = session.cost()
    cpu_before, ns_before = session.cpu_s, session.sim_ns
    runs = []
    for code in codes:
        result = locked_run(session, code, HOLD_NS if code == codes[0] else SECOND_HOLD_NS)
        runs.append(result)
        print(f"code = {code}")
        print(f"freq_err_pct = {search.freq_error(ring(code), fx.F_REF) * 100:.4f}")
        print(f"vring_v = {result['vring_v']:.4f}")
        print(f"lock_start_ns = {result['lock_start_ns']:.2f}")
        for k, phase in enumerate(result.get("phases", [])):
            print(f"phase_sel{k}_deg = {phase:.3f}")
        for value in result.get("duty_pct", []):
            print(f"duty_pct = {value:.3f}")
    # wake and lock from the run at the worst-|e| code, which holds sel = 0 for 100 ns; phase, duty,
    # swing and power: the worst over every end code. A figure a run could not show is left out.
    for name in ("lock_ppm", "wake_ns"):
        if name in runs[0]:
            print(f"{name} = {runs[0][name]:.3f}")
    for name, pick in (("swing_pct", min), ("phase_dev_deg", max), ("power_mw", max)):
        if all(name in result for result in runs):
            print(f"{name} = {pick(result[name] for result in runs):.3f}")
    print(f"search_trials = {len(ring.cache)}")
    print(f"cost_core_cpu_s_per_ns = {core_cost:.3f}")
    print(f"cost_locked_cpu_s_per_ns = {session.cost(cpu_before, ns_before):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, m.MeasureError, search.SearchError) as error:
        print(f"carrier: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
