"""The calibration search of architecture section 3, step 2, as the logic runs it.

For bit 7 down to 0: trial = result | bit; the logic counts rising edges of div8 during 128
reference cycles, which holds floor(x) or ceil(x) edges with x = 128 f / (8 f_ref) depending on
the phase of div8; the bit is kept if the count is 128 or less. The bench runs the search once
with floor and once with ceil at every trial and simulates the end code with the larger |e|:
the worst code that the logic can return.
"""

import math

WINDOW = 128           # reference cycles counted
DIVIDE = 8             # prescaler ratio: div8 toggles once per 8 carrier cycles
KEEP_AT_MOST = 128     # the bit is kept when the count is 128 or less


class SearchError(Exception):
    """A frequency that can't be searched on."""


def count_x(freq_hz, f_ref_hz):
    """x = 128 f / (8 f_ref): the div8 edges that fall in the 128-cycle window, unrounded."""
    if not (freq_hz > 0 and f_ref_hz > 0 and math.isfinite(freq_hz) and math.isfinite(f_ref_hz)):
        raise SearchError(f"frequencies must be positive and finite, got {freq_hz!r} and {f_ref_hz!r}")
    return WINDOW * freq_hz / (DIVIDE * f_ref_hz)


def keep(x, rounding):
    """Whether the logic keeps the trial bit for a count of floor(x) or ceil(x)."""
    if rounding == "floor":
        count = math.floor(x)
    elif rounding == "ceil":
        count = math.ceil(x)
    else:
        raise SearchError(f"rounding is 'floor' or 'ceil', not {rounding!r}")
    return count <= KEEP_AT_MOST


def search(freq_of_code, f_ref_hz, rounding, bits=8):
    """The end code of the binary search; freq_of_code(code) gives the free-running frequency.

    Returns (code, trials) with trials a list of (trial code, x, kept).
    """
    result, trials = 0, []
    for bit in reversed(range(bits)):
        trial = result | (1 << bit)
        x = count_x(freq_of_code(trial), f_ref_hz)
        kept = keep(x, rounding)
        trials.append((trial, x, kept))
        if kept:
            result = trial
    return result, trials


def freq_error(freq_hz, f_ref_hz):
    """e = f / (8 f_ref) - 1."""
    return freq_hz / (DIVIDE * f_ref_hz) - 1.0


def end_codes(freq_of_code, f_ref_hz, bits=8):
    """Both searches' end codes, worst |e| first. freq_of_code should cache: the searches share trials."""
    found = []
    for rounding in ("floor", "ceil"):
        code, _ = search(freq_of_code, f_ref_hz, rounding, bits)
        found.append((abs(freq_error(freq_of_code(code), f_ref_hz)), code))
    found.sort(key=lambda pair: -pair[0])
    return list(dict.fromkeys(code for _, code in found))
