#!/usr/bin/env python3
"""ring_lock: lock range of the ring with injgen and its injection switch, detuned both ways.

The same ring, injgen, loads and pins as ring_range (two dcc_buf input stand-ins on every ph_r).
Per corner:
  find        the code stepped over 0, 32, .. 224, 255 (inj_en = 0): the code c nearest 3.5 GHz.
  free        c from en with inj_en = 0, as long as a locked run: its free-running frequency f0 is
              the mean over the last 8 reference periods (the same window as the lock figures, with
              vring and the bias settled; 3 ns after the release read up to 0.4 % off, R21).
  lock_<e>    c from rest with inj_en = 1 and refclk at f_ref = f0 (1 + e) / 8 for e = -2, -1, 0, +1,
              +2 % (the injection detuned from the free-running ring both ways; inj_en also sets the
              bank's pre-shift, so this is the calibrated code as the circuit uses it), N_REF
              reference periods long. Each run starts from en, so it also shows the wake: the phase of
              ph_r[0] in each reference period (measure.carrier_phase at its mid-swing) against its
              value over the last 4 periods, written to wake_<run>.csv in the run folder.
A run is locked when, over its last 8 reference periods, the phase of ph_r[0] moves by under
1 degree a period (a slipping ring moves by 2880 e degrees a period) and the eight ph_r sit 45 +/-
10 degrees apart in order (not the 135-degree, common-mode or a faster mode: its carrier is then
8 f_ref by construction). At e = 0 the injection disturbance is the deviation of ph_r[0] and ph_r[4]
from the best-fit 45-degree grid of the eight ph_r phases (measure.grid_deviation), circular mean
over the last 8 periods.
Prints lock_<e> (1 locked, 0 not; e as minus2, minus1, zero, plus1, plus2), drift_<e>_deg,
spacing_<e>_min/max_deg, wake_<e>_ns (last period more than 5 degrees from the final phase, from en),
pulse_<e>_ps (inj_p's last pulse at half of vring), inj_dist_deg and grid_dev_max_deg at e = 0,
power_ring_mw, power_injgen_mw, f_free_ghz, lock_code, cost_cpu_s_per_ns.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamutphase import fixture as fx  # noqa: E402
from gamutphase import measure as m  # noqa: E402
from gamutphase import runner  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_range as rr  # noqa: E402

# detunings run, from the must (+/-1 %) to the budget (+/-2 %); RING_LOCK_DETUNE="-1,0,1" (in %)
# runs a subset and RING_LOCK_CODE=c skips the code search, while working on one corner
DETUNES = [float(x) / 100 for x in os.environ.get("RING_LOCK_DETUNE", "-2,-1,0,1,2").split(",")]
N_REF = 28               # reference periods a locked run lasts (64 ns: wake target 35 ns, then 8 periods)
CARRIER = 8 * fx.F_REF


def refclk(vdd, t_ref):
    high = t_ref / 2 - fx.EDGE
    return (f"vref refsrc 0 pulse(0 {vdd} {fx.REF_DELAY:.6e} {fx.EDGE:.3e} {fx.EDGE:.3e} {high:.6e} {t_ref:.6e})\n"
            "rref refsrc refclk 50\n")


def locked_deck(vdd, code, t_ref, inj_en, stop):
    en_at = fx.REF_DELAY + t_ref + fx.CLK_Q
    return (rr.RING.replace("{vdd}", str(vdd)) + fx.supplies(vdd) + refclk(vdd, t_ref) + fx.logic_pin("en", vdd, 0, [(en_at, 1)])
            + fx.logic_pin("injen", vdd, inj_en) + rr.bits("c", 8, [(0, code)], vdd)
            + rr.bits("f", 5, [(0, fx.FINE_MID)], vdd) + fx.tran(rr.STEP_PS, stop)), en_at


def phases(data, names, ref_edges, first, last, strict=True):
    """carrier_phase of each node in reference periods first..last-1 (rows: periods). With strict
    False a period whose pulses cannot be counted (the ring not yet running) gives NaN."""
    rows = []
    for i in range(first, last):
        row = []
        for name in names:
            t, v = data[name]
            late = v[t > t[-1] - 5e-9]
            try:
                row.append(m.carrier_phase(t, v, 0.5 * (late.max() + late.min()), ref_edges, i))
            except m.MeasureError:
                if strict:
                    raise
                row.append(np.nan)
        rows.append(row)
    return np.array(rows)


def free_run(session, code):
    """The ring at a code with inj_en = 0 for N_REF reference periods: f over the last 8 of them."""
    t_ref = fx.T_REF
    stop = fx.REF_DELAY + N_REF * t_ref
    body, _ = locked_deck(session.vdd, code, t_ref, 0, stop)
    data = session.run("free", body, [rr.PHR[0]], stop * 1e9)
    t, v = data[rr.PHR[0]]
    start = stop - 8 * t_ref
    edges = rr.mid_edges(t, v, start, stop)
    m.need(edges, 20, "free-running edges over the last 8 reference periods")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pulse_width(data, vring_level):
    """Width of the last injection pulse on inj_p at half of vring (its swing), s."""
    t, v = data["v(inj_p)"]
    up = m.crossings(t, v, vring_level / 2, "rise")
    down = m.crossings(t, v, vring_level / 2, "fall")
    if len(up) < 2 or len(down) < 2:
        return float("nan")
    last = up[-1] if down[-1] > up[-1] else up[-2]
    after = down[down > last]
    return float(after[0] - last) if after.size else float("nan")


def locked_run(session, name, code, t_ref):
    stop = fx.REF_DELAY + N_REF * t_ref
    body, en_at = locked_deck(session.vdd, code, t_ref, 1, stop)
    data = session.run(name, body, rr.PHR + ["v(refclk)", "i(vdut)", "i(vinjd)", "v(inj_p)", "v(vring)"], stop * 1e9)
    tv, vr = data["v(vring)"]
    width = pulse_width(data, float(np.mean(vr[tv > stop - 4e-9])))
    ref = m.crossings(*data["v(refclk)"], session.vdd / 2, "rise")
    n = len(ref) - 2                  # periods whose pulses (and one cycle beyond) are in the record
    last = phases(data, rr.PHR, ref, n - 8, n)          # last 8 such periods, all eight nodes
    drift = np.abs(m.wrap180(np.diff(last[:, 0])))
    spacing = m.wrap180(np.diff(np.concatenate([last[-1], [last[-1][0] + 360.0]])))
    in_mode = bool(np.all((spacing >= 35.0) & (spacing <= 55.0)))
    locked = bool(np.all(drift < 1.0)) and in_mode
    # wake: ph_r[0] in every period from the ring's release on, against its final phase
    start = int(np.searchsorted(ref, en_at)) + 3
    track = phases(data, rr.PHR[:1], ref, start, n, strict=False)[:, 0]
    final = m.circular_mean(track[-4:])
    error = np.abs(m.wrap180(track - final))
    late = np.nonzero(~(error <= 5.0))[0]
    wake = (ref[start + late[-1] + 1] - en_at) if late.size else (ref[start] - en_at)
    np.savetxt(session.folder / f"wake_{name}.csv",
               np.column_stack([(ref[start:n] - en_at) * 1e9, m.wrap180(track - final)]),
               delimiter=",", header="t_from_en_ns,phase_error_deg", comments="")
    t, i_ring = data["i(vdut)"]
    _, i_inj = data["i(vinjd)"]
    window = t >= ref[n - 8]
    power = (-session.vdd * float(np.mean(i_ring[window])), -session.vdd * float(np.mean(i_inj[window])))
    return locked, in_mode, float(np.max(drift)), spacing, last, wake, power, width


def main():
    session = runner.Session()
    if os.environ.get("RING_LOCK_CODE"):
        code = int(os.environ["RING_LOCK_CODE"])
    else:
        coarse = [0, 32, 64, 96, 128, 160, 192, 224, 255]
        result, _ = rr.stepped(session, "find", coarse, [fx.FINE_MID] * len(coarse), 10)
        codes = np.array([c for c, _, _ in result])
        values = np.array([f for _, _, f in result])
        if not (np.all(np.diff(values) > 0) and values[0] <= CARRIER <= values[-1]):
            raise m.MeasureError("3.5 GHz is not inside a monotonic free-running range at this corner")
        code = int(round(np.interp(CARRIER, values, codes)))
    f_free = free_run(session, code)
    print(f"lock_code = {code}")
    print(f"f_free_ghz = {f_free / 1e9:.5f}")
    failures = []
    for e in DETUNES:
        tag = "zero" if e == 0 else f"{'minus' if e < 0 else 'plus'}{abs(e) * 100:g}".replace(".", "p")
        t_ref = 8.0 / (f_free * (1.0 + e))
        try:
            locked, in_mode, drift, spacing, last, wake, power, width = locked_run(session, f"lock_{tag}", code, t_ref)
        except m.MeasureError as error:
            failures.append(f"e = {e:+.3f}: {error}")
            continue
        print(f"lock_{tag} = {int(locked)}")
        print(f"drift_{tag}_deg = {drift:.3f}")
        print(f"spacing_{tag}_min_deg = {float(np.min(spacing)):.2f}")
        print(f"spacing_{tag}_max_deg = {float(np.max(spacing)):.2f}")
        print(f"wake_{tag}_ns = {wake * 1e9:.2f}")
        print(f"pulse_{tag}_ps = {width * 1e12:.1f}")
        if tag == "zero":
            dev = m.grid_deviation(np.array([m.circular_mean(last[:, k]) for k in range(8)]))
            print(f"inj_dist_deg = {max(abs(dev[0]), abs(dev[4])):.3f}")
            print(f"grid_dev_max_deg = {float(np.max(np.abs(dev))):.3f}")
            print(f"power_ring_mw = {power[0] * 1e3:.3f}")
            print(f"power_injgen_mw = {power[1] * 1e3:.3f}")
        if not locked:
            failures.append(f"e = {e:+.3f}: {'not locked' if in_mode else 'not in the 45-degree mode'}")
    print(f"cost_cpu_s_per_ns = {session.cost():.3f}")
    if failures:
        raise m.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, m.MeasureError) as error:
        print(f"ring_lock: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
