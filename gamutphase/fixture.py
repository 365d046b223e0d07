"""The bench fixture of architecture section 5, as deck text for the command benches.

refclk comes from a 50 ohm source with 50 ps edges. Logic pins (en, inj_en, code, sel) are driven
as the calibration logic would: each from its own sg13g2 standard-cell buffer (a register's output
stage) on the bench's own supply, whose input a bench steps one clock-to-output after a refclk
edge (`alter` of the pin's source in an ngspice session). fine is held at mid-scale by two tie
buffers. `out` drives 250 fF of PA gate: an sg13_lv MOS gate, not an ideal capacitor.
"""

F_REF = 437.5e6
T_REF = 1.0 / F_REF
T_CARRIER = T_REF / 8
REF_DELAY = 0.5e-9        # start of the first refclk rising ramp
EDGE = 50e-12             # refclk source edges (0 to 100 %)
CLK_Q = 0.15e-9           # a standard cell's clock-to-output after a refclk edge
FINE_MID = 16             # fine held at mid-scale

# PA gate load: W x L = 25 um2 of sg13_lv NMOS gate: 250 fF of charge over a 0..VDD swing at tt
# (measured: 18 um2 took 224 fC for 1.2 V, about 10 fF/um2 averaged over depletion and inversion).
PA_GATE = "w=12.5u l=2u ng=1 m=1"

CODE_PINS = [f"c{bit}" for bit in range(8)]
SEL_PINS = [f"s{bit}" for bit in range(3)]
PINS = ["en", "injen", *CODE_PINS, *SEL_PINS]

WHOLE = ".include spice/ring.spice\n.include spice/core.spice\n.include spice/gamutphase.spice\n"
TOP = "xdut VDD 0 en injen refclk c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 s0 s1 s2 out div8 gamutphase\n"


def ref_edge(n):
    """Start of the n-th refclk rising ramp (n = 0 is the first); its 50 % point is EDGE/2 later."""
    return REF_DELAY + n * T_REF


def logic_time(n):
    """When the logic's outputs change after refclk edge n: one clock-to-output after it."""
    return ref_edge(n) + CLK_Q


def edge_after(t):
    """The first refclk edge n whose logic time falls after t."""
    n = int((t - REF_DELAY - CLK_Q) / T_REF) + 1
    while logic_time(n) <= t:
        n += 1
    return n


def supplies(vdd):
    """The DUT's supply (its current is the figure) and the bench's own, for drivers and sources."""
    return f"vdut VDD 0 {vdd}\nvbench vbd 0 {vdd}\n"


def refclk(vdd, node="refclk"):
    high = T_REF / 2 - EDGE
    return (f"vref refsrc 0 pulse(0 {vdd} {REF_DELAY:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {T_REF:.6e})\n"
            f"rref refsrc {node} 50\n")


def source(pin):
    """The name of the DC source behind a logic pin's buffer (the one a bench alters)."""
    return f"v{pin}src"


def pin(node, vdd, level, cell="sg13g2_buf_1"):
    """A logic pin: a DC source (level 0 or 1) into a standard-cell buffer on the bench supply."""
    return f"{source(node)} {node}_src 0 dc {level * vdd}\nxb{node} {node} {node}_src vbd 0 {cell}\n"


def static_bits(prefix, value, width, vdd):
    """Pins prefix0 .. prefix{width-1} held at value's bits for the whole run, from a high and a low
    tie buffer through zero-volt sources (ammeters), so that each pin is its own node."""
    text = pin("tiehi", vdd, 1) + pin("tielo", vdd, 0)
    return text + "".join(f"v{prefix}{bit} {prefix}{bit} {'tiehi' if (value >> bit) & 1 else 'tielo'} 0\n"
                          for bit in range(width))


def levels(code=None, sel=None, **named):
    """{pin: 0/1} for a code, a sel and any named pins (en=1, injen=0)."""
    found = dict(named)
    if code is not None:
        if not 0 <= code <= 255:
            raise ValueError(f"code {code} is outside 0..255")
        found.update({name: (code >> bit) & 1 for bit, name in enumerate(CODE_PINS)})
    if sel is not None:
        if not 0 <= sel <= 7:
            raise ValueError(f"sel {sel} is outside 0..7")
        found.update({name: (sel >> bit) & 1 for bit, name in enumerate(SEL_PINS)})
    return found


def pa_load(node="out"):
    return f"xpa 0 {node} 0 0 sg13_lv_nmos {PA_GATE}\n"


def whole(vdd, start):
    """The whole circuit as the calibration logic and the PA see it: every logic pin at its level in
    `start` (a dict from `levels`), fine at mid-scale, out into the PA gate."""
    missing = [name for name in PINS if name not in start]
    if missing:
        raise ValueError(f"no start level for {', '.join(missing)}")
    return (WHOLE + supplies(vdd) + refclk(vdd) + "".join(pin(name, vdd, start[name]) for name in PINS)
            + static_bits("f", FINE_MID, 5, vdd) + TOP + pa_load("out"))
