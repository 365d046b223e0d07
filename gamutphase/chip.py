"""The whole gamutphase in one ngspice session, its logic pins stepped as the calibration logic
steps them, and the ring's free-running frequency taken while it runs.

The session is one chip (one corner, or one mismatch sample): the search's trials, the sleeps and
the locked runs that follow all simulate the same devices. A pin changes one clock-to-output after a
refclk edge; the transient pauses there, the pin's source is altered, and it resumes.
"""

import sys

import numpy as np

from . import fixture as fx
from . import measure as m
from .runner import RunError, Spice

RING = ("v(xdut.xcore.phr0)", "v(xdut.xcore.phr4)")   # the ring itself: ph_r[0] and its complement
RUN_NODE = "v(xdut.run)"
FREE_CYCLES = 10                     # the free-running frequency: mean period over 10 cycles
AFTER_RUN = 3e-9                     # ... after 3 ns from run (architecture section 4)
SETTLE = 1.0e-9                       # from a code change to the first cycle looked at
SETTLED_PCT = 0.05                   # the two halves of a window agree this closely, or it runs on
MORE_CYCLES = 40                     # cycles a trial's window may slide before it counts as not settling
SLIDE = 3                            # cycles the session runs on between looks
F_FLOOR = 1.5e9                      # no ring slower than this is expected at any code or corner


class Chip:
    """gamutphase under the bench fixture, in one ngspice pipe session."""

    def __init__(self, session, name, vectors, tstop_s, step_ps, start):
        self.vdd, self.state = session.vdd, dict(start)
        vectors = list(dict.fromkeys([*RING, RUN_NODE, "v(div8)", "v(refclk)", *vectors]))
        self.spice = Spice(session, name, fx.whole(session.vdd, start), vectors, step_ps, tstop_s)
        self.now = 0.0

    def set(self, t, **pins):
        """Run to t, then change the named pins (0/1) there."""
        if t > self.now:
            self.spice.run_to(t)
            self.now = t
        for name, level in pins.items():
            if name not in fx.PINS:
                raise RunError(f"no logic pin named {name}")
            if self.state[name] != level:
                self.spice.alter(fx.source(name), level * self.vdd)
                self.state[name] = level

    def run_to(self, t):
        self.set(t)

    def data(self, vectors=None):
        return self.spice.data(vectors)

    def close(self):
        return self.spice.close()


def node_edges(t, v, start, stop=None):
    """Rising crossings of one ring node (0..vring) in [start, stop] at the middle of its own swing there."""
    keep = (t >= start) & (t <= (stop if stop is not None else t[-1]))
    seg = v[keep]
    if seg.size < 2 or seg.max() - seg.min() < 0.1:
        swing = seg.max() - seg.min() if seg.size else 0.0
        raise m.MeasureError(f"the ring node swings {swing:.3f} V after {start * 1e9:.2f} ns: not running")
    return m.crossings(t[keep], seg, 0.5 * (seg.max() + seg.min()), "rise")


def ring_edges(data, start, stop=None):
    """Rising zero crossings of ph_r[0] - ph_r[4] in [start, stop]: one a ring cycle whatever vring
    (the code changes vring, so no one threshold on a single node serves a whole search)."""
    t, p = data[RING[0]]
    t4, n = data[RING[1]]
    if t.shape != t4.shape or np.any(t != t4):
        raise m.MeasureError("the ring's two nodes are not on one time scale")
    keep = (t >= start) & (t <= (stop if stop is not None else t[-1]))
    diff = (p - n)[keep]
    if diff.size < 2 or diff.max() - diff.min() < 0.2:
        swing = diff.max() - diff.min() if diff.size else 0.0
        raise m.MeasureError(f"the ring swings {swing:.3f} V differentially after {start * 1e9:.2f} ns: not running")
    return m.crossings(t[keep], diff, 0.0, "rise")


def run_time(chip, en_time, limit_refs=6):
    """The rise of `run` after en, running the session a reference period at a time (at most limit_refs)."""
    for _ in range(limit_refs):
        chip.run_to(chip.now + fx.T_REF)
        t, v = chip.data([RUN_NODE])[RUN_NODE]
        rises = m.crossings(t, v, chip.vdd / 2, "rise")
        rises = rises[rises > en_time]
        if rises.size:
            return float(rises[0])
    raise m.MeasureError(f"run did not rise within {limit_refs} reference periods of en")


