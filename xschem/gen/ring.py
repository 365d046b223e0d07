"""Writes xschem/ring_stage.sch, ring_bank.sch, inj_sw.sch and injgen.sch: the ring's cells. Sizes
in P, the reason for each beside its device. Run from the project's root: python3 xschem/gen/ring.py"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import Sch  # noqa: E402

P = dict(wn=9.0, wp=12.0, wl=3.0, wf=120.0, wh=120.0, wk=1.0, wni=12.0, cw="1f",
         wu=0.6, lu=0.13, mbase=64, mref=32, rl=4.0, rw=1.0,
         wsn=3.0, wsp=4.0, wrp=24.0, wc=0.8, wg=3.0, lc=0.25, wip=4.0, wdl="0.5")
X = "xschem/"

# ---------------- ring_stage ----------------
s = Sch("ring.py")
s.text("ring_stage: differential negative-skewed delay cell on vring. outn = NOT inp (NMOS MNA), early pull-up MPA "
       "from skp (stage i-2); outp likewise. Footer MNF (tail -> VSS, gate run) and header MPH (vring -> head, gate runb from this stage's own inverter on VDD) "
       "are per stage: a footer shared by the 4 stages was tried and fails, its common tail is a sneak path that pulls "
       "stage 0's outn down while parked. "
       "run = 0: both cut, MNK parks outp at 0, MPK parks outn at vring (no fight: every pull is cut).")
s.pins([("io","VDD"),("io","VSS"),("io","vring"),("i","run"),
        ("i","inn"),("i","inp"),("i","skn"),("i","skp"),("o","outp"),("o","outn")])
s.mos("nmos", "MNA", "outn", "inp", "tail", P['wn'], ng=6, note=f"input NMOS {P['wn']}u: pulls outn down; sized so the 3 fF dcc_buf + switch load is under half the node")
s.mos("nmos", "MNB", "outp", "inn", "tail", P['wn'], ng=6, note="matched to MNA (separate instance: own mismatch)")
s.mos("pmos", "MPA", "outn", "skp", "head", P['wp'], b="vring", ng=6, note=f"skew PMOS {P['wp']}u: early pull-up from stage i-2 (negative skew); wp/wn 1.33 keeps the 45-degree mode")
s.mos("pmos", "MPB", "outp", "skn", "head", P['wp'], b="vring", ng=6, note="matched to MPA")
s.mos("pmos", "MPL1", "outn", "outp", "vring", P['wl'], b="vring", note=f"cross-coupled PMOS {P['wl']}u: keeps outputs complementary; 0.4u let a 90-degree common-mode mode (p = n) win at low vring; {P['wl']}u holds 45 +/- 3 degrees down to 0.72 V at tt and fast_cold (1.6u: 57-64 degrees), for ~7 % of f")
s.mos("pmos", "MPL2", "outp", "outn", "vring", P['wl'], b="vring", note="latch twin of MPL1")
s.mos("nmos", "MNF", "tail", "run", "VSS", P['wf'], ng=12, note=f"footer {P['wf']}u, gate run (VDD level): at slow_cold, 1.0 V, f = 3.44 / 3.81 / 3.95 GHz with 45u / 120u / 600u footer and header")
s.mos("pmos", "MPH", "head", "runb", "vring", P['wh'], b="vring", ng=12, note=f"header {P['wh']}u, gate runb (VDD level, hard off above vring): cuts the skew pull-ups while parked")
s.mos("nmos", "MNK", "outp", "runb", "VSS", P['wk'], note=f"park {P['wk']}u: outp = 0 while run = 0 (no fight: all pulls cut)")
s.mos("pmos", "MPK", "outn", "run", "vring", P['wk'], b="vring", note=f"park {P['wk']}u: outn = vring while run = 0; same width as MNK: near-equal drain load on outp and outn")
s.mos("pmos", "MPI", "runb", "run", "VDD", 4.0, note="runb inverter on VDD (fast at every corner, unlike one on vring)")
s.mos("nmos", "MNI", "runb", "run", "VSS", P['wni'], ng=4, note=f"runb inverter NMOS {P['wni']}u: pulls the 45u header gate down within ~50 ps of run at slow_cold, so header and footer release together (1u let the footer lead by 200 ps and the ring started garbled)")
s.cpara("CWP","outp","VSS",P['cw'],note="estimated wire load of outp inside the cell")
s.cpara("CWN","outn","VSS",P['cw'],note="estimated wire load of outn inside the cell")
s.write(X+"ring_stage.sch")

# ---------------- ring_bank ----------------
s = Sch("ring.py")
wu, lu = P['wu'], P['lu']
s.text("ring_bank: current-source bank VDD -> vring. Every unit is a PMOS current source (wu/lu) on vbp: "
       "I(code) = I_base + (code + fine/16) x I_u, linear, so the steps are even. vbp comes from the diode MPD and the "
       "rppd resistor RREF: I_ref = (VDD - Vsg)/R (a threshold-referenced loop was tried: without a start-up circuit, beyond "
       "the device budget, it fell back to its zero state). Code and fine bits reach vring through a PMOS switch on the "
       "inverted bit, every unit fed from VDD. en = 0: MNEN opens the only path to VSS, MPVB "
       "holds vbp at VDD (every source off), MNPD (gate enb) holds vring at VSS.")
s.pins([("io","VDD"),("io","VSS"),("i","en")] + [("i",f"c{k}") for k in range(8)] +
       [("i",f"f{k}") for k in range(5)] + [("io","vring")])
s.mos("pmos", "MPD", "vbp", "vbp", "VDD", wu, l=lu, m=P['mref'], note=f"reference diode, {P['mref']} units: I_u = I_ref/{P['mref']}; large, so vbp settles within ~1 ns of en")
s.res("rppd", "RREF", "vbp", "vr", l=P['rl'], w=P['rw'], note=f"rppd {P['rw']}u x {P['rl']}u: I_ref = (VDD - Vsg)/R, starts by itself")
s.mos("nmos", "MNEN", "vr", "en", "VSS", 2.0, note="reference switch: opens the only static path with en = 0")
s.mos("pmos", "MPVB", "vbp", "en", "VDD", 0.5, note="en = 0: vbp to VDD, every current source hard off")
s.mos("pmos", "MPBASE", "vring", "vbp", "VDD", wu, l=lu, m=P['mbase'], note=f"base source, {P['mbase']} units: sets f(code 0)")
s.mos("pmos", "MPEI", "enb", "en", "VDD", 0.5, note="enb inverter (minimum)")
s.mos("nmos", "MNEI", "enb", "en", "VSS", 0.3, note="")
s.mos("nmos", "MNPD", "vring", "enb", "VSS", 1.0, note="en = 0: discharges vring within ~50 ns and holds it at VSS (a 0.15u/10u device gated by vbp left vring at 0.9 V after 60 ns, and the parked footers leaked from it)")
for k in range(8):
    s.mos("pmos", f"MPC{k}", f"d{k}", "vbp", "VDD", wu, l=lu, m=2**k, note=f"code bit {k}: {2**k} unit sources")
    s.mos("pmos", f"MPS{k}", "vring", f"b{k}", f"d{k}", 2*wu, m=2**k, note=f"switch, 2x unit width: ~15 mV drop, little headroom lost at the top code")
    s.mos("pmos", f"MPI{k}", f"b{k}", f"c{k}", "VDD", 0.5, note=f"c{k} inverter (static code: minimum)")
    s.mos("nmos", f"MNI{k}", f"b{k}", f"c{k}", "VSS", 0.3, note="")
for k in range(5):
    fw, fl = [(0.15, 0.52), (0.15, 0.26), (0.15, 0.13), (0.3, 0.13), (0.6, 0.13)][k]
    s.mos("pmos", f"MPF{k}", f"e{k}", "vbp", "VDD", fw, l=fl, note=f"fine bit {k}: {2**k}/16 unit ({fw}u/{fl}u), fed from VDD like the code units")
    s.mos("pmos", f"MPG{k}", "vring", f"g{k}", f"e{k}", max(0.3, 2 * fw), note="fine switch on the inverted bit, 2x the source's width" if k == 0 else "")
    s.mos("pmos", f"MPJ{k}", f"g{k}", f"f{k}", "VDD", 0.5, note=f"f{k} inverter (static: minimum)" if k == 0 else "")
    s.mos("nmos", f"MNJ{k}", f"g{k}", f"f{k}", "VSS", 0.3)
s.write(X+"ring_bank.sch")

# ---------------- inj_sw ----------------
s = Sch("ring.py")
s.text("inj_sw: transmission gate across one stage's differential (outp to outn). inj_p high / inj_n low during the "
       "injection pulse pulls the pair to its crossing. Dummy: inj_p = VSS, inj_n = VDD (same load on every stage).")
s.pins([("io","VDD"),("io","VSS"),("i","inj_p"),("i","inj_n"),("io","outp"),("io","outn")])
s.mos("nmos", "MN", "outp", "inj_p", "outn", P['wsn'], note=f"NMOS {P['wsn']}u: its strength against the stage sets the phase pull per pulse (lock range)")
s.mos("pmos", "MP", "outp", "inj_n", "outn", P['wsp'], note=f"PMOS {P['wsp']}u: conducts near vring where the NMOS is weak")
s.write(X+"inj_sw.sch")

# ---------------- injgen ----------------
s = Sch("ring.py")
s.text("injgen: refclk -> PMOS pass latch MPX (transparent while refclk is low, D = en) -> NAND MN1/MP1 (gckb) -> "
       "inverter chain a1..a4; inj_n = NAND3(a1, a2, inj_en): a pulse of one inverter delay per rising edge. "
       "run: three set-latches (reset by en = 0): A set by a3 (end of pulse 1), B set by A & a4 (refclk low after it), "
       "R set by B & a3 (end of pulse 2, the first pulse one full period after en). run does not depend on inj_en. "
       "en = 0: x = 0 holds gckb high, refclk toggles only gates (no VDD current).")
s.pins([("io","VDD"),("io","VSS"),("i","en"),("i","inj_en"),("i","refclk"),
        ("o","inj_p"),("o","inj_n"),("o","run")])
def inv(n, a, y, wp=0.6, wn=0.3, l=0.13, note=""):
    s.mos("pmos", "MP"+n, y, a, "VDD", wp, l=l, note=note)
    s.mos("nmos", "MN"+n, y, a, "VSS", wn, l=l)
inv("EI","en","enb",note="enb")
s.mos("pmos", "MPX", "x", "refclk", "en", 0.6, note="gating latch: passes en only while refclk is low, so en never cuts or starts a pulse mid-way (no runt); x is refreshed every low phase")
s.mos("nmos", "MNX", "x", "enb", "VSS", 0.6, note="en = 0: x = 0 at once (state reset, no float)")
# NAND2 gckb = !(refclk & x)
s.mos("pmos", "MP1A", "gckb", "refclk", "VDD", 1.0, note="first gate: NAND(refclk, x)")
s.mos("pmos", "MP1B", "gckb", "x", "VDD", 1.0)
s.mos("nmos", "MN1A", "gckb", "refclk", "n1", 1.0)
s.mos("nmos", "MN1B", "n1", "x", "VSS", 1.0)
inv("A1","gckb","a1",1.2,0.6,note="a1 = gated refclk")
inv("A2","a1","a2",P['wc'],P['wc']/2,l=P['lc'],note=f"delay a2 ({P['wc']}u/{P['lc']}u): sets the pulse width; a3, a4 time the run latches")
inv("A3","a2","a3",P['wc'],P['wc']/2)
inv("A4","a3","a4",P['wc'],P['wc']/2)
# NAND3 inj_n = !(a1 & a4 & inj_en)
s.mos("pmos", "MP3A", "inj_n", "a1", "VDD", P['wg'], note="NAND3: inj_n low for a1 & a2 & inj_en (a2 = a1 one delay late): the pulse; drives the switch PMOS")
s.mos("pmos", "MP3B", "inj_n", "a2", "VDD", P['wg'])
s.mos("pmos", "MP3C", "inj_n", "inj_en", "VDD", P['wg'])
s.mos("nmos", "MN3A", "inj_n", "a1", "n3a", P['wg'])
s.mos("nmos", "MN3B", "n3a", "a2", "n3b", P['wg'])
s.mos("nmos", "MN3C", "n3b", "inj_en", "VSS", P['wg'])
inv("IP","inj_n","inj_p",P["wip"],P["wip"]/2,note="inj_p drives the switch NMOS")
# latch A: sa, qa; set by a3
def latch(nm, sets, q, wo_p=0.6, wo_n=0.3, ws=0.6, ng=1):
    sn = "s"+nm
    s.mos("pmos", "MPR"+nm, sn, "en", "VDD", max(1.0, ws), note=f"latch {nm} reset (en = 0: s high, q low)")
    prev = sn
    for i, g in enumerate(sets):
        nxt = "VSS" if i == len(sets)-1 else f"t{nm}{i}"
        s.mos("nmos", f"MNS{nm}{i}", prev, g, nxt, ws, note=("set stack" if i == 0 else ""))
        prev = nxt
    s.mos("pmos", "MPO"+nm, q, sn, "VDD", wo_p, ng=ng, note="output inverter" + (f" {wo_p}u/{wo_n}u: drives run (~0.7 pF: 4 footers of 120u and the runb inverters)" if ng > 1 else ""))
    s.mos("nmos", "MNO"+nm, q, sn, "VSS", wo_n, ng=ng)
    s.mos("pmos", "MPK"+nm, sn, q, "VDD", 0.15, l=0.5, note="weak keeper (set and reset overpower it)")
    s.mos("nmos", "MNK"+nm, sn, q, "VSS", 0.15, l=0.5)
latch("a",["a3"],"qa")
latch("b",["a4","qa"],"qb")
latch("r",["a3","qb"],"run",P['wrp'],P['wrp']/2,ws=2.0,ng=4)
s.write(X+"injgen.sch")
