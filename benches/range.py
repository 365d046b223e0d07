#!/usr/bin/env python3
"""range: free-running frequency over the code, medium steps, start-up and the div8 check.

The free-running core with its selector load (as the carrier bench's search sees it) at fine =
16: codes 0 to 4 (a triode header bank's widest relative steps), both sides of every coarse
carry, the three codes around 3.5 GHz and the three top codes (review finding R10). Codes 0 and
255 run the whole circuit longer with inj_en = 0, as the calibration does: injgen must raise run
(second-review case C1), the ring must start from rest into its 45-degree mode, and div8 must be
8 ring periods at code 255 (review finding R2).
Prints f_low_ghz f_high_ghz step_pct start_ns (the worst of codes 0 and 255), div8_ratio, and
f_code<N>_ghz for every code simulated.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamutphase import fixture as fx  # noqa: E402
from gamutphase import measure as m  # noqa: E402
from gamutphase import runner  # noqa: E402
from gamutphase.freerun import FreeRunning, ring_edges  # noqa: E402

STEP_PS = 5
CARRIER = 8 * fx.F_REF
LONG_STOP = fx.ref_edge(3) + 25e-9   # run (two reference periods after en), 20 ns, 10 more cycles
PHR = [f"v(xdut.xcore.phr{k})" for k in range(8)]


def div8_ratio(data, mid, stop):
    """div8's period over the ring's, in the last 12 ns of the record."""
    ring = ring_edges(*data["v(xdut.xcore.phr0)"], stop)
    div_edges = m.crossings(*data["v(div8)"], mid, "rise")
    div_edges = m.need(div_edges[div_edges > stop - 12e-9], 3, "div8 in the last 12 ns")
    late = ring[ring > div_edges[0]]
    m.need(late, 9, "ring edges in the last 12 ns")
    return ((div_edges[-1] - div_edges[0]) / (len(div_edges) - 1)) / ((late[-1] - late[0]) / (len(late) - 1))


def main():
    session = runner.Session()
    vdd, mid = session.vdd, session.vdd / 2

    short = FreeRunning(session, STEP_PS)

    starts, ratio = [], None
    # Codes 0 and 255 run the whole circuit as the calibration does (inj_en = 0): injgen must still
    # raise run (second-review case C1), the ring start in its 45-degree mode, and div8 count it.
    for code in (0, 255):
        vectors = ["v(xdut.run)", "v(div8)", *PHR]
        data = session.run(f"long{code:03d}", fx.calibrating(code, vdd, LONG_STOP, STEP_PS), vectors, LONG_STOP * 1e9)
        t_run = m.need(m.crossings(*data["v(xdut.run)"], mid, "rise"), 1, "run with inj_en = 0")[0]
        # ph_r swings 0..vring: take each node's crossings at the middle of its own settled swing.
        edges = []
        for name in PHR:
            t, v = data[name]
            late = v[t > LONG_STOP - 3e-9]
            edges.append(m.crossings(t, v, 0.5 * (late.max() + late.min()), "rise"))
        try:
            starts.append(m.startup(t_run, edges))
        except m.MeasureError as error:      # a ring in another mode, or latched: the row gets no figure
            print(f"range: start-up at code {code} not measured: {error}", file=sys.stderr)
            starts.append(None)
        if code == 255:
            try:
                ratio = div8_ratio(data, mid, LONG_STOP)
            except m.MeasureError as error:
                ratio = error

    # every frequency from the same free-running run, so that steps compare like with like; a code
    # whose ring does not run is reported and gets no figure (f_low_ghz, f_high_ghz or a step)
    dead = []

    def measure(code):
        try:
            short(code)
        except m.MeasureError as error:
            dead.append(code)
            print(f"range: code {code}: no free-running frequency: {error}", file=sys.stderr)

    for code in (0, 1, 2, 3, 4):
        measure(code)
    for carry in range(32, 256, 32):
        measure(carry - 1)
        measure(carry)
    for code in (253, 254, 255):
        measure(code)
    freq = short.cache
    # the codes around 3.5 GHz, found from the frequencies known so far (monotonic in code)
    known = sorted(freq.items())
    codes, values = np.array([c for c, _ in known]), np.array([f for _, f in known])
    monotonic = bool(np.all(np.diff(values) > 0))
    near = int(round(np.interp(CARRIER, values, codes))) if monotonic else None
    for code in (near - 1, near, near + 1) if monotonic else ():
        if 0 <= code <= 255:
            measure(code)

    steps = []
    for code in sorted(freq):
        if code + 1 in freq:
            steps.append((100 * (freq[code + 1] - freq[code]) / CARRIER, code))
    for code in sorted(freq):
        print(f"f_code{code}_ghz = {freq[code] / 1e9:.5f}")
    for step, code in steps:
        print(f"step_code{code}_pct = {step:.4f}")
    if not monotonic or any(step <= 0 for step, _ in steps):
        raise m.MeasureError("the frequency is not monotonic in the code: a medium step does not raise it")
    for code, name in ((0, "f_low_ghz"), (255, "f_high_ghz")):
        if code in freq:
            print(f"{name} = {freq[code] / 1e9:.4f}")
    if steps and not dead:
        print(f"step_pct = {max(step for step, _ in steps):.4f}")
    near_steps = [step for step, code in steps if near is not None and abs(code - near) <= 1]
    if near_steps:
        print(f"step_near_carrier_pct = {max(near_steps):.4f}")
    if None not in starts:
        print(f"start_ns = {max(starts) * 1e9:.3f}")
    print(f"cost_cpu_s_per_ns = {session.cost():.3f}")
    # R2: div8 must count 8 ring periods at the top code, or the calibration miscounts there. The
    # check comes last, so that every figure above is printed; a miss fails the whole bench.
    if isinstance(ratio, m.MeasureError):
        raise m.MeasureError(f"div8 at code 255: {ratio}")
    print(f"div8_ratio = {ratio:.4f}")
    if abs(ratio - 8) > 0.01:
        raise m.MeasureError(f"div8 runs at 1/{ratio:.3f} of the ring at code 255, not 1/8")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, m.MeasureError) as error:
        print(f"range: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
