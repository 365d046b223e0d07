#!/usr/bin/env python3
"""ring_lock: lock range of the ring with injgen and its injection switch, detuned both ways.

The same ring, injgen, loads and pins as ring_range (two dcc_buf input stand-ins on every ph_r).
Per corner:
  find        the code stepped over 0, 32, .. 224, 255 (inj_en = 0): the code c nearest 3.5 GHz.
  free        c from rest with inj_en = 0: its free-running frequency f0 (mean over 10 cycles after
              3 ns from the ring's release).
  lock_m/0/p  c from rest with inj_en = 1 and refclk at f_ref = f0 (1 + e) / 8 for e = -DETUNE, 0,
              +DETUNE (the injection detuned from the free-running ring both ways), N_REF reference
              periods long. Each run starts from en, so it also shows the wake: the phase of ph_r[0]
              in each reference period (measure.carrier_phase at its mid-swing) against its value
              over the last 4 periods, written to wake_<run>.csv in the run folder.
A run is locked when, over its last 8 reference periods, the phase of ph_r[0] moves by under
1 degree a period (a slipping ring moves by 2880 e degrees a period) and the eight ph_r sit 45 +/-
10 degrees apart in order (not the 135-degree, common-mode or a faster mode: its carrier is then
8 f_ref by construction). At e = 0 the injection disturbance is the deviation of ph_r[0] and ph_r[4]
from the best-fit 45-degree grid of the eight ph_r phases (measure.grid_deviation), circular mean
over the last 8 periods.
Prints lock_minus, lock_zero, lock_plus (1 locked, 0 not), detune_pct, inj_dist_deg,
wake_<run>_ns (last period more than 5 degrees from the final phase, from en), f_free_ghz.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamutphase import fixture as fx  # noqa: E402
from gamutphase import measure as m  # noqa: E402
from gamutphase import runner  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring_range as rr  # noqa: E402

DETUNE = 0.02
N_REF = 34               # reference periods a locked run lasts (about 78 ns at 3.5 GHz)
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


def locked_run(session, name, code, t_ref):
    stop = fx.REF_DELAY + N_REF * t_ref
    body, en_at = locked_deck(session.vdd, code, t_ref, 1, stop)
    data = session.run(name, body, rr.PHR + ["v(refclk)", "i(vdut)", "i(vinjd)"], stop * 1e9)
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
    return locked, in_mode, float(np.max(drift)), spacing, last, wake, power


def main():
    session = runner.Session()
    coarse = [0, 32, 64, 96, 128, 160, 192, 224, 255]
    result, _ = rr.stepped(session, "find", coarse, [fx.FINE_MID] * len(coarse), 10)
    codes = np.array([c for c, _, _ in result])
    values = np.array([f for _, _, f in result])
    if not (np.all(np.diff(values) > 0) and values[0] <= CARRIER <= values[-1]):
        raise m.MeasureError("3.5 GHz is not inside a monotonic free-running range at this corner")
    code = int(round(np.interp(CARRIER, values, codes)))
    _, f_free, _, _, _ = rr.from_rest(session, code)
    print(f"lock_code = {code}")
    print(f"f_free_ghz = {f_free / 1e9:.5f}")
    print(f"detune_pct = {100 * DETUNE:.2f}")
    failures = []
    for tag, e in (("minus", -DETUNE), ("zero", 0.0), ("plus", DETUNE)):
        t_ref = 8.0 / (f_free * (1.0 + e))
        try:
            locked, in_mode, drift, spacing, last, wake, power = locked_run(session, f"lock_{tag}", code, t_ref)
        except m.MeasureError as error:
            failures.append(f"e = {e:+.3f}: {error}")
            continue
        print(f"lock_{tag} = {int(locked)}")
        print(f"drift_{tag}_deg = {drift:.3f}")
        print(f"spacing_{tag}_min_deg = {float(np.min(spacing)):.2f}")
        print(f"spacing_{tag}_max_deg = {float(np.max(spacing)):.2f}")
        print(f"wake_{tag}_ns = {wake * 1e9:.2f}")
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
