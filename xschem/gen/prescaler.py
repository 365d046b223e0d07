"""prescaler: three TSPC divide-by-two stages (Yuan-Svensson, qb fed back to D), ripple clocked,
div8 buffered.  Stage sizes: the first cut's x 1.8 (stage 1) and x 1.3 (stage 2): divides 2..5 GHz at slow and
slow_cold, 2..8.5 GHz at fast and fast_cold (block bench, schematic).
Writes xschem/prescaler.sch; run from the project root: python3 xschem/gen/prescaler.py [NAME=VALUE ...]
(NAME=VALUE overrides a size, for sweeps)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import Sch  # noqa: E402

k = dict(a.split("=") for a in sys.argv[1:])
f1 = float(k.get("f1", 1.8)); f2 = float(k.get("f2", 1.3)); f3 = float(k.get("f3", 1.0))
g = lambda n, d: float(k.get(n, d))
s = Sch("prescaler.py")
s.pins([("io", "VDD"), ("io", "VSS"), ("i", "en"), ("i", "in"), ("o", "div8")])
s.text("prescaler: three TSPC toggle stages (D = own qb), stage i+1 clocked by qb of stage i; div8 = in / 8. "
       "en = 0: in (phsel.pre) is low, enb pulls qb1, qb2 low (next clocks low), en PMOS pulls qb3 high (div8 low); "
       "every gate node is driven. On en rising the first in edge toggles stage 1 from the known state.")
s.inv("en", "en", "enb", 0.15, 0.3, note="enb for the stage resets")
sz = [dict(p1=g("p1", 1.0), p2=g("p2", 1.0), n1=g("n1", 0.5), p3=g("p3", 1.0), n2=g("n2", 1.2), n3=g("n3", 1.2),
           p4=g("p4", 1.0), n4=g("n4", 0.6), n5=g("n5", 0.6)),
      dict(p1=0.6, p2=g("q2", 0.6), n1=0.3, p3=g("q3", 0.6), n2=0.7, n3=g("r3", 0.7), p4=0.8, n4=g("r4", 0.4), n5=0.4),
      dict(p1=0.5, p2=0.5, n1=0.3, p3=0.5, n2=0.6, n3=0.6, p4=0.6, n4=0.3, n5=0.3)]
clk = "in"
for i in range(3):
    w = {a: round(b * (f1 if i == 0 else (f2 if i == 1 else f3)), 2) for a, b in sz[i].items()}
    qb, a, b = f"qb{i+1}", f"a{i+1}", f"b{i+1}"
    first = i == 0
    s.mos("p", f"MP1_{i+1}", f"p{i+1}", qb, "VDD", w["p1"],
          note=f"stage {i+1}: D = qb (toggle), clock {clk}" + ("; widths x1.8 of the first cut (x1.3 in stage 2): divides 2..5 GHz at slow and slow_cold (6 GHz fails), 2..8.5 GHz at fast and fast_cold; larger gains little at ss (self-load)" if first else ", half the rate: smaller"))
    s.mos("p", f"MP2_{i+1}", a, clk, f"p{i+1}", w["p2"])
    s.mos("n", f"MN1_{i+1}", a, qb, "VSS", w["n1"])
    s.mos("p", f"MP3_{i+1}", b, clk, "VDD", w["p3"], note="precharge b while the clock is low" if first else "")
    s.mos("n", f"MN2_{i+1}", b, a, f"y{i+1}", w["n2"],
          note="b pull-down 2x the output pull-down: b falls before the output stage can dip qb" if first else "")
    s.mos("n", f"MN3_{i+1}", f"y{i+1}", clk, "VSS", w["n3"])
    s.mos("p", f"MP4_{i+1}", qb, b, "VDD", w["p4"])
    s.mos("n", f"MN4_{i+1}", qb, clk, f"z{i+1}", w["n4"])
    s.mos("n", f"MN5_{i+1}", f"z{i+1}", b, "VSS", w["n5"])
    if i < 2:
        s.mos("n", f"MNr{i+1}", qb, "enb", "VSS", 0.3, note="en = 0: qb low, so the next stage's clock is low" if first else "")
    else:
        s.mos("p", f"MPr{i+1}", qb, "en", "VDD", 0.3, note="en = 0: qb3 high, div8 low")
    clk = qb
s.inv("o", "qb3", "div8", 0.5, 0.8, note="div8 buffer: full swing into the logic's clock pin")
print("prescaler MOS", s.write(k.get("out", "xschem/prescaler.sch")))
