"""Tests of the whole-circuit bench helpers on signals with known answers (gamutphase/chip.py)."""

import numpy as np
import pytest

from gamutphase import chip as ch
from gamutphase import measure as m

VDD = 1.2


def square(edges, high, t_end, dt=2e-12, level=VDD):
    """A wave that is high for `high` seconds after each rising edge."""
    t = np.arange(0.0, t_end, dt)
    v = np.zeros_like(t)
    for r in edges:
        v[(t >= r) & (t < r + high)] = level
    return t, v


def ring_and_div8(drop=None, period=285.7e-12, cycles=160):
    """A ring node (0..0.8 V) and a div8 made from its edges; `drop` removes one ring pulse from the
    count, as a selector that swallows a pulse would."""
    ring = 1e-9 + period * np.arange(cycles)
    counted = [r for i, r in enumerate(ring) if i != drop]
    div = counted[::8]
    t_end = ring[-1] + period
    t, vr = square(ring, period / 2, t_end, level=0.8)
    _, vd = square(div, 4 * period, t_end)
    return {ch.RING[0]: (t, vr), ch.RING[1]: (t, 0.8 - vr), "v(div8)": (t, vd)}


def test_a_clean_divider_has_no_miscount():
    bad, checked = ch.div8_miscounts(ring_and_div8(), [(0.0, 1.0)], VDD)
    assert bad == 0
    assert checked >= 15


def test_a_swallowed_pulse_is_one_miscount():
    bad, _ = ch.div8_miscounts(ring_and_div8(drop=50), [(0.0, 1.0)], VDD)
    assert bad == 1


def test_a_pulse_swallowed_outside_the_spans_is_not_counted():
    # pulse 50 falls at about 15.3 ns: a span that ends before it sees no miscount, one over it sees it
    data = ring_and_div8(drop=50)
    assert ch.div8_miscounts(data, [(0.0, 13e-9)], VDD)[0] == 0
    assert ch.div8_miscounts(data, [(0.0, 13e-9), (14e-9, 30e-9)], VDD)[0] == 1


def test_settled_spans_run_from_each_window_to_the_next_code_change():
    ring = ch.FreeRunning.__new__(ch.FreeRunning)
    ring.trials = [(128, 5e-9, 8e-9), (96, 12e-9, 15e-9)]
    ring.changes = [10e-9, 17e-9]
    assert ring.settled(20e-9) == [(5e-9, 10e-9), (12e-9, 17e-9)]
    ring.changes = [10e-9]
    assert ring.settled(20e-9) == [(5e-9, 10e-9), (12e-9, 20e-9)]


def test_a_dead_divider_fails():
    data = ring_and_div8()
    t, _ = data["v(div8)"]
    data["v(div8)"] = (t, np.zeros_like(t))
    with pytest.raises(m.MeasureError):
        ch.div8_miscounts(data, [(0.0, 1.0)], VDD)


def test_a_ring_that_does_not_swing_fails():
    t = np.linspace(0, 10e-9, 1000)
    flat = np.full_like(t, 0.4)
    with pytest.raises(m.MeasureError):
        ch.node_edges(t, flat, 0.0)
    with pytest.raises(m.MeasureError):
        ch.ring_edges({ch.RING[0]: (t, flat), ch.RING[1]: (t, flat)}, 0.0)


def test_ring_edges_follow_a_falling_supply():
    """A ring whose swing shrinks from 1.1 to 0.6 V (a code change) still gives one edge a cycle."""
    period = 285.7e-12
    t = np.arange(0.0, 20e-9, 1e-12)
    swing = np.interp(t, [0, 10e-9, 20e-9], [1.1, 1.1, 0.6])
    wave = 0.5 * (1 + np.sign(np.sin(2 * np.pi * t / period + 0.3)))
    data = {ch.RING[0]: (t, swing * wave), ch.RING[1]: (t, swing * (1 - wave))}
    edges = ch.ring_edges(data, 0.0)
    assert np.diff(edges) == pytest.approx(period, abs=2e-12)
    assert edges.size == pytest.approx(20e-9 / period, abs=1.5)


def test_the_lag_of_out_behind_its_phase():
    period = 285.7e-12
    ph = 1e-9 + period * np.arange(40)
    out = ph[5:30] + 0.1 * period          # 36 degrees behind this phase
    assert ch.lag_deg(out, ph, 0.0, 1.0) == pytest.approx(36.0, abs=1e-6)
    other = ph + period / 8                # a phase 45 degrees later: out now leads it by 9 degrees
    assert ch.lag_deg(out, other, 0.0, 1.0) == pytest.approx(351.0, abs=1e-6)
