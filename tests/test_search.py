"""Tests of the search rule (architecture section 3; review finding R5)."""

import pytest

from gamutphase import search as s

F_REF = 437.5e6
TARGET = 8 * F_REF


def linear(step=0.005, f0=2.2e9):
    """A monotonic ring: f(code) = f0 * (1 + step)^code."""
    return lambda code: f0 * (1 + step) ** code


def test_a_trial_at_x_128_5_is_kept_by_floor_and_cleared_by_ceil():
    f = 128.5 / 128 * TARGET
    assert s.count_x(f, F_REF) == pytest.approx(128.5)
    assert s.keep(128.5, "floor") is True
    assert s.keep(128.5, "ceil") is False


def test_a_count_of_exactly_128_is_kept_and_129_is_not():
    assert s.keep(128.0, "floor") and s.keep(128.0, "ceil")
    assert not s.keep(129.0, "floor") and not s.keep(129.0, "ceil")
    assert s.keep(127.2, "ceil")


def test_the_two_searches_differ_on_a_code_at_x_128_5():
    # code 100 lands at x = 128.5; codes run 0.5 % a step.
    ring = lambda code: 128.5 / 128 * TARGET * 1.005 ** (code - 100)
    floor_code, _ = s.search(ring, F_REF, "floor")
    ceil_code, _ = s.search(ring, F_REF, "ceil")
    assert floor_code == 100
    assert ceil_code == 99
    assert s.end_codes(ring, F_REF) == [100, 99]           # worst |e| first: +0.39 % against -0.11 %


@pytest.mark.parametrize("step", [0.002, 0.0078, 0.01])
def test_the_end_code_is_within_minus_one_step_and_plus_1_over_128(step):
    ring = linear(step)
    for rounding in ("floor", "ceil"):
        code, trials = s.search(ring, F_REF, rounding)
        assert len(trials) == 8
        e = s.freq_error(ring(code), F_REF)
        assert -step * 1.0001 <= e <= 1 / 128


def test_search_goes_the_right_way():
    # A ring far too fast at every code ends on 0; far too slow ends on 255.
    assert s.search(lambda c: 2 * TARGET, F_REF, "floor")[0] == 0
    assert s.search(lambda c: 0.5 * TARGET, F_REF, "ceil")[0] == 255


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf")])
def test_a_garbled_frequency_fails(bad):
    with pytest.raises(s.SearchError):
        s.count_x(bad, F_REF)


def test_rounding_must_be_named():
    with pytest.raises(s.SearchError):
        s.keep(128.0, "round")
