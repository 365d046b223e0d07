v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: differential negative-skewed delay cell on vring. outn = NOT inp (NMOS MNA), early pull-up MPA from skp (stage i-2); outp likewise. Footer MNF (tail -> VSS, gate run) and header MPH (vring -> head, gate runb from this stage's own inverter on VDD) are per stage: a footer shared by the 4 stages was tried and fails, its common tail is a sneak path that pulls stage 0's outn down while parked. run = 0: both cut, MNK parks outp at 0, MPK parks outn at vring (no fight: every pull is cut).} -400 -800 0 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vring}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=run}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=skn}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=skp}
C {opin.sym} -400 -440 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -420 0 0 {name=p10 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=0.13u w=9.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input NMOS 9.0u: pulls outn down; sized so the 3 fF dcc_buf + switch load is under half the node} -60 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNB l=0.13u w=9.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MNA (separate instance: own mismatch)} 140 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPA l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {skew PMOS 12.0u: early pull-up from stage i-2 (negative skew); wp/wn 1.33 keeps the 45-degree mode} 340 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=head}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=skp}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPB l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MPA} 540 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=head}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=skn}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPL1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled PMOS 3.0u: keeps outputs complementary; 0.4u let a 90-degree common-mode mode (p = n) win at low vring; 3.0u holds 45 +/- 3 degrees down to 0.72 V at tt and fast_cold (1.6u: 57-64 degrees), for ~7 % of f} 740 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vring}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPL2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch twin of MPL1} 940 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vring}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNF l=0.13u w=120.0u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer 120.0u, gate run (VDD level): at slow_cold, 1.0 V, f = 3.44 / 3.81 / 3.95 GHz with 45u / 120u / 600u footer and header} 1140 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=run}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPH l=0.13u w=120.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header 120.0u, gate runb (VDD level, hard off above vring): cuts the skew pull-ups while parked} 1340 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vring}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=runb}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=head}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {park 1.0u: outp = 0 while run = 0 (no fight: all pulls cut)} -60 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=runb}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {park 1.0u: outn = vring while run = 0; same width as MNK: near-equal drain load on outp and outn} 140 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=vring}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=run}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPI l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {runb inverter on VDD (fast at every corner, unlike one on vring)} 340 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=run}
C {lab_pin.sym} 420 330 0 0 {name=l43 lab=runb}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNI l=0.13u w=12.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {runb inverter NMOS 12.0u: pulls the 45u header gate down within ~50 ps of run at slow_cold, so header and footer release together (1u let the footer lead by 200 ps and the ring started garbled)} 540 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 0 {name=l45 lab=runb}
C {lab_pin.sym} 580 300 0 0 {name=l46 lab=run}
C {lab_pin.sym} 620 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X}
T {estimated wire load of outp inside the cell} 740 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 270 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 800 330 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CWN model=cparasitic C=1f spiceprefix=X}
T {estimated wire load of outn inside the cell} 940 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 270 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1000 330 0 0 {name=l52 lab=VSS}
