#!/usr/bin/env python3
"""ring_range: free-running frequency of the ring against its code, steps, fine and start-up.

The ring (four ring_stage, ring_bank, four inj_sw) with injgen, inj_en = 0 (as in calibration:
injgen still holds the ring for its start and releases it), refclk from 50 ohm, en and every code
and fine pin through an sg13g2 buffer. Each ph_r node carries, besides the ring's own devices, two
stand-ins for dcc_buf inputs: kit MOS gates of about 1.5 fF each (an NMOS and a PMOS gate, 0.35u x
0.2u, measured 1.55 fF over 0..1 V at tt) until the new dcc_buf lands.

Runs per corner (one ngspice thread each, limits by count of cycles):
  start000, start255  from rest (en low) at codes 0 and 255: start-up from run (gamutphase.measure
                      startup on the eight ph_r), f(0) and f(255) as defined (mean period over 10
                      cycles after 3 ns, counted from the ring's release at the end of the hold),
                      vring at code 255.
  sweep               the code stepped while the ring runs, as the calibration does: codes 0..4,
                      both sides of every coarse carry, 253..255; each code held 3 ns (7 ns after a
                      jump of more than one code), then 10 cycles counted.
  near                the three codes around 3.5 GHz (found from sweep) and the fine word at the
                      middle one: fine 0, 1, 2, 4, 8, 16, 31, 20 cycles each.
Frequencies are taken on ph_r[0] at the middle of its own swing.
Prints f_low_ghz f_high_ghz step_pct step_near_carrier_pct start_ns vring_top_v, f_code<N>_ghz,
step_code<N>_pct, fine<N>_mhz (offset from fine 16), cost_cpu_s_per_ns.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gamutphase import fixture as fx  # noqa: E402
from gamutphase import measure as m  # noqa: E402
from gamutphase import runner  # noqa: E402

STEP_PS = 5
CARRIER = 8 * fx.F_REF
EN_AT = fx.ref_edge(1) + fx.CLK_Q
SETTLE = 3e-9            # after a code change (and after the ring's release)
JUMP = 4e-9              # extra settling after a jump of more than one code
SWEEP_T0 = 14e-9         # first code change of a sweep: the hold has ended and the bias settled by then
PHR = [f"v(phr{k})" for k in range(8)]
PROBES = ["v(run)", "v(park_p)", "v(vring)"]

RING = (".include spice/ring.spice\n"
        "* two dcc_buf input stand-ins on every ph_r node (kit MOS gates, about 1.5 fF each)\n"
        ".subckt dccload VDD VSS n\n"
        "xn VSS n VSS VSS sg13_lv_nmos w=0.35u l=0.2u ng=1 m=1\n"
        "xp VDD n VDD VDD sg13_lv_pmos w=0.35u l=0.2u ng=1 m=1\n"
        ".ends dccload\n"
        "* injgen on its own supply source (vinjd), so that its current is told apart from the ring's\n"
        "vinjd VDDI 0 {vdd}\n"
        "xinj VDDI 0 vring en injen refclk inj_p inj_n park_p park_n run injgen\n"
        "xring VDD 0 en run injen inj_p inj_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4\n"
        "+ phr0 phr1 phr2 phr3 phr4 phr5 phr6 phr7 park_p park_n vring ring\n"
        + "".join(f"xla{k} VDD 0 phr{k} dccload\nxlb{k} VDD 0 phr{k} dccload\n" for k in range(8)))


def bits(prefix, width, schedule, vdd):
    """Pins prefix0.. driven through buffers from PWL sources: schedule = [(time, value)], first at 0."""
    text = ""
    for bit in range(width):
        start = (schedule[0][1] >> bit) & 1
        changes, level = [], start
        for when, value in schedule[1:]:
            new = (value >> bit) & 1
            if new != level:
                changes.append((when, new))
                level = new
        text += fx.logic_pin(f"{prefix}{bit}", vdd, start, changes)
    return text


def deck(vdd, code_schedule, fine_schedule, stop):
    return (RING.replace("{vdd}", str(vdd)) + fx.supplies(vdd) + fx.refclk(vdd) + fx.logic_pin("en", vdd, 0, [(EN_AT, 1)])
            + fx.logic_pin("injen", vdd, 0) + bits("c", 8, code_schedule, vdd) + bits("f", 5, fine_schedule, vdd)
            + fx.tran(STEP_PS, stop))


def mid_edges(t, v, start, stop):
    """Rising crossings of a ring node at the middle of its swing within [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if not inside.any() or v[inside].max() - v[inside].min() < 0.1:
        raise m.MeasureError(f"the ring node does not swing between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    level = 0.5 * (v[inside].max() + v[inside].min())
    edges = m.crossings(t, v, level, "rise")
    return edges[(edges >= start) & (edges <= stop)]


def window(code):
    """Hold time of one code: 3 ns, then 10 cycles of the slowest ring expected there, with margin."""
    return SETTLE + 11.0 / (1.5e9 + 8e6 * code) + 0.3e-9


def stepped(session, name, codes, fines, cycles):
    """One run with (code, fine) pairs applied in turn; returns [(code, fine, f)] and the data."""
    t, sched_c, sched_f, spans = SWEEP_T0, [(0, codes[0])], [(0, fines[0])], []
    for i, (code, fine) in enumerate(zip(codes, fines)):
        hold = window(code) + (cycles - 10) / (1.5e9 + 8e6 * code)
        # after a jump of more than one code (and for the first code) vring moves far, and with its
        # 10 pF it needs longer than 3 ns to settle: the code is held JUMP longer before its count
        jump = JUMP if i == 0 or abs(code - codes[i - 1]) > 1 else 0.0
        hold += jump
        if i:
            sched_c.append((t, code))
            sched_f.append((t, fine))
        spans.append((t + jump, t + hold))
        t += hold
    stop = t
    data = session.run(name, deck(session.vdd, sched_c, sched_f, stop), [PHR[0], "v(vring)"], stop * 1e9)
    tt, v = data[PHR[0]]
    out = []
    for (code, fine), (start, end) in zip(zip(codes, fines), spans):
        edges = mid_edges(tt, v, start + SETTLE, end)
        out.append((code, fine, m.free_running_freq(edges, start + SETTLE, cycles=cycles)))
    return out, data


def from_rest(session, code):
    """The ring from rest at a code: start-up from run, f by the definition, vring at the end."""
    stop = SWEEP_T0 + 14e-9
    data = session.run(f"start{code:03d}", deck(session.vdd, [(0, code)], [(0, fx.FINE_MID)], stop),
                       PHR + PROBES, stop * 1e9)
    mid = session.vdd / 2
    t_run = m.need(m.crossings(*data["v(run)"], mid, "rise"), 1, "run with inj_en = 0")[0]
    # park_p swings 0..vring, and vring may still be rising when the hold ends (ss, -40 C, code 0):
    # the hold ends where park_p falls through half of its own highest level
    t_park, v_park = data["v(park_p)"]
    t_rel = m.need(m.crossings(t_park, v_park, 0.5 * float(np.max(v_park)), "fall"), 1,
                   "the end of the start hold")[0]
    edges = []
    for name in PHR:
        t, v = data[name]
        edges.append(mid_edges(t, v, t_rel, stop))
    start = m.startup(t_run, edges)
    freq = m.free_running_freq(edges[0], t_rel + SETTLE, cycles=10)
    t, v = data["v(vring)"]
    return start, freq, float(np.mean(v[t > stop - 3e-9])), t_run, t_rel


def main():
    session = runner.Session()
    failures = []
    starts, freqs = {}, {}
    for code in (0, 255):
        try:
            start, freq, vring, t_run, t_rel = from_rest(session, code)
            starts[code], freqs[code] = start, freq
            print(f"start_code{code}_ns = {start * 1e9:.3f}")
            print(f"release_code{code}_ns = {(t_rel - t_run) * 1e9:.3f}")
            print(f"vring_code{code}_v = {vring:.4f}")
        except m.MeasureError as error:
            failures.append(f"from rest at code {code}: {error}")

    sweep = [0, 1, 2, 3, 4]
    for carry in range(32, 256, 32):
        sweep += [carry - 1, carry]
    sweep += [253, 254, 255]
    measured = {}
    try:
        result, _ = stepped(session, "sweep", sweep, [fx.FINE_MID] * len(sweep), 10)
        measured.update({code: f for code, _, f in result})
    except m.MeasureError as error:
        failures.append(f"code sweep: {error}")

    near = None
    if measured:
        codes = np.array(sorted(measured))
        values = np.array([measured[c] for c in codes])
        if np.all(np.diff(values) > 0) and values[0] < CARRIER < values[-1]:
            near = int(round(np.interp(CARRIER, values, codes)))
    fine_pts = [0, 1, 2, 4, 8, 16, 31]
    fine = {}
    if near is not None:
        around = [c for c in (near - 1, near, near + 1) if 0 <= c <= 255]
        mid = min(max(near, 0), 255)
        codes = around + [mid] * len(fine_pts)
        fines = [fx.FINE_MID] * len(around) + fine_pts
        try:
            result, _ = stepped(session, "near", codes, fines, 20)
            for code, fn, f in result[:len(around)]:
                measured.setdefault(code, f)
            fine = {fn: f for _, fn, f in result[len(around):]}
        except m.MeasureError as error:
            failures.append(f"near-carrier run: {error}")

    for code in sorted(measured):
        print(f"f_code{code}_ghz = {measured[code] / 1e9:.5f}")
    steps = [(100 * (measured[c + 1] - measured[c]) / CARRIER, c) for c in sorted(measured) if c + 1 in measured]
    for step, code in steps:
        print(f"step_code{code}_pct = {step:.4f}")
    for fn in sorted(fine):
        print(f"fine{fn}_mhz = {(fine[fn] - fine[fx.FINE_MID]) / 1e6:.3f}")
    if 0 in freqs:
        print(f"f_low_ghz = {freqs[0] / 1e9:.4f}")
    if 255 in freqs:
        print(f"f_high_ghz = {freqs[255] / 1e9:.4f}")
    if steps:
        print(f"step_pct = {max(s for s, _ in steps):.4f}")
    near_steps = [s for s, c in steps if near is not None and abs(c - near) <= 1]
    if near_steps:
        print(f"step_near_carrier_pct = {max(near_steps):.4f}")
    if len(starts) == 2:
        print(f"start_ns = {max(starts.values()) * 1e9:.3f}")
    print(f"cost_cpu_s_per_ns = {session.cost():.3f}")
    if steps and min(s for s, _ in steps) <= 0:
        failures.append("a code does not raise the frequency")
    order = [fine[k] for k in sorted(fine) if k != 20]
    if fine and not all(b > a for a, b in zip(order, order[1:])):
        failures.append("the fine word is not monotonic at the bits measured")
    if failures:
        raise m.MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (runner.RunError, m.MeasureError) as error:
        print(f"ring_range: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
