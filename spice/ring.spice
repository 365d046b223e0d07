* ring: four-stage differential negative-skewed ring (gamutphase), hand-written.
* Phase map: phr0..phr3 = outp of stages 0..3, phr4..phr7 = outn of stages 0..3; phr[k] at k x 45 deg.
* Stage i: NMOS inputs from stage i-1 (inp = outp, inn = outn), skew PMOS inputs from stage i-2
* (skp = outp, skn = outn, the early copy of inp/inn). The one crossed connection is at stage 0's inputs
* (inp0 = phr7 = outn3, inn0 = phr3 = outp3) and, following it, the skew inputs that reach across it
* (stage 0: skp = phr6, skn = phr2; stage 1: skp = phr7, skn = phr3).
* Supply: the stages have no series footer or header; they run from vring, which ring_bank holds at
* VSS until run and then feeds from its current sources. The ring starts from rest with its supply.
* Start: injgen holds all four inj_sw on while vring rises (stage 0's through inj_p/inj_n, stages
* 1..3's through park_p/park_n): every outp pulled low, every outn pulled high, the snapshot of the
* 45-degree mode, with stage 0 the only stage whose inputs disagree. The hold ends with the end of an
* injection pulse, so one edge leaves stage 0 (no common-mode or three-edge start). Afterwards
* park_p = 0 and park_n = vring: stages 1..3 carry the same switch drains as stage 0, gates off.
* Loads: every phr node carries one stage's drains, one NMOS gate, one skew PMOS gate, one NMOS and one
* PMOS switch drain, 1 fF of estimated wire (in ring_stage); the two dcc_buf inputs are outside.
* vring is a port: injgen's switch drivers and pulse replica run from it.
* inj_en (VDD level, from the calibration logic) raises the bank current by 10 % while injecting:
* the one-stage injection pulls mostly by delaying ph_r[0]'s rising edge, so the ring is set a little
* faster than the reference and the pulses hold it back (docs/notes-ring.md, R21).
.subckt ring VDD VSS en run inj_en inj_p inj_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4
+ phr0 phr1 phr2 phr3 phr4 phr5 phr6 phr7 park_p park_n vring
* ring_stage ports: VSS vring inn inp skn skp outp outn
xst0 VSS vring phr3 phr7 phr2 phr6 phr0 phr4 ring_stage
xst1 VSS vring phr4 phr0 phr3 phr7 phr1 phr5 ring_stage
xst2 VSS vring phr5 phr1 phr4 phr0 phr2 phr6 ring_stage
xst3 VSS vring phr6 phr2 phr5 phr1 phr3 phr7 ring_stage
* ring_bank ports: VDD VSS en run c0..c7 f0..f4 vring inj_en (inj_en: the +10 % current pre-shift while injecting)
xbank VDD VSS en run c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 vring inj_en ring_bank
* inj_sw ports: VSS vring inj_p inj_n outp outn. Injection on stage 0; park (start hold) on 1..3.
xsw0 VSS vring inj_p inj_n phr0 phr4 inj_sw
xsw1 VSS vring park_p park_n phr1 phr5 inj_sw
xsw2 VSS vring park_p park_n phr2 phr6 inj_sw
xsw3 VSS vring park_p park_n phr3 phr7 inj_sw
.ends ring
