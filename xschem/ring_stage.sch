v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: differential negative-skewed delay cell on vring. outn = NOT inp (NMOS MNA), early pull-up MPA from skp (stage i-2); outp likewise. Footer MNF (tail -> VSS, gate run) and header MPH (vring -> head, gate runb from this stage's own inverter on VDD) are per stage: a footer shared by the 4 stages was tried and fails, its common tail is a sneak path that pulls stage 0's outn down while parked. run = 0: both cut, MNK parks outp at 0, MPK parks outn at vring (no fight: every pull is cut).} -500 -800 0 0 0 0.25 0.25 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=vring}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=run}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=inn}
C {ipin.sym} -500 -250 0 0 {name=p6 lab=inp}
C {ipin.sym} -500 -220 0 0 {name=p7 lab=skn}
C {ipin.sym} -500 -190 0 0 {name=p8 lab=skp}
C {opin.sym} -500 -160 0 0 {name=p9 lab=outp}
C {opin.sym} -500 -130 0 0 {name=p10 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA l=0.13u w=9.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input NMOS 9.0u: pulls outn down; sized so the 3 fF dcc_buf + switch load is under half the node} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNB l=0.13u w=9.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MNA (separate instance: own mismatch)} 240 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPA l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {skew PMOS 12.0u: early pull-up from stage i-2 (negative skew); wp/wn 1.33 keeps the 45-degree mode} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=head}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=skp}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPB l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MPA} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=head}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=skn}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPL1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled PMOS 3.0u: keeps outputs complementary; 0.4u let a 90-degree common-mode mode (p = n) win at low vring; 3.0u holds 45 +/- 3 degrees down to 0.72 V at tt and fast_cold (1.6u: 57-64 degrees), for ~7 % of f} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=vring}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPL2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch twin of MPL1} 1440 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=vring}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNF l=0.13u w=120.0u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer 120.0u, gate run (VDD level): at slow_cold, 1.0 V, f = 3.44 / 3.81 / 3.95 GHz with 45u / 120u / 600u footer and header} 1740 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 170 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=run}
C {lab_pin.sym} 1820 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPH l=0.13u w=120.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header 120.0u, gate runb (VDD level, hard off above vring): cuts the skew pull-ups while parked} 2040 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 170 0 0 {name=l29 lab=vring}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=runb}
C {lab_pin.sym} 2120 230 0 0 {name=l31 lab=head}
C {lab_pin.sym} 2120 200 0 0 {name=l32 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MNK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {park 1.0u: outp = 0 while run = 0 (no fight: all pulls cut)} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=runb}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=MPK l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {park 1.0u: outn = vring while run = 0; same width as MNK: near-equal drain load on outp and outn} 240 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 510 0 0 {name=l37 lab=vring}
C {lab_pin.sym} 280 540 0 0 {name=l38 lab=run}
C {lab_pin.sym} 320 570 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 320 540 0 0 {name=l40 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MPI l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {runb inverter on VDD (fast at every corner, unlike one on vring)} 540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 510 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 540 0 0 {name=l42 lab=run}
C {lab_pin.sym} 620 570 0 0 {name=l43 lab=runb}
C {lab_pin.sym} 620 540 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MNI l=0.13u w=12.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {runb inverter NMOS 12.0u: pulls the 45u header gate down within ~50 ps of run at slow_cold, so header and footer release together (1u let the footer lead by 200 ps and the ring started garbled)} 840 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 510 0 0 {name=l45 lab=runb}
C {lab_pin.sym} 880 540 0 0 {name=l46 lab=run}
C {lab_pin.sym} 920 570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 540 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X}
T {estimated wire load of outp inside the cell} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 510 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1200 570 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 540 0 0 {name=CWN model=cparasitic C=1f spiceprefix=X}
T {estimated wire load of outn inside the cell} 1440 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 510 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1500 570 0 0 {name=l52 lab=VSS}
