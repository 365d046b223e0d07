v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_bank: current-source bank VDD -> vring. Every unit is a PMOS current source (wu/lu) on vbp: I(code) = I_base + (code + fine/16) x I_u, linear, so the steps are even. vbp comes from the diode MPD and the rppd resistor RREF: I_ref = (VDD - Vsg)/R (a threshold-referenced loop was tried: without a start-up circuit, beyond the device budget, it fell back to its zero state). Code and fine bits reach vring through a PMOS switch on the inverted bit, every unit fed from VDD. en = 0: MNEN opens the only path to VSS, MPVB holds vbp at VDD (every source off), MNPD (gate enb) holds vring at VSS.} -500 -800 0 0 0 0.25 0.25 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=c0}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=c1}
C {ipin.sym} -500 -250 0 0 {name=p6 lab=c2}
C {ipin.sym} -500 -220 0 0 {name=p7 lab=c3}
C {ipin.sym} -500 -190 0 0 {name=p8 lab=c4}
C {ipin.sym} -500 -160 0 0 {name=p9 lab=c5}
C {ipin.sym} -500 -130 0 0 {name=p10 lab=c6}
C {ipin.sym} -500 -100 0 0 {name=p11 lab=c7}
C {ipin.sym} -500 -70 0 0 {name=p12 lab=f0}
C {ipin.sym} -500 -40 0 0 {name=p13 lab=f1}
C {ipin.sym} -500 -10 0 0 {name=p14 lab=f2}
C {ipin.sym} -500 20 0 0 {name=p15 lab=f3}
C {ipin.sym} -500 50 0 0 {name=p16 lab=f4}
C {iopin.sym} -500 80 0 0 {name=p17 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPD l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {reference diode, 32 units: I_u = I_ref/32; large, so vbp settles within ~1 ns of en} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RREF w=1.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {rppd 1.0u x 4.0u: I_ref = (VDD - Vsg)/R, starts by itself} 240 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 170 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 300 230 0 0 {name=l6 lab=vr}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNEN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference switch: opens the only static path with en = 0} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l7 lab=vr}
C {lab_pin.sym} 580 200 0 0 {name=l8 lab=en}
C {lab_pin.sym} 620 230 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPVB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0: vbp to VDD, every current source hard off} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l12 lab=en}
C {lab_pin.sym} 920 230 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 920 200 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPBASE l=0.13u w=0.6u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
T {base source, 64 units: sets f(code 0)} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 1220 230 0 0 {name=l17 lab=vring}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPEI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb inverter (minimum)} 1440 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1520 230 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 1520 200 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNEI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 1780 200 0 0 {name=l24 lab=en}
C {lab_pin.sym} 1820 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNPD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: discharges vring within ~50 ns and holds it at VSS (a 0.15u/10u device gated by vbp left vring at 0.9 V after 60 ns, and the parked footers leaked from it)} 2040 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 170 0 0 {name=l27 lab=vring}
C {lab_pin.sym} 2080 200 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 2120 230 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPC0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code bit 0: 1 unit sources} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=d0}
C {lab_pin.sym} 20 540 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=MPS0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 240 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 510 0 0 {name=l35 lab=d0}
C {lab_pin.sym} 280 540 0 0 {name=l36 lab=b0}
C {lab_pin.sym} 320 570 0 0 {name=l37 lab=vring}
C {lab_pin.sym} 320 540 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MPI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c0 inverter (static code: minimum)} 540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 510 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 580 540 0 0 {name=l40 lab=c0}
C {lab_pin.sym} 620 570 0 0 {name=l41 lab=b0}
C {lab_pin.sym} 620 540 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l43 lab=b0}
C {lab_pin.sym} 880 540 0 0 {name=l44 lab=c0}
C {lab_pin.sym} 920 570 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 540 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {code bit 1: 2 unit sources} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 510 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1180 540 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=d1}
C {lab_pin.sym} 1220 540 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 540 0 0 {name=MPS1 l=0.13u w=1.2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 1440 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 510 0 0 {name=l51 lab=d1}
C {lab_pin.sym} 1480 540 0 0 {name=l52 lab=b1}
C {lab_pin.sym} 1520 570 0 0 {name=l53 lab=vring}
C {lab_pin.sym} 1520 540 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 540 0 0 {name=MPI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c1 inverter (static code: minimum)} 1740 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 510 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1780 540 0 0 {name=l56 lab=c1}
C {lab_pin.sym} 1820 570 0 0 {name=l57 lab=b1}
C {lab_pin.sym} 1820 540 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 540 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l59 lab=b1}
C {lab_pin.sym} 2080 540 0 0 {name=l60 lab=c1}
C {lab_pin.sym} 2120 570 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2120 540 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPC2 l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {code bit 2: 4 unit sources} -60 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 20 910 0 0 {name=l65 lab=d2}
C {lab_pin.sym} 20 880 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MPS2 l=0.13u w=1.2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 240 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 850 0 0 {name=l67 lab=d2}
C {lab_pin.sym} 280 880 0 0 {name=l68 lab=b2}
C {lab_pin.sym} 320 910 0 0 {name=l69 lab=vring}
C {lab_pin.sym} 320 880 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MPI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c2 inverter (static code: minimum)} 540 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 850 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 580 880 0 0 {name=l72 lab=c2}
C {lab_pin.sym} 620 910 0 0 {name=l73 lab=b2}
C {lab_pin.sym} 620 880 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l75 lab=b2}
C {lab_pin.sym} 880 880 0 0 {name=l76 lab=c2}
C {lab_pin.sym} 920 910 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 920 880 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MPC3 l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {code bit 3: 8 unit sources} 1140 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 850 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1180 880 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 1220 910 0 0 {name=l81 lab=d3}
C {lab_pin.sym} 1220 880 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 880 0 0 {name=MPS3 l=0.13u w=1.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 1440 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 850 0 0 {name=l83 lab=d3}
C {lab_pin.sym} 1480 880 0 0 {name=l84 lab=b3}
C {lab_pin.sym} 1520 910 0 0 {name=l85 lab=vring}
C {lab_pin.sym} 1520 880 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=MPI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c3 inverter (static code: minimum)} 1740 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 850 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1780 880 0 0 {name=l88 lab=c3}
C {lab_pin.sym} 1820 910 0 0 {name=l89 lab=b3}
C {lab_pin.sym} 1820 880 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 0 {name=l91 lab=b3}
C {lab_pin.sym} 2080 880 0 0 {name=l92 lab=c3}
C {lab_pin.sym} 2120 910 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2120 880 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1220 0 0 {name=MPC4 l=0.13u w=0.6u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {code bit 4: 16 unit sources} -60 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1190 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} -20 1220 0 0 {name=l96 lab=vbp}
C {lab_pin.sym} 20 1250 0 0 {name=l97 lab=d4}
C {lab_pin.sym} 20 1220 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=MPS4 l=0.13u w=1.2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 240 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1190 0 0 {name=l99 lab=d4}
C {lab_pin.sym} 280 1220 0 0 {name=l100 lab=b4}
C {lab_pin.sym} 320 1250 0 0 {name=l101 lab=vring}
C {lab_pin.sym} 320 1220 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1220 0 0 {name=MPI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c4 inverter (static code: minimum)} 540 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1190 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 580 1220 0 0 {name=l104 lab=c4}
C {lab_pin.sym} 620 1250 0 0 {name=l105 lab=b4}
C {lab_pin.sym} 620 1220 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1220 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1190 0 0 {name=l107 lab=b4}
C {lab_pin.sym} 880 1220 0 0 {name=l108 lab=c4}
C {lab_pin.sym} 920 1250 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 920 1220 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1220 0 0 {name=MPC5 l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {code bit 5: 32 unit sources} 1140 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1190 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1180 1220 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 1220 1250 0 0 {name=l113 lab=d5}
C {lab_pin.sym} 1220 1220 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1220 0 0 {name=MPS5 l=0.13u w=1.2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 1440 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1190 0 0 {name=l115 lab=d5}
C {lab_pin.sym} 1480 1220 0 0 {name=l116 lab=b5}
C {lab_pin.sym} 1520 1250 0 0 {name=l117 lab=vring}
C {lab_pin.sym} 1520 1220 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1220 0 0 {name=MPI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c5 inverter (static code: minimum)} 1740 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1190 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1780 1220 0 0 {name=l120 lab=c5}
C {lab_pin.sym} 1820 1250 0 0 {name=l121 lab=b5}
C {lab_pin.sym} 1820 1220 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1220 0 0 {name=MNI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1190 0 0 {name=l123 lab=b5}
C {lab_pin.sym} 2080 1220 0 0 {name=l124 lab=c5}
C {lab_pin.sym} 2120 1250 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 2120 1220 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPC6 l=0.13u w=0.6u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
T {code bit 6: 64 unit sources} -60 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l128 lab=vbp}
C {lab_pin.sym} 20 1590 0 0 {name=l129 lab=d6}
C {lab_pin.sym} 20 1560 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=MPS6 l=0.13u w=1.2u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 240 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1530 0 0 {name=l131 lab=d6}
C {lab_pin.sym} 280 1560 0 0 {name=l132 lab=b6}
C {lab_pin.sym} 320 1590 0 0 {name=l133 lab=vring}
C {lab_pin.sym} 320 1560 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=MPI6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c6 inverter (static code: minimum)} 540 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1530 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 580 1560 0 0 {name=l136 lab=c6}
C {lab_pin.sym} 620 1590 0 0 {name=l137 lab=b6}
C {lab_pin.sym} 620 1560 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=MNI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l139 lab=b6}
C {lab_pin.sym} 880 1560 0 0 {name=l140 lab=c6}
C {lab_pin.sym} 920 1590 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 920 1560 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=MPC7 l=0.13u w=0.6u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
T {code bit 7: 128 unit sources} 1140 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1530 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1180 1560 0 0 {name=l144 lab=vbp}
C {lab_pin.sym} 1220 1590 0 0 {name=l145 lab=d7}
C {lab_pin.sym} 1220 1560 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=MPS7 l=0.13u w=1.2u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 1440 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1530 0 0 {name=l147 lab=d7}
C {lab_pin.sym} 1480 1560 0 0 {name=l148 lab=b7}
C {lab_pin.sym} 1520 1590 0 0 {name=l149 lab=vring}
C {lab_pin.sym} 1520 1560 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1560 0 0 {name=MPI7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c7 inverter (static code: minimum)} 1740 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1530 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1780 1560 0 0 {name=l152 lab=c7}
C {lab_pin.sym} 1820 1590 0 0 {name=l153 lab=b7}
C {lab_pin.sym} 1820 1560 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MNI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l155 lab=b7}
C {lab_pin.sym} 2080 1560 0 0 {name=l156 lab=c7}
C {lab_pin.sym} 2120 1590 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 2120 1560 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPF0 l=0.52u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 0: 1/16 unit (0.15u/0.52u), fed from VDD like the code units} -60 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1870 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l160 lab=vbp}
C {lab_pin.sym} 20 1930 0 0 {name=l161 lab=e0}
C {lab_pin.sym} 20 1900 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MPG0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine switch on the inverted bit, 2x the source's width} 240 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1870 0 0 {name=l163 lab=e0}
C {lab_pin.sym} 280 1900 0 0 {name=l164 lab=g0}
C {lab_pin.sym} 320 1930 0 0 {name=l165 lab=vring}
C {lab_pin.sym} 320 1900 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MPJ0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f0 inverter (static: minimum)} 540 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1870 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 580 1900 0 0 {name=l168 lab=f0}
C {lab_pin.sym} 620 1930 0 0 {name=l169 lab=g0}
C {lab_pin.sym} 620 1900 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MNJ0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l171 lab=g0}
C {lab_pin.sym} 880 1900 0 0 {name=l172 lab=f0}
C {lab_pin.sym} 920 1930 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 920 1900 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MPF1 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 1: 2/16 unit (0.15u/0.26u), fed from VDD like the code units} 1140 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1870 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1180 1900 0 0 {name=l176 lab=vbp}
C {lab_pin.sym} 1220 1930 0 0 {name=l177 lab=e1}
C {lab_pin.sym} 1220 1900 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=MPG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 0 {name=l179 lab=e1}
C {lab_pin.sym} 1480 1900 0 0 {name=l180 lab=g1}
C {lab_pin.sym} 1520 1930 0 0 {name=l181 lab=vring}
C {lab_pin.sym} 1520 1900 0 0 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MPJ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1780 1900 0 0 {name=l184 lab=f1}
C {lab_pin.sym} 1820 1930 0 0 {name=l185 lab=g1}
C {lab_pin.sym} 1820 1900 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=MNJ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 0 {name=l187 lab=g1}
C {lab_pin.sym} 2080 1900 0 0 {name=l188 lab=f1}
C {lab_pin.sym} 2120 1930 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 2120 1900 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MPF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 2: 4/16 unit (0.15u/0.13u), fed from VDD like the code units} -60 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2210 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l192 lab=vbp}
C {lab_pin.sym} 20 2270 0 0 {name=l193 lab=e2}
C {lab_pin.sym} 20 2240 0 0 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2240 0 0 {name=MPG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2210 0 0 {name=l195 lab=e2}
C {lab_pin.sym} 280 2240 0 0 {name=l196 lab=g2}
C {lab_pin.sym} 320 2270 0 0 {name=l197 lab=vring}
C {lab_pin.sym} 320 2240 0 0 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2240 0 0 {name=MPJ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2210 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 580 2240 0 0 {name=l200 lab=f2}
C {lab_pin.sym} 620 2270 0 0 {name=l201 lab=g2}
C {lab_pin.sym} 620 2240 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2240 0 0 {name=MNJ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2210 0 0 {name=l203 lab=g2}
C {lab_pin.sym} 880 2240 0 0 {name=l204 lab=f2}
C {lab_pin.sym} 920 2270 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 920 2240 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2240 0 0 {name=MPF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 3: 8/16 unit (0.3u/0.13u), fed from VDD like the code units} 1140 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2210 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1180 2240 0 0 {name=l208 lab=vbp}
C {lab_pin.sym} 1220 2270 0 0 {name=l209 lab=e3}
C {lab_pin.sym} 1220 2240 0 0 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2240 0 0 {name=MPG3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2210 0 0 {name=l211 lab=e3}
C {lab_pin.sym} 1480 2240 0 0 {name=l212 lab=g3}
C {lab_pin.sym} 1520 2270 0 0 {name=l213 lab=vring}
C {lab_pin.sym} 1520 2240 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2240 0 0 {name=MPJ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2210 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 1780 2240 0 0 {name=l216 lab=f3}
C {lab_pin.sym} 1820 2270 0 0 {name=l217 lab=g3}
C {lab_pin.sym} 1820 2240 0 0 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2240 0 0 {name=MNJ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2210 0 0 {name=l219 lab=g3}
C {lab_pin.sym} 2080 2240 0 0 {name=l220 lab=f3}
C {lab_pin.sym} 2120 2270 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 2120 2240 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=MPF4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 4: 16/16 unit (0.6u/0.13u), fed from VDD like the code units} -60 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2550 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} -20 2580 0 0 {name=l224 lab=vbp}
C {lab_pin.sym} 20 2610 0 0 {name=l225 lab=e4}
C {lab_pin.sym} 20 2580 0 0 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2580 0 0 {name=MPG4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2550 0 0 {name=l227 lab=e4}
C {lab_pin.sym} 280 2580 0 0 {name=l228 lab=g4}
C {lab_pin.sym} 320 2610 0 0 {name=l229 lab=vring}
C {lab_pin.sym} 320 2580 0 0 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2580 0 0 {name=MPJ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2550 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 580 2580 0 0 {name=l232 lab=f4}
C {lab_pin.sym} 620 2610 0 0 {name=l233 lab=g4}
C {lab_pin.sym} 620 2580 0 0 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2580 0 0 {name=MNJ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2550 0 0 {name=l235 lab=g4}
C {lab_pin.sym} 880 2580 0 0 {name=l236 lab=f4}
C {lab_pin.sym} 920 2610 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 920 2580 0 0 {name=l238 lab=VSS}
