"""Synthetic signals with known answers, for the tests of gamutphase.measure (written for this project).

All carriers here are sampled piecewise-linear square waves with 10 ps edges, sampled finely
enough (1 ps) that linear interpolation finds each crossing to well under 0.01 ps.
"""

import numpy as np

F_REF = 437.5e6
T_REF = 1 / F_REF
T = T_REF / 8
VDD = 1.2


def square(rises, falls, t_end, dt=1e-12, edge=10e-12, vdd=VDD):
    """A 0..vdd wave with linear edges of `edge` centred on the given crossing times."""
    t = np.arange(0.0, t_end, dt)
    v = np.zeros_like(t)
    events = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    level = 0.0
    # Build by walking events: between events the level is flat, edges are linear ramps.
    pts_t, pts_v = [0.0], [0.0]
    for when, up in events:
        target = vdd if up else 0.0
        a, b = when - edge / 2, when + edge / 2
        pts_t += [a, b]
        pts_v += [level, target]
        level = target
    pts_t.append(t_end)
    pts_v.append(level)
    v = np.interp(t, pts_t, pts_v)
    return t, v


def ref_edges(count, start=0.5e-9):
    return start + T_REF * np.arange(count)


def carrier_edges(refs, phase_deg, duty=0.5, e=0.0, settle=None):
    """Rising and falling edges of a carrier locked to refs: 8 cycles a reference period.

    phase_deg: the carrier's phase (deg) at 50 % duty. e: the ring's own frequency error, which
    between injections makes the centred sawtooth of +/-(1260 e) deg. settle(t): extra phase
    error (deg) at time t, for a known wake.
    """
    rises, falls = [], []
    period = T / (1 + e)
    for r in refs[:-1]:
        for j in range(8):
            drift = (j - 3.5) * (period - T)          # centred sawtooth
            base = r + phase_deg / 360 * T + j * T + drift
            extra = settle(base) / 360 * T if settle else 0.0
            rise = base + extra
            rises.append(rise)
            falls.append(rise + duty * T)          # high time: duty of the nominal carrier period
    return np.array(rises), np.array(falls)
