"""Tests of the measurement definitions on signals with known answers (tests/cases/synthetic.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import synthetic as syn  # noqa: E402

from gamutphase import measure as m  # noqa: E402

MID = syn.VDD / 2


def carrier(phase_deg, duty=0.5, e=0.0, settle=None, periods=6):
    refs = syn.ref_edges(periods + 1)
    rises, falls = syn.carrier_edges(refs, phase_deg, duty, e, settle)
    t, v = syn.square(rises, falls, refs[-1] + 1e-9)
    return t, v, refs


# ---- crossings

def test_crossings_interpolate_and_tell_edges_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 1.2, 0.0])
    assert m.crossings(t, v, 0.6, "rise") == pytest.approx([0.5])
    assert m.crossings(t, v, 0.6, "fall") == pytest.approx([2.5])
    assert m.crossings(t, v, 0.3, "rise") == pytest.approx([0.25])


@pytest.mark.parametrize("t, v", [([], []), ([0.0], [1.0]), ([0, 1, 2], [0, 1]), ([0, 1, 2], [0, math.nan, 1]),
                                  ([0, 2, 1], [0, 1, 0])])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.6)


def test_a_node_that_never_crosses_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(m.MeasureError):
        m.free_running_freq(m.crossings(t, np.full_like(t, 0.3), MID), after=3e-9)


# ---- phase of the fundamental (R4)

@pytest.mark.parametrize("phase", [0.0, 10.0, -20.0, 170.0])
def test_phase_of_a_square_wave(phase):
    t, v, refs = carrier(phase)
    assert m.carrier_phase(t, v, MID, refs, 2) == pytest.approx(phase, abs=0.01)


def test_52_percent_duty_with_rising_edge_at_zero_reads_plus_3_6():
    t, v, refs = carrier(0.0, duty=0.52)
    assert m.carrier_phase(t, v, MID, refs, 2) == pytest.approx(3.6, abs=0.01)
    t, v, refs = carrier(0.0, duty=0.48)
    assert m.carrier_phase(t, v, MID, refs, 2) == pytest.approx(-3.6, abs=0.01)


def test_phase_across_the_seam_with_a_sawtooth():
    # +0.5 deg carrier with a +/-10 deg sawtooth (e = 10/1260) straddling the 0/360 seam.
    t, v, refs = carrier(0.5, e=10 / 1260)
    assert m.carrier_phase(t, v, MID, refs, 2) == pytest.approx(0.5, abs=0.05)
    t, v, refs = carrier(0.5, e=-10 / 1260)
    assert m.carrier_phase(t, v, MID, refs, 2) == pytest.approx(0.5, abs=0.05)


def test_phase_needs_a_whole_reference_period():
    t, v, refs = carrier(0.0)
    with pytest.raises(m.MeasureError):
        m.carrier_phase(t, v, MID, refs, len(refs) - 1)
    with pytest.raises(m.MeasureError):
        m.carrier_phase(t, np.zeros_like(v), MID, refs, 1)


def test_grid_deviation_and_worst_pick_in_both_orders():
    errors = np.array([0.0, 1.0, 3.0, 0.0, 0.0, 0.0, -5.0, 0.0])
    phases = 45.0 * np.arange(8) + 17.0 + errors
    d = m.grid_deviation(phases)
    # The best-fit origin is the circular mean, within 1e-3 deg of the plain mean for these small errors.
    assert d == pytest.approx(errors - errors.mean(), abs=1e-3)
    assert m.phase_dev(phases) == pytest.approx(5.0 + errors.mean(), abs=1e-3)
    flipped = 45.0 * np.arange(8) + 17.0 - errors
    assert m.phase_dev(flipped) == pytest.approx(5.0 + errors.mean(), abs=1e-3)
    # a grid straddling the seam: origin near 359 deg
    assert m.phase_dev(45.0 * np.arange(8) - 1.0 + errors) == pytest.approx(5.0 + errors.mean(), abs=1e-3)


def test_grid_needs_eight_phases():
    with pytest.raises(m.MeasureError):
        m.phase_dev([0.0, 45.0, 90.0])


# ---- duty

@pytest.mark.parametrize("duty", [0.48, 0.5, 0.52, 0.6])
def test_duty(duty):
    t, v, refs = carrier(20.0, duty=duty)
    assert m.duty(t, v, MID, refs[1], refs[4]) == pytest.approx(100 * duty, abs=0.02)


def test_duty_fails_outside_the_record_or_on_a_flat_line():
    t, v, refs = carrier(20.0)
    with pytest.raises(m.MeasureError):
        m.duty(t, v, MID, refs[1], refs[-1] + 5e-9)
    with pytest.raises(m.MeasureError):
        m.duty(t, np.zeros_like(v), MID, refs[1], refs[3])


# ---- wake and lock on a sawtooth with a known settle (R3)

TAU = 10e-9
EN = 0.5e-9


def settle(t):
    return 90.0 * math.exp(-(t - EN) / TAU)


def settling_carrier(e):
    refs = syn.ref_edges(45)
    rises, _ = syn.carrier_edges(refs, 30.0, e=e, settle=settle)
    return rises, refs


@pytest.mark.parametrize("e", [0.013, -0.013])
def test_wake_returns_the_known_settle(e):
    rises, refs = settling_carrier(e)
    known = TAU * math.log(90.0 / 5.0)          # 28.9 ns: the error falls under 5 deg
    settled_to = refs[44]
    phases = [rises + k * syn.T / 8 for k in range(8)]
    got = m.wake(EN, phases, refs, settled_to - 8 * syn.T_REF, settled_to)
    # phases 1..7 lag phase 0 by up to 7/8 of a cycle, so the last bad edge is within one cycle of the known time
    assert known - syn.T <= got <= known + syn.T


def test_wake_picks_the_latest_phase_in_either_order():
    rises, refs = settling_carrier(0.013)
    slow = settling_carrier(0.013)[0]
    late = rises.copy()
    late[(late > 39e-9) & (late < 40e-9)] += 0.2 * syn.T   # a 72-degree glitch near 40 ns on one phase
    settled_to = refs[44]
    a = m.wake(EN, [late, slow], refs, settled_to - 8 * syn.T_REF, settled_to)
    b = m.wake(EN, [slow, late], refs, settled_to - 8 * syn.T_REF, settled_to)
    assert a == b
    assert 38.5e-9 < a < 40e-9


@pytest.mark.parametrize("e", [0.013, -0.013])
def test_lock_reads_under_one_ppm_from_every_start_slot(e):
    refs = syn.ref_edges(40)
    rises, _ = syn.carrier_edges(refs, 0.3, e=e)
    ppm, _ = m.lock_ppm(rises, refs, refs[-1])
    assert ppm < 1.0
    for skip in range(8):          # each of the 8 start slots alone
        ppm, _ = m.lock_ppm(rises[skip:], refs, refs[-1])
        assert ppm < 1.0


def test_lock_reads_a_known_frequency_offset():
    refs = syn.ref_edges(40)
    rises = refs[0] + 0.1 * syn.T + np.arange(300) * syn.T * (1 + 100e-6)
    ppm, _ = m.lock_ppm(rises, refs, refs[-1])
    assert ppm == pytest.approx(100.0, rel=0.01)


def test_lock_fails_without_enough_edges():
    refs = syn.ref_edges(40)
    rises = refs[0] + np.arange(100) * syn.T
    with pytest.raises(m.MeasureError):
        m.lock_ppm(rises, refs, refs[-1])


# ---- swing, free-running frequency, start-up

def test_swing():
    t, v, refs = carrier(0.0, periods=3)
    v = 0.05 + 0.9 * v                         # 0.05 .. 1.13 V on a 1.2 V supply: 1.08 / 1.2 = 90 %
    assert m.swing_pct(t, v, syn.VDD, refs[0], refs[-1]) == pytest.approx(90.0, abs=0.1)
    one = (t > refs[1] - 0.2 * syn.T) & (t < refs[1] + 0.7 * syn.T)
    v[one] = np.minimum(v[one], 1.0)           # one cycle peaks at 1.0 V only: min high is 1.0 V
    assert m.swing_pct(t, v, syn.VDD, refs[0], refs[-1]) == pytest.approx(100 * 0.95 / 1.2, abs=0.1)


def test_free_running_frequency():
    rises = 1e-9 + np.arange(40) / 3.5e9
    assert m.free_running_freq(rises, 3e-9) == pytest.approx(3.5e9, rel=1e-9)
    with pytest.raises(m.MeasureError):
        m.free_running_freq(rises[:12], 3e-9)


def test_startup_rejects_the_135_degree_mode():
    period, run = 1 / 3e9, 1e-9
    switch = 5e-9
    first = run + 0.1e-9 + np.arange(60) * period
    phases = []
    for k in range(8):
        spacing = np.where(first < switch, 135.0, 45.0)   # 135-degree mode, then the fundamental
        phases.append(first + ((spacing * k) % 360) / 360 * period)
    got = m.startup(run, phases)
    assert switch - run <= got <= switch - run + period


def test_startup_fails_if_never_settled():
    period = 1 / 3e9
    first = 1e-9 + np.arange(40) * period
    phases = [first + ((135.0 * k) % 360) / 360 * period for k in range(8)]
    with pytest.raises(m.MeasureError):
        m.startup(0.5e-9, phases)