class FreeRunning:
    """f(code) of the running ring, the code stepped while it runs (inj_en = 0), each code once.

    A trial changes the code one clock-to-output after a refclk edge when `on_edges` (as the logic
    does), or at once; after SETTLE it takes the mean period of FREE_CYCLES cycles, and slides the
    window on, a few cycles at a time (at most MORE_CYCLES), until its two halves agree within SETTLED_PCT.
    """

    def __init__(self, chip, first_code, run_at, on_edges=True):
        self.chip, self.on_edges, self.cache = chip, on_edges, {}
        self.trials = []          # (code, start of its window, end of its window), in simulated order
        self.changes = []         # times at which the code was changed
        self.current, self.ready_at = first_code, run_at + AFTER_RUN

    def settled(self, end):
        """Each trial's stretch at a steady code: from the start of its settled window to the next
        code change (or `end`). The logic counts div8 only there: it waits 8 reference periods after
        a code change before its window opens (architecture section 3)."""
        spans = []
        for _, start, _ in self.trials:
            later = [t for t in self.changes if t > start]
            spans.append((start, min(later) if later else end))
        return spans

    def __call__(self, code):
        if code not in self.cache:
            self.cache[code] = self._trial(code)
        return self.cache[code]

    def _trial(self, code):
        chip = self.chip
        if code != self.current:
            at = fx.logic_time(fx.edge_after(chip.now)) if self.on_edges else chip.now + 1e-12
            chip.set(at, **fx.levels(code=code))
            self.changes.append(at)
            self.current, self.ready_at = code, at + SETTLE
        # the record a trial needs, from the frequency of the nearest code known (the carrier if none)
        nearest = min(self.cache, key=lambda known: abs(known - code), default=None)
        rate = self.cache[nearest] if nearest is not None else 8 * fx.F_REF
        start, want, half = self.ready_at, FREE_CYCLES + 1, FREE_CYCLES // 2
        end = start + (want + 0.3) / rate
        # the window slides a cycle at a time until its two halves agree (the ring has settled)
        for _ in range(MORE_CYCLES // SLIDE + 2):
            if chip.now < end:
                chip.run_to(end)
            edges = ring_edges(chip.data(list(RING)), start)
            if edges.size >= 3:
                rate = (edges.size - 1) / (edges[-1] - edges[0])
            for i in range(edges.size - want + 1):
                window = edges[i:i + want]
                first, second = window[half] - window[0], window[2 * half] - window[half]
                if abs(first / second - 1) * 100 <= SETTLED_PCT:
                    freq = FREE_CYCLES / float(window[-1] - window[0])
                    self.trials.append((code, float(window[0]), float(window[-1])))
                    print(f"trial: code {code}: {freq / 1e9:.5f} GHz from {window[0] * 1e9:.2f} to "
                          f"{window[-1] * 1e9:.2f} ns", file=sys.stderr)
                    return freq
            if edges.size - want > MORE_CYCLES:
                break
            end = chip.now + (max(want - edges.size, 0) + SLIDE + 0.3) / rate
        raise m.MeasureError(f"code {code}: the ring's period was still moving after {MORE_CYCLES} more cycles")


def div8_miscounts(data, spans, vdd):
    """Intervals between successive div8 rising edges inside one of `spans` ((start, stop) pairs, s)
    that do not hold exactly eight rising edges of the ring: each is a pulse the selector or
    prescaler dropped or added. Returns (miscounted intervals, intervals checked)."""
    ring = ring_edges(data, min(start for start, _ in spans))
    td, vd = data["v(div8)"]
    div = m.crossings(td, vd, vdd / 2, "rise")
    counts = []
    for start, stop in spans:
        inside = div[(div > start) & (div < stop)]
        counts.extend(np.diff(np.searchsorted(ring, inside, side="left")))    # ring edges in [div_i, div_i+1)
    counts = np.asarray(counts, dtype=int)
    m.need(counts, 2, "div8 intervals")
    return int(np.count_nonzero(counts != 8)), int(counts.size)


def lag_deg(out_edges, phase_edges, start, stop):
    """How far (deg) out's rising edges in [start, stop] lag the latest rising edge of one phase
    before each: the circular mean of the delay over that phase's own period there. The select that
    out follows is the phase with the smallest such lag."""
    ph = np.asarray(phase_edges, dtype=float)
    m.need(ph, 2, "phase edges for the select's lag")
    out = np.asarray(out_edges, dtype=float)
    # out edges in the window that have a phase edge before and after them
    out = out[(out >= start) & (out <= stop) & (out > ph[0]) & (out < ph[-1])]
    m.need(out, 4, "out edges for the select's lag")
    idx = np.searchsorted(ph, out, side="right") - 1
    period = ph[idx + 1] - ph[idx]
    return m.circular_mean(360.0 * (out - ph[idx]) / period) % 360.0
