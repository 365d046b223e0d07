* ring: four-stage differential negative-skewed ring (gamutphase), hand-written.
* Phase map: phr0..phr3 = outp of stages 0..3, phr4..phr7 = outn of stages 0..3; phr[k] at k x 45 deg.
* Stage i: NMOS inputs from stage i-1 (inp = outp, inn = outn), skew PMOS inputs from stage i-2
* (skp = outp, skn = outn, the early copy of inp/inn). The one crossed connection is at stage 0's inputs
* (inp0 = phr7 = outn3, inn0 = phr3 = outp3) and, following it, the skew inputs that reach across it
* (stage 0: skp = phr6, skn = phr2; stage 1: skp = phr7, skn = phr3).
* Each stage has its own footer (input NMOS sources -> VSS, gate run) and header (vring -> skew PMOS
* sources, gate runb from the stage's own inverter on VDD, 12u NMOS: both release within ~50 ps at slow_cold).
* A footer shared by the four stages was tried: the common tail is a sneak path (stage 0's outn -> its
* input NMOS -> tail -> the on input NMOS of stages 1..3 -> their parked outp) and the ring parks wrong.
* Parked (run = 0): footer and header off, every outp = 0, every outn = vring: the snapshot of the
* running ring just before phr0 rises; stage 0 is the only stage whose NMOS inputs disagree with its
* outputs, so it switches first on release.
* Loads: every phr node carries one stage's drains, one NMOS gate, one skew PMOS gate and one inj_sw side
* (the switch on stage 0, gates-off dummies on stages 1..3); the two dcc_buf inputs are outside.
.subckt ring VDD VSS en run inj_p inj_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4
+ phr0 phr1 phr2 phr3 phr4 phr5 phr6 phr7
* ring_stage ports: VDD VSS vring run inn inp skn skp outp outn
xst0 VDD VSS vring run phr3 phr7 phr2 phr6 phr0 phr4 ring_stage
xst1 VDD VSS vring run phr4 phr0 phr3 phr7 phr1 phr5 ring_stage
xst2 VDD VSS vring run phr5 phr1 phr4 phr0 phr2 phr6 ring_stage
xst3 VDD VSS vring run phr6 phr2 phr5 phr1 phr3 phr7 ring_stage
* ring_bank ports: VDD VSS en c0..c7 f0..f4 vring
xbank VDD VSS en c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 vring ring_bank
* injection switch on stage 0; dummies (inj_p = VSS, inj_n = VDD) on stages 1..3
xsw0 VDD VSS inj_p inj_n phr0 phr4 inj_sw
xsw1 VDD VSS VSS VDD phr1 phr5 inj_sw
xsw2 VDD VSS VSS VDD phr2 phr6 inj_sw
xsw3 VDD VSS VSS VDD phr3 phr7 inj_sw
.ends ring
