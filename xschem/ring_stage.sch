v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: differential negative-skewed delay cell supplied from vring, with no device in series with its pull paths. outn = NOT inp through MNA (input from stage i-1), pulled up early by MPA from skp (stage i-2, negative skew); outp likewise through MNB and MPB. MPL1/MPL2 are the cross-coupled pair that makes the common-mode (p = n) ring mode unstable. The stage has no park devices: it rests at 0 V with vring = 0 (sleep and before run) and starts with its supply; the injection switch and its three dummies (inj_sw, whose gates are driven during the start hold) break the p = n symmetry. Sizes are for 31 ps loaded stage delay at ss, 85 C, vring = 1.02 V with every node load counted (next NMOS gate, skew PMOS gate, inj_sw drains, two dcc_buf inputs of 1.5 fF, 1 fF wire): 4.015 GHz at ss, 85 C, code 255, vring 1.011 V with the first round's 3u/4u switches (ring_range at slow, schematic); about 3.92 GHz with the 6u/8u switches (probe, R24).} -500 -800 0 0 0 0.25 0.25 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=vring}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=inn}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=inp}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=skn}
C {ipin.sym} -500 -250 0 0 {name=p6 lab=skp}
C {opin.sym} -500 -220 0 0 {name=p7 lab=outp}
C {opin.sym} -500 -190 0 0 {name=p8 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA l=0.13u w=16.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input NMOS 16u (4 fingers): pulls outn down, source at VSS (no footer); 16u against the ~10 fF of fixed load per node (dcc, switch, wire) reaches 4.2 GHz at slow where 8u reached 3.9 GHz} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNB l=0.13u w=16.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twin of MNA for outp (separate instance: own mismatch draw)} 240 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPA l=0.13u w=21.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {skew PMOS 21u, source at vring (no header): early pull-up from stage i-2; wp/wn = 1.3 (1.0 was 7 % slower; much wider skew PMOS gave -90 and 135 degree modes, design note 6)} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=vring}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=skp}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPB l=0.13u w=21.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twin of MPA for outp} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=vring}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=skn}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPL1 l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled PMOS 8u (0.5 x wn): with 3u the common-mode (p = n) mode is stable at low vring (fast_cold 0.7 V, slow 0.8 V); with 6u it decays on an ideal supply but not on the current-fed vring at code 255 (ss 85 C and ff -40 C from rest, R15). 8u also holds the high half-period of ph_r[0] against an early injection pulse: with 6u the pulse pulled it down and carrier pulses were lost (R24). Cost: about 5 % of f at slow against 6u} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=vring}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPL2 l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch twin of MPL1} 1440 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=vring}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=outn}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=vring}
C {sg13g2_pr/cap_cpara.sym} 0 540 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X}
T {estimated wire load of outp (1 fF), dropped once drawn} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 510 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 0 570 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 540 0 0 {name=CWN model=cparasitic C=1f spiceprefix=X}
T {estimated wire load of outn (1 fF)} 240 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 510 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 300 570 0 0 {name=l28 lab=VSS}
