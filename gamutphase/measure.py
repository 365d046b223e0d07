"""Measurement definitions of gamutphase (architecture, section 4), as product code.

Every time is in seconds and every angle in degrees. Crossings are taken at a threshold (VDD/2)
with linear interpolation. T = 1/(8 f_ref) is the carrier period; a slot is the index (0..7) of a
carrier cycle after the latest rising edge of refclk. Angle averages are circular (phasor) means.
A measurement that finds too few edges, a node that never crosses or a garbled input raises
MeasureError; it never returns a default.
"""

import math

import numpy as np

CARRIER_CYCLES_PER_REF = 8


class MeasureError(Exception):
    """The signal cannot give the figure asked for."""


def _wave(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("a waveform needs equal time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds a value that is not a finite number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards in the waveform")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, rising ('rise') or falling ('fall'), by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _wave(t, v)
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1, t0, t1 = v[idx], v[idx + 1], t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def need(edges, count, what):
    """The edges, or MeasureError if there are fewer than count."""
    if len(edges) < count:
        raise MeasureError(f"{what}: found {len(edges)} edges, need {count}")
    return edges


def wrap180(deg):
    """An angle (or array) wrapped into [-180, 180)."""
    return (np.asarray(deg, dtype=float) + 180.0) % 360.0 - 180.0


def circular_mean(deg):
    """The argument of the phasor sum of the angles, in degrees; MeasureError if it is undefined."""
    deg = np.asarray(deg, dtype=float)
    if deg.size == 0:
        raise MeasureError("a circular mean of no angles")
    s = np.exp(1j * np.radians(deg)).sum()
    if abs(s) < 1e-9 * deg.size:
        raise MeasureError("the angles cancel: their circular mean is undefined")
    return float(np.degrees(np.angle(s)))


def latest_ref(ref_edges, times):
    """Index of the latest refclk rising edge at or before each time; MeasureError before the first."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    idx = np.searchsorted(ref_edges, np.asarray(times, dtype=float), side="right") - 1
    if np.any(idx < 0):
        raise MeasureError("an edge comes before the first refclk edge")
    return idx


def ref_period(ref_edges):
    """Mean refclk period from its rising crossings."""
    ref_edges = need(np.asarray(ref_edges, dtype=float), 2, "refclk")
    return float((ref_edges[-1] - ref_edges[0]) / (len(ref_edges) - 1))


def edge_angles(edges, ref_edges):
    """Angle of each edge against the carrier grid started at its latest refclk edge, and that edge's index."""
    t_ref = ref_period(ref_edges)
    period = t_ref / CARRIER_CYCLES_PER_REF
    idx = latest_ref(ref_edges, edges)
    since = np.asarray(edges, dtype=float) - np.asarray(ref_edges)[idx]
    return 360.0 * since / period, idx


def slots(edges, ref_edges):
    """Slot (0..7) of each edge: the carrier cycle after the latest refclk edge that it belongs to.

    The slot boundaries are centred on the signal's own mean phase, so that edges near the 0/360 seam
    keep one slot instead of flipping between 7 and 0.
    """
    angle, _ = edge_angles(edges, ref_edges)
    mean = circular_mean(angle) % 360.0
    return np.rint((angle - mean) / 360.0).astype(int) % CARRIER_CYCLES_PER_REF


def pulse_centres(t, v, level, start, stop):
    """Centres of the high pulses of v that lie wholly in [start, stop]."""
    rise, fall = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    centres = []
    for r in rise[(rise >= start) & (rise < stop)]:
        after = fall[fall > r]
        if after.size and after[0] <= stop:
            centres.append(0.5 * (r + after[0]))
    return np.asarray(centres)


def carrier_phase(t, v, level, ref_edges, start_ref):
    """Phase (deg) of the carrier's fundamental in the reference period that starts at ref_edges[start_ref].

    The phasor mean of the centres of the high pulses, against the latest refclk edge, less 90 deg: a
    50 % square wave whose rising edge falls on the grid reads 0; a later carrier reads positive.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if not 0 <= start_ref < len(ref_edges) - 1:
        raise MeasureError("the reference period asked for is not inside the record")
    start, stop = ref_edges[start_ref], ref_edges[start_ref + 1]
    period = (stop - start) / CARRIER_CYCLES_PER_REF
    near = pulse_centres(t, v, level, start - period, stop + period)
    need(near, CARRIER_CYCLES_PER_REF, "carrier pulses around one reference period")
    # One pulse a slot: the window is moved so that its ends fall half a cycle from the mean centre,
    # so no pulse near the 0/360 seam is dropped or counted twice.
    shift = (circular_mean(360.0 * (near - start) / period) % 360.0) / 360.0 * period - 0.5 * period
    centres = near[(near >= start + shift) & (near < stop + shift)]
    if centres.size != CARRIER_CYCLES_PER_REF:
        raise MeasureError(f"found {centres.size} carrier pulses in one reference period, not 8")
    return float(wrap180(circular_mean(360.0 * (centres - start) / period) - 90.0))


def grid_deviation(phases):
    """Deviations d_k = wrap(phi_k - 45 k - m) from the best-fit 45-degree grid, m the circular mean."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CARRIER_CYCLES_PER_REF,):
        raise MeasureError(f"the grid needs eight phases, got {phases.size}")
    rel = phases - 45.0 * np.arange(CARRIER_CYCLES_PER_REF)
    return wrap180(rel - circular_mean(rel))


def phase_dev(phases):
    """phase_dev_deg: the largest |d_k|."""
    return float(np.max(np.abs(grid_deviation(phases))))


def duty(t, v, level, start, stop):
    """High time over the window [start, stop] (whole reference periods), in percent."""
    if not stop > start:
        raise MeasureError("the duty window is empty")
    t, v = _wave(t, v)
    if t[0] > start or t[-1] < stop:
        raise MeasureError("the duty window runs outside the record")
    rise, fall = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    need(rise[(rise > start) & (rise < stop)], 2, "duty rising edges")
    need(fall[(fall > start) & (fall < stop)], 2, "duty falling edges")
    edges = sorted([(x, 1) for x in rise] + [(x, 0) for x in fall])
    high, state, last = 0.0, float(np.interp(start, t, v)) >= level, start
    for x, up in edges:
        if x <= start:
            continue
        if x >= stop:
            break
        if state:
            high += x - last
        state, last = bool(up), x
    if state:
        high += stop - last
    return 100.0 * high / (stop - start)


def wake(en_time, phase_edges, ref_edges, settled_from, settled_to, tol_deg=5.0):
    """wake: from the 50 % point of en to the last rising edge of any phase more than tol_deg from its
    own slot's steady state, the circular mean over [settled_from, settled_to) (whole reference periods).

    phase_edges: a list of arrays of rising-edge times, one per phase. A phase with no edge off its
    steady state counts from its first edge after en.
    """
    if not settled_to > settled_from > en_time:
        raise MeasureError("the steady-state window must come after en")
    worst = None
    for k, edges in enumerate(phase_edges):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges > en_time) & (edges < settled_to)]
        steady = (edges >= settled_from)
        need(edges[steady], CARRIER_CYCLES_PER_REF * 2, f"phase {k} steady-state edges")
        angle, _ = edge_angles(edges, ref_edges)
        slot = slots(edges, ref_edges)
        bad = np.zeros(edges.size, dtype=bool)
        for s in range(CARRIER_CYCLES_PER_REF):
            mine = slot == s
            if not np.any(mine & steady):
                raise MeasureError(f"phase {k} has no steady-state edge in slot {s}")
            mean = circular_mean(angle[mine & steady])
            bad |= mine & (np.abs(wrap180(angle - mean)) > tol_deg)
        last = edges[bad][-1] if np.any(bad) else edges[0]
        worst = last if worst is None else max(worst, last)
    return float(worst - en_time)


