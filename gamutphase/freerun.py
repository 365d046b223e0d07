"""Free-running frequency of the core against its code, as the search and the range bench see it.

The definition (architecture section 4): the mean period over 10 cycles after 3 ns, inj_en = 0,
taken on the ring's own phase node ph_r[0] at the middle of its swing. Here the 3 ns count from run, which the bench releases at fixture.T_RUN after en, once vring has
settled. Each code is simulated once per session and cached.
"""

from . import fixture as fx
from . import measure as m

F_FLOOR = 1.0e9      # the slowest free-running ring expected at any code and corner
RING_NODE = "v(xcore.phr0)"   # the ring itself, not a buffer after it


def ring_edges(t, v, stop):
    """Rising crossings of a ring node (0..vring) at the middle of its swing over the last 2 ns."""
    late = v[t > stop - 2e-9]
    if late.size < 2 or late.max() - late.min() < 0.1:
        raise m.MeasureError(f"the ring node swings {late.max() - late.min() if late.size else 0:.3f} V at the end: not running")
    return m.crossings(t, v, 0.5 * (late.max() + late.min()), "rise")


def stop_for(low_hz):
    """3 ns after run, then 12 cycles of a ring no slower than low_hz."""
    return fx.T_RUN + 3e-9 + 12 / low_hz


class FreeRunning:
    """f(code) of the free-running core with its selector load, simulated once a code."""

    def __init__(self, session, step_ps):
        self.session, self.step_ps, self.cache = session, step_ps, {}

    def __call__(self, code):
        if code not in self.cache:
            # f rises with the code, so the fastest ring known below this code bounds the record's
            # length; where that record still holds too few cycles, the floor's length is run.
            below = [f for known, f in self.cache.items() if known < code]
            for low in dict.fromkeys([0.9 * max(below, default=F_FLOOR), F_FLOOR]):
                stop = stop_for(low)
                body = fx.free_running(code, self.session.vdd, stop, self.step_ps)
                data = self.session.run(f"free{code:03d}", body, [RING_NODE], stop * 1e9)
                edges = ring_edges(*data[RING_NODE], stop)
                try:
                    self.cache[code] = m.free_running_freq(edges, fx.T_RUN + 3e-9, cycles=10)
                    break
                except m.MeasureError:
                    if low == F_FLOOR:
                        raise
        return self.cache[code]
