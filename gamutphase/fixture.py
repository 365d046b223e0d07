"""The bench fixture of architecture section 5, as deck text for the command benches.

refclk comes from a 50 ohm source with 50 ps edges. Logic pins (en, inj_en, code, fine, sel, run
where a bench drives it) are driven as the calibration logic would: from a refclk edge plus a
clock-to-output, through an sg13g2 standard-cell buffer on the bench's own supply. `out` drives
250 fF of PA gate: an sg13_lv MOS gate, not an ideal capacitor.
"""

F_REF = 437.5e6
T_REF = 1.0 / F_REF
T_CARRIER = T_REF / 8
REF_DELAY = 0.5e-9        # start of the first refclk rising ramp
EDGE = 50e-12             # refclk and logic source edges (0 to 100 %)
CLK_Q = 0.15e-9           # a standard cell's clock-to-output after a refclk edge

# PA gate load: W x L = 25 um2 of sg13_lv NMOS gate: 250 fF of charge over a 0..VDD swing at tt
# (measured: 18 um2 took 224 fC for 1.2 V, about 10 fF/um2 averaged over depletion and inversion).
PA_GATE = "w=12.5u l=2u ng=1 m=1"


def ref_edge(n):
    """Start of the n-th refclk rising ramp (n = 0 is the first); its 50 % point is EDGE/2 later."""
    return REF_DELAY + n * T_REF


def supplies(vdd):
    """The DUT's supply (its current is the figure) and the bench's own, for drivers and sources."""
    return f"vdut VDD 0 {vdd}\nvbench vbd 0 {vdd}\n"


def refclk(vdd, node="refclk"):
    high = T_REF / 2 - EDGE
    return (f"vref refsrc 0 pulse(0 {vdd} {REF_DELAY:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {T_REF:.6e})\n"
            f"rref refsrc {node} 50\n")


def logic_pin(node, vdd, start_level, changes=(), cell="sg13g2_buf_1"):
    """A pin driven through a standard-cell buffer from a PWL source; changes = [(time, level 0/1)]."""
    points, level = [f"0 {start_level * vdd}"], start_level
    for when, new in changes:
        points.append(f"{when:.6e} {level * vdd}")
        points.append(f"{when + EDGE:.6e} {new * vdd}")
        level = new
    name = node.replace("[", "_").replace("]", "")
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\nxb{name} {node} {name}_src vbd 0 {cell}\n"


def static_levels(vdd):
    """A high and a low logic level, each from its own standard-cell buffer, for pins that stay put
    for the whole run (code, fine): one buffer a level drives them as a register's outputs would."""
    return logic_pin("tiehi", vdd, 1) + logic_pin("tielo", vdd, 0)


def static_bits(prefix, value, width):
    """Pins prefix0 .. prefix{width-1} holding value's bits, tied to the static levels by zero-volt
    sources (ammeters), so that each pin is its own node."""
    return "".join(f"v{prefix}{bit} {prefix}{bit} {'tiehi' if (value >> bit) & 1 else 'tielo'} 0\n" for bit in range(width))


def pa_load(node="out"):
    return f"xpa 0 {node} 0 0 sg13_lv_nmos {PA_GATE}\n"


def tran(step_ps, stop_s):
    return f".option method=trap\n.tran {step_ps}p {stop_s:.6e}\n"


FINE_MID = 16             # fine held at mid-scale
EN_AT = 0.1e-9            # en of the free-running runs
T_RUN = 3.0e-9            # run released after vring settles (injgen: one reference period after en)
CORE = "xcore VDD 0 en run 0 VDD c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 core\n"
SELECTOR = "xsel VDD 0 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 0 0 osel pre phsel\n"


def free_running(code, vdd, stop, step_ps, prescaler=False):
    """The core with its selector load at a code, no injection (inj_p low, inj_n high), released by
    a driven run at T_RUN; the prescaler on the selector's tap where asked."""
    return (".include spice/ring.spice\n.include spice/core.spice\n" + supplies(vdd)
            # en through the buffer that distributes it inside gamutphase; run as injgen's driver would
            + logic_pin("en", vdd, 0, [(EN_AT, 1)], "sg13g2_buf_16") + logic_pin("run", vdd, 0, [(T_RUN, 1)], "sg13g2_buf_8")
            + static_levels(vdd) + static_bits("c", code, 8) + static_bits("f", FINE_MID, 5) + CORE + SELECTOR
            + ("xpre VDD 0 en pre div8 prescaler\n" if prescaler else "") + tran(step_ps, stop))


WHOLE = ".include spice/ring.spice\n.include spice/core.spice\n.include spice/gamutphase.spice\n"
TOP = "xdut VDD 0 en injen refclk c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 s0 s1 s2 out div8 gamutphase\n"


def calibrating(code, vdd, stop, step_ps):
    """The whole circuit as the calibration logic runs it: en rises one clock-to-output after the
    second refclk edge with inj_en = 0 (no injection: injgen must still release the ring), sel = 0,
    the code static; out drives the PA gate."""
    return (WHOLE + supplies(vdd) + refclk(vdd) + logic_pin("en", vdd, 0, [(ref_edge(1) + CLK_Q, 1)])
            + logic_pin("injen", vdd, 0) + "vs0 s0 tielo 0\nvs1 s1 tielo 0\nvs2 s2 tielo 0\n"
            + static_levels(vdd) + static_bits("c", code, 8) + static_bits("f", FINE_MID, 5)
            + TOP + pa_load("out") + tran(step_ps, stop))
