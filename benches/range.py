#!/usr/bin/env python3
"""range: free-running frequency over the code, medium steps, start-up and the div8 check.

The free-running core with its selector load (as the carrier bench's search sees it) at fine =
16: codes 0 to 4 (a triode header bank's widest relative steps), both sides of every coarse
carry, the three codes around 3.5 GHz and the three top codes (review finding R10). Codes 0 and
255 run longer with the prescaler on the selector's tap: start-up from rest into the 45-degree
mode, and div8 = 8 ring periods at code 255 (review finding R2).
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
from gamutphase.freerun import FreeRunning  # noqa: E402

STEP_PS = 5
T_RUN = fx.T_RUN
CARRIER = 8 * fx.F_REF
LONG_STOP = T_RUN + 25e-9        # start-up within 20 ns, then 10 cycles for the final period
PHR = [f"v(xcore.phr{k})" for k in range(8)]


def main():
    session = runner.Session()
    vdd, mid = session.vdd, session.vdd / 2

    short = FreeRunning(session, STEP_PS)

    starts, ratio = [], None
    for code in (0, 255):
        vectors = ["v(run)", "v(ph0)", *PHR] + ["v(div8)"] * (code == 255)
        data = session.run(f"long{code:03d}", fx.free_running(code, vdd, LONG_STOP, STEP_PS, prescaler=code == 255), vectors, LONG_STOP * 1e9)
        t_run = m.need(m.crossings(*data["v(run)"], mid, "rise"), 1, "run")[0]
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
        short.cache[code] = m.free_running_freq(m.crossings(*data["v(ph0)"], mid, "rise"), T_RUN + 3e-9)
        if code == 255:
            ring_edges = m.crossings(*data["v(ph0)"], mid, "rise")
            div_edges = m.need(m.crossings(*data["v(div8)"], mid, "rise"), 4, "div8")
            div_edges = div_edges[div_edges > LONG_STOP - 12e-9]
            m.need(div_edges, 3, "div8 at the end of the run")
            div_period = (div_edges[-1] - div_edges[0]) / (len(div_edges) - 1)
            late = ring_edges[ring_edges > div_edges[0]]
            ring_period = (late[-1] - late[0]) / (len(late) - 1)
            ratio = div_period / ring_period

    for code in (1, 2, 3, 4):
        short(code)
    for carry in range(32, 256, 32):
        short(carry - 1)
        short(carry)
    for code in (253, 254):
        short(code)
    freq = short.cache
    # the codes around 3.5 GHz, found from the frequencies known so far (monotonic in code)
    known = sorted(freq.items())
    codes, values = np.array([c for c, _ in known]), np.array([f for _, f in known])
    if not np.all(np.diff(values) > 0):
        raise m.MeasureError(f"frequency is not monotonic in code: {known}")
    near = int(round(np.interp(CARRIER, values, codes)))
    for code in (near - 1, near, near + 1):
        if 0 <= code <= 255:
            short(code)

    steps = []
    for code in sorted(freq):
        if code + 1 in freq:
            steps.append((100 * (freq[code + 1] - freq[code]) / CARRIER, code))
    for code in sorted(freq):
        print(f"f_code{code}_ghz = {freq[code] / 1e9:.5f}")
    for step, code in steps:
        print(f"step_code{code}_pct = {step:.4f}")
    if any(step <= 0 for step, _ in steps):
        raise m.MeasureError("a medium step does not raise the frequency")
    print(f"f_low_ghz = {freq[0] / 1e9:.4f}")
    print(f"f_high_ghz = {freq[255] / 1e9:.4f}")
    print(f"step_pct = {max(step for step, _ in steps):.4f}")
    print(f"step_near_carrier_pct = {max(step for step, code in steps if abs(code - near) <= 1):.4f}")
    if None not in starts:
        print(f"start_ns = {max(starts) * 1e9:.3f}")
    print(f"div8_ratio = {ratio:.4f}")
    if abs(ratio - 8) > 0.01:
        raise m.MeasureError(f"div8 runs at 1/{ratio:.3f} of the ring at code 255, not 1/8")
    print(f"cost_cpu_s_per_ns = {session.cost():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, m.MeasureError) as error:
        print(f"range: {error}", file=sys.stderr)
        sys.exit(1)