def lock_ppm(out_edges, ref_edges, stop):
    """lock: |t(n+128) - t(n) - 16 T_ref| / (16 T_ref) over same-slot edges exactly 128 cycles apart,
    worst over the 8 starting edges of the latest reference period whose partners all come before stop.

    Returns (ppm, start_ref_index).
    """
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    span = 16 * ref_period(ref_edges)
    lag = 16 * CARRIER_CYCLES_PER_REF
    for i in range(len(ref_edges) - 2, -1, -1):
        first = np.nonzero((out_edges >= ref_edges[i]) & (out_edges < ref_edges[i + 1]))[0]
        if first.size != CARRIER_CYCLES_PER_REF:
            continue
        if first[-1] + lag >= out_edges.size or out_edges[first[-1] + lag] >= stop:
            continue
        gaps = out_edges[first + lag] - out_edges[first]
        return float(np.max(np.abs(gaps - span)) / span * 1e6), i
    raise MeasureError("no reference period has eight out edges with partners 128 cycles later before the window's end")


def swing_pct(t, v, vdd, start, stop):
    """(min high - max low) / VDD over the cycles of [start, stop], in percent."""
    t, v = _wave(t, v)
    keep = (t >= start) & (t <= stop)
    t, v = t[keep], v[keep]
    mid = 0.5 * vdd
    rise, fall = crossings(t, v, mid, "rise"), crossings(t, v, mid, "fall")
    need(rise, 3, "swing rising edges")
    need(fall, 3, "swing falling edges")
    bounds = np.sort(np.concatenate([rise, fall]))
    highs, lows = [], []
    for a, b in zip(bounds[:-1], bounds[1:]):
        seg = v[(t > a) & (t < b)]
        if seg.size == 0:
            continue
        if seg.mean() > mid:
            highs.append(seg.max())
        else:
            lows.append(seg.min())
    need(highs, 2, "swing high plateaus")
    need(lows, 2, "swing low plateaus")
    return 100.0 * (min(highs) - max(lows)) / vdd


