"""driver: NAND2(in, en) then five inverters, taper 1.7 a stage, into 250 fF of PA gate.
Writes xschem/driver.sch; run from the project root: python3 xschem/gen/driver.py [NAME=VALUE ...]
(NAME=VALUE overrides a size, for sweeps).  Sizes: the last stage must settle 250 fF + its own drains within a half
period (143 ps) at ss, 1.08 V, 85 C: tau <= ~45 ps -> R_on <= ~130 ohm."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import Sch  # noqa: E402

k = dict(a.split("=") for a in sys.argv[1:])
f = float(k.get("f", 1.0))     # scale of the last two stages (for sweeps)
s = Sch("driver.py")
s.pins([("io", "VDD"), ("io", "VSS"), ("i", "en"), ("i", "in"), ("o", "out")])
s.text("driver: out = in AND en through NAND2 + 5 inverters (6 inversions, taper 1.7). "
       "P:N per stage (NAND 1.4 x 1.8, d2/d4 1.8, d3/d5 1.85, last 1.5) set for equal rise and fall at ss, where a "
       "3.5 GHz pulse is barely 2 edge times wide and any imbalance grows along the chain. "
       "en = 0: d1 high, d2 low, ..., out low; all nodes driven, no static path.")
W = float(k.get("W", 20.0)); F = float(k.get("F", 1.7)); R = float(k.get("R", 1.8))
NS = int(k.get("NS", 6))                      # stages: NAND2 + NS-1 inverters (NS even: non-inverting)
wn = [round(W / F**(NS - 1 - i), 2) for i in range(NS)]    # inverter-equivalent N width of stage i
WN1, WP1 = round(2 * wn[0], 2), round(R * wn[0] * float(k.get("PN1", 1.4)), 2)
s.nand2("1", "in", "en", "d1", WN1, WP1,
        note=f"NAND2 = inverter N {wn[0]:g}u P {WP1:g}u (stack N doubled); in on the N next to d1; en = 0 parks d1 high")
for i in range(1, NS):
    y = "out" if i == NS - 1 else f"d{i+1}"
    ro = float(k.get("RO", 1.85))             # P:N of the stages whose output rises after in falls (d3, d5)
    wp = round((float(k.get("RL", 1.5)) if i == NS - 1 else (ro if i % 2 == 0 else R)) * wn[i], 2)
    if i == NS - 1:
        note = f"last stage: N {wn[i]:g}u: about 250 ohm at ss, 85 C; 250 fF settles to >= 90 % swing in a half period"
    elif i == 1:
        note = (f"taper x{F:g} a stage: at ss, 1.08 V, 85 C an lv inverter swings rail to rail at 3.5 GHz "
                f"only up to fanout about 2; P:N {R:g} for equal rise and fall")
    else:
        note = f"taper x{F:g}; ng folds the drains (less self-load)"
    s.mos("p", f"MP{i+1}", y, f"d{i}", "VDD", wp, ng=max(1, round(wp / 3)), note=note)
    s.mos("n", f"MN{i+1}", y, f"d{i}", "VSS", wn[i], ng=max(1, round(wn[i] / 3)))
s.cpara("Cw", "out", "VSS", "5f", note="estimated wire to the PA gate")
print("driver MOS", s.write("xschem/driver.sch"))
