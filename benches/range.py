#!/usr/bin/env python3
"""range: free-running frequency over the code, medium steps, start-up and the div8 check.

One ngspice session a corner, on the whole gamutphase as the calibration runs it (inj_en = 0,
fine = 16, sel = 0):
1. Wake at code 0: injgen must raise run with inj_en = 0 (second-review case C1), and the ring must
   start from rest in its 45-degree mode (start-up).
2. The code stepped while the ring runs, through codes 0 to 4 (a bank's widest relative steps),
   both sides of every coarse carry, the three codes around 3.5 GHz and the three top codes (review
   finding R10); each code's frequency is the mean period of ten cycles once the ring has settled
   (gamutphase/chip.py FreeRunning).
3. Sleep, then a wake at code 255: start-up again, from rest.
Over the whole session every interval between div8 edges must hold exactly eight ring cycles, at
every code visited up to 255 (review finding R2): a miss fails the bench, after every figure is
printed.
Prints f_low_ghz f_high_ghz step_pct start_ns (the worse of codes 0 and 255), div8_miscounts,
f_code<N>_ghz and step_code<N>_pct for every code simulated, and the cost.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamutphase import chip as ch  # noqa: E402
from gamutphase import fixture as fx  # noqa: E402
from gamutphase import measure as m  # noqa: E402
from gamutphase import runner  # noqa: E402

STEP_PS = 10                # maximum time step (ps), as the carrier bench
CARRIER = 8 * fx.F_REF
SLEEP_REFS = 4
START_RECORD = (12e-9, 24e-9)    # start-up is judged on 12 ns after run, then on 24 ns if not settled
PHR = [f"v(xdut.xcore.phr{k})" for k in range(8)]
CODES = [0, 1, 2, 3, 4] + [c for carry in range(32, 256, 32) for c in (carry - 1, carry)]
TOP = [253, 254, 255]


def startup(chip, t_run):
    """Start-up from run (seconds), running the session on as far as START_RECORD allows."""
    for length in START_RECORD:
        if chip.now < t_run + length:
            chip.run_to(t_run + length)
        data = chip.data(PHR)
        edges = []
        for name in PHR:
            t, v = data[name]
            edges.append(ch.node_edges(t, v, t_run))
        try:
            return m.startup(t_run, edges)
        except m.MeasureError as error:
            last = error
    raise last


def div8_check(chip, t_run, what):
    """(miscounted intervals, intervals checked, error) of div8 against the ring since run."""
    try:
        bad, checked = ch.div8_miscounts(chip.data([*ch.RING, "v(div8)"]), [(t_run + ch.AFTER_RUN, math.inf)], chip.vdd)
        return bad, checked, None
    except m.MeasureError as error:
        return None, 0, f"div8 at {what}: {error}"


def main():
    session = runner.Session()
    tstop = 40 * 12e-9 + 2 * START_RECORD[1] + (SLEEP_REFS + 6) * fx.T_REF
    chip = ch.Chip(session, "range", PHR, tstop, STEP_PS, fx.levels(code=0, sel=0, en=0, injen=0))
    starts, errors = {}, []
    try:
        t_en = fx.logic_time(1)
        chip.set(t_en, en=1)
        t_run0 = ch.run_time(chip, t_en)
        try:
            starts[0] = startup(chip, t_run0)
        except m.MeasureError as error:
            errors.append(f"start-up at code 0: {error}")
        ring = ch.FreeRunning(chip, 0, t_run0, on_edges=False)
        dead = []

        def measure(code):
            try:
                ring(code)
            except m.MeasureError as error:
                dead.append(code)
                print(f"range: code {code}: no free-running frequency: {error}", file=sys.stderr)

        for code in CODES:
            measure(code)
        # the codes around 3.5 GHz, from the frequencies known so far (monotonic in code)
        known = sorted(ring.cache.items())
        codes, values = np.array([c for c, _ in known]), np.array([f for _, f in known])
        near = int(round(np.interp(CARRIER, values, codes))) if np.all(np.diff(values) > 0) else None
        for code in (near - 1, near, near + 1) if near is not None else ():
            if 0 <= code <= 255:
                measure(code)
        for code in TOP:
            measure(code)
        div8 = [div8_check(chip, t_run0, "codes 0 to 255 stepped")]
        # sleep, then a wake from rest at the top code
        i_sleep = fx.edge_after(chip.now)
        chip.set(fx.logic_time(i_sleep), en=0)
        t_en = fx.logic_time(i_sleep + SLEEP_REFS)
        chip.set(t_en, en=1)
        t_run255 = ch.run_time(chip, t_en)
        try:
            starts[255] = startup(chip, t_run255)
        except m.MeasureError as error:
            errors.append(f"start-up at code 255: {error}")
        div8.append(div8_check(chip, t_run255, "code 255 after a wake"))
        sim_ns = chip.now * 1e9
    finally:
        cpu_s = chip.close()

    freq = ring.cache
    steps = [(100 * (freq[c + 1] - freq[c]) / CARRIER, c) for c in sorted(freq) if c + 1 in freq]
    for code in sorted(freq):
        print(f"f_code{code}_ghz = {freq[code] / 1e9:.5f}")
    for step, code in steps:
        print(f"step_code{code}_pct = {step:.4f}")
    monotonic = not dead and bool(np.all(np.diff([freq[c] for c in sorted(freq)]) > 0))
    for code, name in ((0, "f_low_ghz"), (255, "f_high_ghz")):
        if code in freq:
            print(f"{name} = {freq[code] / 1e9:.4f}")
    if steps and monotonic:
        print(f"step_pct = {max(step for step, _ in steps):.4f}")
    near_steps = [step for step, code in steps if near is not None and abs(code - near) <= 1]
    if near_steps:
        print(f"step_near_carrier_pct = {max(near_steps):.4f}")
    for code, value in starts.items():
        print(f"start_code{code}_ns = {value * 1e9:.3f}")
    if len(starts) == 2:
        print(f"start_ns = {max(starts.values()) * 1e9:.3f}")
    checked = sum(n for _, n, _ in div8)
    errors += [error for _, _, error in div8 if error]
    bad = sum(b for b, _, _ in div8 if b is not None)
    print(f"div8_intervals_checked = {checked}")
    if not any(error for _, _, error in div8):
        print(f"div8_miscounts = {bad}")
    print(f"simulated_ns = {sim_ns:.1f}")
    print(f"cost_cpu_min = {cpu_s / 60:.2f}")
    for error in errors:
        print(f"range: {error}", file=sys.stderr)
    if not monotonic:
        raise m.MeasureError("the frequency is not monotonic in the code, or a code does not run")
    # R2: div8 must count eight ring periods at every code, or the calibration miscounts there
    if bad or any(error for _, _, error in div8):
        raise m.MeasureError(f"div8 miscounted {bad} of {checked} intervals checked, or could not be checked")


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, m.MeasureError, ValueError) as error:
        print(f"range: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
