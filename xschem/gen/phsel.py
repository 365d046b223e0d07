"""phsel: 8:1 phase selector, one-hot first level + symmetric NAND/NOR tree.  Writes xschem/phsel.sch;
run from the project's root: python3 xschem/gen/phsel.py [NAME=VALUE ...] (NAME=VALUE overrides a size).
L1: g[j] = NAND3(ph[j], d[j%4], e2[j/4])   one-hot: only the selected phase toggles past L1
L2: h[p] = NAND2s(g[p], g[p+4])             (= ph[sel] in the selected pair, else 0)
L3: hb = not h (inverter)
L4: i = NAND2s(hb[2q], hb[2q+1]), L5: ib = not i; L6: out = NAND2s(ib0, ib1) (= ph[sel]);
pre = out through two inverters.
Every select crosses the same four gates in the same positions (symmetric NAND2/NOR2: either input
sees the same stack), with the idle inputs at the same static level: skew and duty are the same for
every select whatever the rise/fall balance of each gate.  Select bits retimed: three TSPC D flip-flops clocked by pre (rising edge), D = s[i], qb -> two inverters -> decoder;
en = 0 resets them to select 0 (qb high).  pre is the selected carrier (common to every select) and its load stays off out.
predecode d[m] = (s1 s0 == m), e2[b] = (s2 == b) & en."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import Sch  # noqa: E402

k = dict(a.split("=") for a in sys.argv[1:])
g = lambda n, d: float(k.get(n, d))
s = Sch("phsel.py")
s.pins([("io", "VDD"), ("io", "VSS"), ("i", "en")] + [("i", f"ph{i}") for i in range(8)] +
        [("i", "s0"), ("i", "s1"), ("i", "s2"), ("o", "out"), ("o", "pre")])
s.text("phsel: L1 one-hot NAND3(ph[j], d[j%4], e2[j/4]) -> L2 NAND2 of (ph[p], ph[p+4]) -> inv -> L4 NAND2 -> inv -> L6 NAND2 = out; "
       "pre = out through two inverters. Only the selected phase toggles past L1; every select crosses the same "
       "four gates in the same (symmetric) positions with the same idle levels on the other inputs.")
s.text("Sleep (en = 0): e2 low -> every g high, h low, i high, out low, pre low; select flops reset to 0 (qb high by MFr), "
       "pre low, flop nodes a, b, qb driven (the stack nodes fp, fy between two off devices sit at leakage level, as in the prescaler). "
       "Select bits retimed by TSPC flops clocked by pre rising: a select change reaches the decoder a fixed delay after a pre edge "
       "(s change to out: 0.6 to 2.5 carrier periods); the switch shows one shortened high pulse (75 ps at slow, 100 ps at tt) or one missing pulse, "
       "as the unretimed selector did.", y=-700)
# L1
W1N, W1S, W1P, W1H = g("w1n", 1.4), g("w1s", 4.0), g("w1p", 1.7), g("w1h", 1.2)
for j in range(8):
    s.nand3(f"L1_{j}", f"ph{j}", f"d{j % 4}", f"e2{j // 4}", f"g{j}", W1N, W1S, W1H, W1P,
            note=("L1: ph[j] on the N next to g (at VSS, the big enable drains would load it: no toggling at ss); "
                  "static enables below, 4u (the 3-stack pulls down like a 0.9u N); ph load N 1.4u + P 1.7u (6 fF), the same for every j; "
                  "enable PMOS 1.2u hold an idle g high against its ph kicking through the top N: that kick reaches the selected L2 gate "
                  "T/8 before (odd select) or after (even) its edge")if j == 0 else "")
for p in range(4):
    s.nand2s(f"L2_{p}", f"g{p}", f"g{p+4}", f"h{p}", g("w2n", 2.1), g("w2p", 2.2),
             note="L2: symmetric NAND2 (split N stacks) of g[p] and g[p+4]: both see the same delay, and the idle one (its ph kicking through its top N) moves half a period away from the selected edge for either, so the kick is the same for both (pairing p, p+1 put it T/8 after for one and T/8 before for the other: 2 ps)" if p == 0 else "")
    s.inv(f"3_{p}", f"h{p}", f"hb{p}", g("w3n", 1.7), g("w3p", 2.6),
          note="L3: inverter, not a NOR2: at ss a 2-stack PMOS needs 4x the N width, the NOR2 input load then halves its own drive" if p == 0 else "")
for q in range(2):
    s.nand2s(f"L4_{q}", f"hb{2*q}", f"hb{2*q+1}", f"i{q}", g("w4n", 2.95), g("w4p", 2.9),
             note="L4: symmetric NAND2, fanout about 1.3" if q == 0 else "")
    s.inv(f"5_{q}", f"i{q}", f"ib{q}", g("w5n", 2.2), g("w5p", 3.4), note="L5: inverter" if q == 0 else "")
s.nand2s("L6", "ib0", "ib1", "out", g("w6n", 4.4), g("w6p", 4.3),
         note="L6: symmetric NAND2 -> out = ph[sel]; drives the driver input (5.6u) and pre's first inverter (2.2u)")
s.inv("pa", "out", "prb", g("npa", 1.6), g("ppa", 2.3), note="pre buffer: its small input keeps the load off out")
s.inv("pb", "prb", "pre", g("npb", 3.2), g("ppb", 4.6), note="pre: prescaler stage-1 clock (about 7u of gate, 2 stacks) and the three select flops (4.5u): sharp edges so the TSPC divides to 5 GHz at ss (2.6u / 3.8u: div8 wrong at 3.5 GHz in the system at slow)")
# select bits: retimed by three TSPC D flip-flops clocked by pre (rising edge): the selected carrier,
# common to every select, and its load on pre never reaches out (out sees only the pre buffer's input).
F = dict(p1=g("fp1", 0.5), p2=g("fp2", 0.5), n1=g("fn1", 0.3), p3=g("fp3", 0.4), n2=g("fn2", 0.5),
         n3=g("fn3", 0.5), p4=g("fp4", 0.4), n4=g("fn4", 0.2), n5=g("fn5", 0.2), r=g("fr", 0.15), c=g("fc", 0.3))
for i in range(3):
    nt = i == 0
    D, a, b, qb = f"s{i}", f"fa{i}", f"fb{i}", f"qb{i}"
    s.mos("p", f"MF1_{i}", f"fp{i}", D, "VDD", F["p1"],
          note="select flop (TSPC, Yuan-Svensson, D = s[i]), clock pre: stage 1 a = not D while pre is low "
               "(P stack 0.5u / N stack 0.3u: a rises and falls at about the same rate, so a rising and a falling bit have the same setup)" if nt else "")
    s.mos("p", f"MF2_{i}", a, "pre", f"fp{i}", F["p2"])
    s.mos("n", f"MF3_{i}", a, D, f"fx{i}", F["n1"],
          note="stage-1 pull-down also gated by prb (off while pre is high): a D rise after the pre edge no longer "
               "reaches a, so a rising and a falling bit are sampled at the same instant (else a 1 -> 2 change could "
               "take the two bits on different edges: one carrier period at select 3 or 0)" if nt else "")
    s.mos("n", f"MF3c_{i}", f"fx{i}", "prb", "VSS", F["c"])
    s.mos("p", f"MF4_{i}", b, "pre", "VDD", F["p3"],
          note="stage 2: b precharged while pre is low, = not a on pre rising" if nt else "")
    s.mos("n", f"MF5_{i}", b, a, f"fy{i}", F["n2"],
          note="b pull-down 2.5x the output pull-down: b falls before the output stage dips qb (D = 0: 0.27 V dip, < 20 mV at s[i]t)" if nt else "")
    s.mos("n", f"MF6_{i}", f"fy{i}", "pre", "VSS", F["n3"])
    s.mos("p", f"MF7_{i}", qb, b, "VDD", F["p4"],
          note="stage 3: qb = not D, updated at pre rising, held while pre is low" if nt else "")
    s.mos("n", f"MF8_{i}", qb, "pre", f"fz{i}", F["n4"])
    s.mos("n", f"MF9_{i}", f"fz{i}", b, "VSS", F["n5"])
    s.mos("p", f"MFr_{i}", qb, "en", "VDD", F["r"],
          note="reset: en = 0 holds qb high (select 0); pre is low in sleep, so no path through MF8" if nt else "")
    s.inv(f"t{i}", qb, f"s{i}t", 0.5, 0.9, note="s[i]t = retimed s[i]; qb sees only this gate (1.4u)" if nt else "")
    s.inv(f"b{i}", f"s{i}t", f"s{i}n", 0.5, 0.9, note="s[i]n; each of s[i]t, s[i]n drives two decoder NOR2s" if nt else "")
s.inv("en", "en", "enb", 0.5, 0.9, note="enb for the s2 enables")
for m in range(4):
    a = "s0n" if m & 1 else "s0t"
    b = "s1n" if m & 2 else "s1t"
    s.nor2(f"D{m}", a, b, f"d{m}", 0.5, 1.6, note="predecode d[m] = (s1 s0 == m): drives two L1 N gates (8u): settles in about 100 ps at ss after a select change (a slow ramp leaves the L1 stack half on for cycles)" if m == 0 else "")
s.nor2("E0", "s2t", "enb", "e20", 0.7, 3.0, note="e2[0] = not s2 and en; drives four L1 N gates (16u), same settling as d")
s.nor2("E1", "s2n", "enb", "e21", 0.7, 3.0)
print("phsel MOS", s.write("xschem/phsel.sch"))
