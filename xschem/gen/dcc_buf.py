"""Writes xschem/dcc_buf.sch: the duty-cycle-correction buffer. Sizes in P, the reason for each
beside its device. Run from the project's root: python3 xschem/gen/dcc_buf.py"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sch import Sch  # noqa: E402

P = dict(
    wf1=2.0,                       # stage-1 footer
    c_cc=1.3,                      # coupling cmim side (um): 2.5 fF, series load on the ring near 1.5 fF
    c_d=1.2,                       # replica of node a's load (cmim side, um)
    l_r1=20.0,                     # bias rhigh length (um), w 0.5: about 60 kohm
    wn1=0.3, wp1=0.6,              # first stage
    wnt=0.15, wpt=0.3, lt=1.6,     # trim inverter on n1, gate vdcc
    wng=0.4, wpg=0.8,              # gain stage n1 -> n2
    wn2=0.5, wp2=1.0,              # outb stage
    wn3=0.7, wp3=1.2,              # out stage (P/N 1.7: centres the duty, see note)
    wtg=0.15, wtgp=0.45, ltg=0.25, c_f=5.0,    # filter TG and cap side
    wna=0.15, wpa=0.3, la=0.5,     # error amp inverters
    wfa=1.0,                       # amp footer
    c_v2=9.0,                      # wake-kick cap to en, side (um): 120 fF
    c_v=9.4,                       # vdcc cap to VSS, side (um): 130 fF
)

s = Sch("dcc_buf.py", cols=6)
s.pins([("io", "VDD"), ("io", "VSS"), ("i", "en"), ("i", "inp"), ("i", "inn"), ("o", "out")])
s.text("dcc_buf: duty-cycle-correction buffer, out = ph[k] full swing, in phase with inp.\n"
       "Stage 1: inp AC-coupled (CC) into a; inverter a -> n1 self-biased by R1 (n1 -> a), so a and the mean of n1 sit at its trip point\n"
       "and the open-loop duty is near 50 % (tt, fast, fast_cold; the slow corners do not yet reach full swing); inn sees an equal load (CCD, CD, RD).\n"
       "a -> n1 -> n2 -> outb -> out (four inversions, out in phase with inp).\n"
       "Trim: a weak long-L inverter with gate vdcc (MPT/MNT) adds its current on n1: vdcc up -> n1 low longer -> out duty up.\n"
       "Loop: out and outb through TG-RC filters (fo, fob) into a class-AB inverter error amplifier:\n"
       "i(vdcc) = gm (fob - fo) (fo inverter MPB/MNB direct, fob inverter MPA/MNA mirrored by MPD/MND -> MPO/MNO).\n"
       ""
       "CV (to VSS) and CV2 (to en) together are the dominant pole (integrator).\n"
       "Sleep (en=0): stage-1 footer and amp header off; fob = outb = VDD and fo equalised to it (MPEQ), so the amp parks vdcc at 0;\n"
       "vdcc = 0 holds n1 = VDD through MPT, a = VDD through R1, n2 = 0, outb = VDD, out = 0; d = 0 through RD. No static path.\n"
       "Wake: en's rising edge lifts vdcc through CV2 by VDD*CV2/(CV+CV2) = 0.48 VDD, near its working point (0.45..0.48 VDD at tt and fast),\n"
       "so the loop only trims the last 40..90 mV instead of slewing from 0: settles in 12 ns at tt, 16..27 ns at the fast corners.")
p = P
s.mos("pmos", "MPEN", "enb", "en", "VDD", 0.3, note="enable inverter: static, min size")
s.mos("nmos", "MNEN", "enb", "en", "VSS", 0.15, note="enable inverter")
s.cmim("CC", "inp", "a", p['c_cc'], note="coupling 2.5 fF (1.3 um square): about 60 % of vring reaches a; series ring load 1.5 fF (2 fF at most)")
s.res("rhigh", "R1", "n1", "a", p['l_r1'], note="self-bias 60k: the mean of n1 and the DC of a both sit at stage 1's trip point; droop of a under 0.15 V a half period")
s.cmim("CCD", "inn", "d", p['c_cc'], note="equal load on inn: same coupling cap")
s.cmim("CD", "d", "VSS", p['c_d'], note="1.2 um square: replica of node a's load (gates with Miller, R1 end), so inp and inn load the ring alike")
s.res("rhigh", "RD", "d", "VSS", p['l_r1'], note="replica R, d defined")
s.mos("pmos", "MP1", "n1", "a", "VDD", p['wp1'], note="stage 1: small for input load; same P/N ratio as the gain stage, so their trip points match")
s.mos("nmos", "MN1", "n1", "a", "sf", p['wn1'], note="stage 1")
s.mos("nmos", "MNF1", "sf", "en", "VSS", p['wf1'], note="stage-1 footer: off in sleep")
s.mos("pmos", "MPT", "n1", "vdcc", "VDD", p['wpt'], p['lt'], note="trim: weak inverter on n1, L 1.6: stronger than L 2 so the fast corners settle, weak enough for overshoot < 20 % at tt; holds n1 = VDD in sleep (vdcc = 0)")
s.mos("nmos", "MNT", "n1", "vdcc", "VSS", p['wnt'], p['lt'], note="trim")
s.mos("pmos", "MPG", "n2", "n1", "VDD", p['wpg'], note="gain stage: same P/N ratio as stage 1 (matched trip), fanout 1.3")
s.mos("nmos", "MNG", "n2", "n1", "VSS", p['wng'], note="gain stage")
s.mos("pmos", "MP2", "outb", "n2", "VDD", p['wp2'], note="outb stage: full swing; small (fanout 1.4) so the chain stays fast and the trim gentle at tt")
s.mos("nmos", "MN2", "outb", "n2", "VSS", p['wn2'], note="outb stage")
s.mos("pmos", "MP3", "out", "outb", "VDD", p['wp3'], note="out driver: one inv_2 (phsel input) + filter TG; P/N 1.7 (not 2): the loop equalises the means of out and outb, this ratio makes that mean match a 50 % crossing at VDD/2 (tt +0.4 %, fast -0.4 %)")
s.mos("nmos", "MN3", "out", "outb", "VSS", p['wn3'], note="out driver")
s.mos("nmos", "MNTO", "out", "en", "fo", p['wtg'], p['ltg'], note="TG filter R; off in sleep")
s.mos("pmos", "MPTO", "fo", "enb", "out", p["wtgp"], p["ltg"], note="TG filter R; PMOS 3x NMOS so the TG charges and discharges fo alike (fo = mean of out)")
s.cmim("CFO", "fo", "VSS", p['c_f'], note="filter C 37 fF: pole near 0.7 ns, above the loop crossover; ripple about 0.15 V")
s.mos("nmos", "MNTB", "outb", "VDD", "fob", p['wtg'], p['ltg'], note="TG filter R, always on (fob = outb = VDD in sleep), same bias as MNTO when on")
s.mos("pmos", "MPTB", "fob", "VSS", "outb", p["wtgp"], p["ltg"], note="TG filter R, PMOS 3x NMOS")
s.cmim("CFB", "fob", "VSS", p['c_f'], note="filter C")
s.mos("pmos", "MPEQ", "fo", "en", "fob", 0.15, note="sleep: fo = fob = VDD (equalised)")
s.mos("pmos", "MPA", "z", "fob", "sa", p['wpa'], p['la'], note="EA: class-AB inverter on fob; L 0.5: enough gain, and current to slew the wake")
s.mos("nmos", "MNA", "z", "fob", "VSS", p['wna'], p['la'], note="EA")
s.mos("pmos", "MPD", "z", "z", "sa", p['wpa'], p['la'], note="diode-connected inverter: mirror input")
s.mos("nmos", "MND", "z", "z", "VSS", p['wna'], p['la'], note="mirror input")
s.mos("pmos", "MPO", "vdcc", "z", "sa", p['wpa'], p['la'], note="mirror output: fob -> vdcc non-inverting")
s.mos("nmos", "MNO", "vdcc", "z", "VSS", p['wna'], p['la'], note="mirror output")
s.mos("pmos", "MPB", "vdcc", "fo", "sa", p['wpa'], p['la'], note="EA: class-AB inverter on fo, inverting")
s.mos("nmos", "MNB", "vdcc", "fo", "VSS", p['wna'], p['la'], note="EA; parks vdcc at 0 in sleep (fo = VDD)")
s.mos("pmos", "MPHA", "sa", "enb", "VDD", p['wfa'], note="amp header: off in sleep")
s.cmim("CV2", "vdcc", "en", p['c_v2'], note="wake kick, 120 fF: vdcc is parked at 0 in sleep; en's rise lifts it by VDD*CV2/(CV+CV2) = 0.48 VDD, near its working point; in run it is a cap to en (= VDD)")
s.cmim("CV", "vdcc", "VSS", p['c_v'], note="130 fF to VSS; with CV2 250 fF in all: dominant pole (integrator), crossover below the self-bias and filter poles; overshoot 17 % at tt")
s.write("xschem/dcc_buf.sch")