def free_running_freq(rise_edges, after, cycles=10):
    """Mean frequency over `cycles` periods of the rising edges after time `after`."""
    edges = np.asarray(rise_edges, dtype=float)
    edges = need(edges[edges > after], cycles + 1, "free-running edges")
    return float(cycles / (edges[cycles] - edges[0]))


def startup(run_time, phase_edges, tol=0.02, spacing=(35.0, 55.0), tail=10):
    """Start-up: from run until the ring runs within tol of its final period with adjacent phases
    45 +/- 10 deg apart (its fundamental mode). phase_edges: rising edges of ph_r[0..7].

    The final period is the mean of the last `tail` periods of phase 0. Returns seconds after run.
    """
    first = np.asarray(phase_edges[0], dtype=float)
    first = need(first[first > run_time], tail + 3, "start-up edges of phase 0")
    final = float(np.mean(np.diff(first[-tail - 1:])))
    good = np.ones(first.size - 1, dtype=bool)
    for i in range(first.size - 1):
        period = first[i + 1] - first[i]
        angles = [0.0]
        for k in range(1, len(phase_edges)):
            other = np.asarray(phase_edges[k], dtype=float)
            nxt = other[(other > first[i]) & (other <= first[i + 1])]
            angles.append(360.0 * (nxt[0] - first[i]) / period if nxt.size == 1 else math.nan)
        steps = np.diff(angles)
        good[i] = abs(period / final - 1) <= tol and bool(np.all((steps >= spacing[0]) & (steps <= spacing[1])))
    if not good[-1]:
        raise MeasureError("the ring had not settled into its 45-degree mode by the end of the record")
    bad = np.nonzero(~good)[0]
    start = first[bad[-1] + 1] if bad.size else first[0]
    return float(start - run_time)
