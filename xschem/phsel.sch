v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -340 0 0 {name=p4 lab=ph0}
C {ipin.sym} -500 -320 0 0 {name=p5 lab=ph1}
C {ipin.sym} -500 -300 0 0 {name=p6 lab=ph2}
C {ipin.sym} -500 -280 0 0 {name=p7 lab=ph3}
C {ipin.sym} -500 -260 0 0 {name=p8 lab=ph4}
C {ipin.sym} -500 -240 0 0 {name=p9 lab=ph5}
C {ipin.sym} -500 -220 0 0 {name=p10 lab=ph6}
C {ipin.sym} -500 -200 0 0 {name=p11 lab=ph7}
C {ipin.sym} -500 -180 0 0 {name=p12 lab=s0}
C {ipin.sym} -500 -160 0 0 {name=p13 lab=s1}
C {ipin.sym} -500 -140 0 0 {name=p14 lab=s2}
C {opin.sym} -500 -120 0 0 {name=p15 lab=out}
C {opin.sym} -500 -100 0 0 {name=p16 lab=pre}
T {phsel: L1 one-hot NAND3(ph[j], d[j%4], e2[j/4]) -> L2 NAND2 of (ph[p], ph[p+4]) -> inv -> L4 NAND2 -> inv -> L6 NAND2 = out; pre = out through two inverters. Only the selected phase toggles past L1; every select crosses the same four gates in the same (symmetric) positions with the same idle levels on the other inputs.} -500 -800 0 0 0 0.25 0.25 {}
T {Sleep (en = 0): e2 low -> every g high, h low, i high, out low, pre low. Select decode static from the ports (not retimed). All gates static CMOS: no float, no path.} -500 -700 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPL1_0a l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L1: ph[j] on the N next to g (at VSS, the big enable drains would load it: no toggling at ss); static enables below, 4u (the 3-stack pulls down like a 0.9u N); ph load N 1.4u + P 1.7u (6 fF), the same for every j; enable PMOS 1.2u hold an idle g high against its ph kicking through the top N: that kick reaches the selected L2 gate T/8 before (odd select) or after (even) its edge} 50 120 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=g0}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ph0}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MPL1_0b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l5 lab=g0}
C {lab_pin.sym} 400 200 0 0 {name=l6 lab=d0}
C {lab_pin.sym} 440 170 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 440 200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPL1_0c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l9 lab=g0}
C {lab_pin.sym} 820 200 0 0 {name=l10 lab=e20}
C {lab_pin.sym} 860 170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 860 200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNL1_0a l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l13 lab=g0}
C {lab_pin.sym} 1240 200 0 0 {name=l14 lab=ph0}
C {lab_pin.sym} 1280 230 0 0 {name=l15 lab=xL1_0}
C {lab_pin.sym} 1280 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MNL1_0b l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l17 lab=xL1_0}
C {lab_pin.sym} 1660 200 0 0 {name=l18 lab=d0}
C {lab_pin.sym} 1700 230 0 0 {name=l19 lab=wL1_0}
C {lab_pin.sym} 1700 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MNL1_0c l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l21 lab=wL1_0}
C {lab_pin.sym} 2080 200 0 0 {name=l22 lab=e20}
C {lab_pin.sym} 2120 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 200 0 0 {name=MPL1_1a l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 0 {name=l25 lab=g1}
C {lab_pin.sym} 2500 200 0 0 {name=l26 lab=ph1}
C {lab_pin.sym} 2540 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2540 200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 200 0 0 {name=MPL1_1b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 230 0 0 {name=l29 lab=g1}
C {lab_pin.sym} 2920 200 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 2960 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 2960 200 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPL1_1c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l33 lab=g1}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=e20}
C {lab_pin.sym} 20 490 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MNL1_1a l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l37 lab=g1}
C {lab_pin.sym} 400 520 0 0 {name=l38 lab=ph1}
C {lab_pin.sym} 440 550 0 0 {name=l39 lab=xL1_1}
C {lab_pin.sym} 440 520 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MNL1_1b l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l41 lab=xL1_1}
C {lab_pin.sym} 820 520 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 860 550 0 0 {name=l43 lab=wL1_1}
C {lab_pin.sym} 860 520 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MNL1_1c l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l45 lab=wL1_1}
C {lab_pin.sym} 1240 520 0 0 {name=l46 lab=e20}
C {lab_pin.sym} 1280 550 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 520 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MPL1_2a l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l49 lab=g2}
C {lab_pin.sym} 1660 520 0 0 {name=l50 lab=ph2}
C {lab_pin.sym} 1700 490 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1700 520 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MPL1_2b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l53 lab=g2}
C {lab_pin.sym} 2080 520 0 0 {name=l54 lab=d2}
C {lab_pin.sym} 2120 490 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2120 520 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 520 0 0 {name=MPL1_2c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 550 0 0 {name=l57 lab=g2}
C {lab_pin.sym} 2500 520 0 0 {name=l58 lab=e20}
C {lab_pin.sym} 2540 490 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2540 520 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 520 0 0 {name=MNL1_2a l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 490 0 0 {name=l61 lab=g2}
C {lab_pin.sym} 2920 520 0 0 {name=l62 lab=ph2}
C {lab_pin.sym} 2960 550 0 0 {name=l63 lab=xL1_2}
C {lab_pin.sym} 2960 520 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNL1_2b l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l65 lab=xL1_2}
C {lab_pin.sym} -20 840 0 0 {name=l66 lab=d2}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=wL1_2}
C {lab_pin.sym} 20 840 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=MNL1_2c l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l69 lab=wL1_2}
C {lab_pin.sym} 400 840 0 0 {name=l70 lab=e20}
C {lab_pin.sym} 440 870 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 440 840 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 840 0 0 {name=MPL1_3a l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 0 {name=l73 lab=g3}
C {lab_pin.sym} 820 840 0 0 {name=l74 lab=ph3}
C {lab_pin.sym} 860 810 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 860 840 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 840 0 0 {name=MPL1_3b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 0 {name=l77 lab=g3}
C {lab_pin.sym} 1240 840 0 0 {name=l78 lab=d3}
C {lab_pin.sym} 1280 810 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1280 840 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 840 0 0 {name=MPL1_3c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l81 lab=g3}
C {lab_pin.sym} 1660 840 0 0 {name=l82 lab=e20}
C {lab_pin.sym} 1700 810 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1700 840 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 840 0 0 {name=MNL1_3a l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l85 lab=g3}
C {lab_pin.sym} 2080 840 0 0 {name=l86 lab=ph3}
C {lab_pin.sym} 2120 870 0 0 {name=l87 lab=xL1_3}
C {lab_pin.sym} 2120 840 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 840 0 0 {name=MNL1_3b l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 810 0 0 {name=l89 lab=xL1_3}
C {lab_pin.sym} 2500 840 0 0 {name=l90 lab=d3}
C {lab_pin.sym} 2540 870 0 0 {name=l91 lab=wL1_3}
C {lab_pin.sym} 2540 840 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 840 0 0 {name=MNL1_3c l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 810 0 0 {name=l93 lab=wL1_3}
C {lab_pin.sym} 2920 840 0 0 {name=l94 lab=e20}
C {lab_pin.sym} 2960 870 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2960 840 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MPL1_4a l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 0 {name=l97 lab=g4}
C {lab_pin.sym} -20 1160 0 0 {name=l98 lab=ph4}
C {lab_pin.sym} 20 1130 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1160 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1160 0 0 {name=MPL1_4b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1190 0 0 {name=l101 lab=g4}
C {lab_pin.sym} 400 1160 0 0 {name=l102 lab=d0}
C {lab_pin.sym} 440 1130 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 440 1160 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1160 0 0 {name=MPL1_4c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1190 0 0 {name=l105 lab=g4}
C {lab_pin.sym} 820 1160 0 0 {name=l106 lab=e21}
C {lab_pin.sym} 860 1130 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 860 1160 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1160 0 0 {name=MNL1_4a l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 0 {name=l109 lab=g4}
C {lab_pin.sym} 1240 1160 0 0 {name=l110 lab=ph4}
C {lab_pin.sym} 1280 1190 0 0 {name=l111 lab=xL1_4}
C {lab_pin.sym} 1280 1160 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1160 0 0 {name=MNL1_4b l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1130 0 0 {name=l113 lab=xL1_4}
C {lab_pin.sym} 1660 1160 0 0 {name=l114 lab=d0}
C {lab_pin.sym} 1700 1190 0 0 {name=l115 lab=wL1_4}
C {lab_pin.sym} 1700 1160 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1160 0 0 {name=MNL1_4c l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 0 {name=l117 lab=wL1_4}
C {lab_pin.sym} 2080 1160 0 0 {name=l118 lab=e21}
C {lab_pin.sym} 2120 1190 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2120 1160 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1160 0 0 {name=MPL1_5a l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1190 0 0 {name=l121 lab=g5}
C {lab_pin.sym} 2500 1160 0 0 {name=l122 lab=ph5}
C {lab_pin.sym} 2540 1130 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2540 1160 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1160 0 0 {name=MPL1_5b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1190 0 0 {name=l125 lab=g5}
C {lab_pin.sym} 2920 1160 0 0 {name=l126 lab=d1}
C {lab_pin.sym} 2960 1130 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2960 1160 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=MPL1_5c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l129 lab=g5}
C {lab_pin.sym} -20 1480 0 0 {name=l130 lab=e21}
C {lab_pin.sym} 20 1450 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 20 1480 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1480 0 0 {name=MNL1_5a l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1450 0 0 {name=l133 lab=g5}
C {lab_pin.sym} 400 1480 0 0 {name=l134 lab=ph5}
C {lab_pin.sym} 440 1510 0 0 {name=l135 lab=xL1_5}
C {lab_pin.sym} 440 1480 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1480 0 0 {name=MNL1_5b l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1450 0 0 {name=l137 lab=xL1_5}
C {lab_pin.sym} 820 1480 0 0 {name=l138 lab=d1}
C {lab_pin.sym} 860 1510 0 0 {name=l139 lab=wL1_5}
C {lab_pin.sym} 860 1480 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1480 0 0 {name=MNL1_5c l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1450 0 0 {name=l141 lab=wL1_5}
C {lab_pin.sym} 1240 1480 0 0 {name=l142 lab=e21}
C {lab_pin.sym} 1280 1510 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1280 1480 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1480 0 0 {name=MPL1_6a l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1510 0 0 {name=l145 lab=g6}
C {lab_pin.sym} 1660 1480 0 0 {name=l146 lab=ph6}
C {lab_pin.sym} 1700 1450 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1700 1480 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1480 0 0 {name=MPL1_6b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 0 {name=l149 lab=g6}
C {lab_pin.sym} 2080 1480 0 0 {name=l150 lab=d2}
C {lab_pin.sym} 2120 1450 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 2120 1480 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1480 0 0 {name=MPL1_6c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1510 0 0 {name=l153 lab=g6}
C {lab_pin.sym} 2500 1480 0 0 {name=l154 lab=e21}
C {lab_pin.sym} 2540 1450 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2540 1480 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1480 0 0 {name=MNL1_6a l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1450 0 0 {name=l157 lab=g6}
C {lab_pin.sym} 2920 1480 0 0 {name=l158 lab=ph6}
C {lab_pin.sym} 2960 1510 0 0 {name=l159 lab=xL1_6}
C {lab_pin.sym} 2960 1480 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNL1_6b l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l161 lab=xL1_6}
C {lab_pin.sym} -20 1800 0 0 {name=l162 lab=d2}
C {lab_pin.sym} 20 1830 0 0 {name=l163 lab=wL1_6}
C {lab_pin.sym} 20 1800 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=MNL1_6c l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 0 {name=l165 lab=wL1_6}
C {lab_pin.sym} 400 1800 0 0 {name=l166 lab=e21}
C {lab_pin.sym} 440 1830 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 440 1800 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=MPL1_7a l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1830 0 0 {name=l169 lab=g7}
C {lab_pin.sym} 820 1800 0 0 {name=l170 lab=ph7}
C {lab_pin.sym} 860 1770 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 860 1800 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1800 0 0 {name=MPL1_7b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1830 0 0 {name=l173 lab=g7}
C {lab_pin.sym} 1240 1800 0 0 {name=l174 lab=d3}
C {lab_pin.sym} 1280 1770 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1280 1800 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1800 0 0 {name=MPL1_7c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1830 0 0 {name=l177 lab=g7}
C {lab_pin.sym} 1660 1800 0 0 {name=l178 lab=e21}
C {lab_pin.sym} 1700 1770 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1700 1800 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MNL1_7a l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l181 lab=g7}
C {lab_pin.sym} 2080 1800 0 0 {name=l182 lab=ph7}
C {lab_pin.sym} 2120 1830 0 0 {name=l183 lab=xL1_7}
C {lab_pin.sym} 2120 1800 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1800 0 0 {name=MNL1_7b l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1770 0 0 {name=l185 lab=xL1_7}
C {lab_pin.sym} 2500 1800 0 0 {name=l186 lab=d3}
C {lab_pin.sym} 2540 1830 0 0 {name=l187 lab=wL1_7}
C {lab_pin.sym} 2540 1800 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1800 0 0 {name=MNL1_7c l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1770 0 0 {name=l189 lab=wL1_7}
C {lab_pin.sym} 2920 1800 0 0 {name=l190 lab=e21}
C {lab_pin.sym} 2960 1830 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2960 1800 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2120 0 0 {name=MPL2_0a l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L2: symmetric NAND2 (split N stacks) of g[p] and g[p+4]: both see the same delay, and the idle one (its ph kicking through its top N) moves half a period away from the selected edge for either, so the kick is the same for both (pairing p, p+1 put it T/8 after for one and T/8 before for the other: 2 ps)} 50 2040 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2150 0 0 {name=l193 lab=h0}
C {lab_pin.sym} -20 2120 0 0 {name=l194 lab=g0}
C {lab_pin.sym} 20 2090 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 20 2120 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2120 0 0 {name=MPL2_0b l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2150 0 0 {name=l197 lab=h0}
C {lab_pin.sym} 400 2120 0 0 {name=l198 lab=g4}
C {lab_pin.sym} 440 2090 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 440 2120 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2120 0 0 {name=MNL2_0a1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2090 0 0 {name=l201 lab=h0}
C {lab_pin.sym} 820 2120 0 0 {name=l202 lab=g0}
C {lab_pin.sym} 860 2150 0 0 {name=l203 lab=xL2_01}
C {lab_pin.sym} 860 2120 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2120 0 0 {name=MNL2_0b1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2090 0 0 {name=l205 lab=xL2_01}
C {lab_pin.sym} 1240 2120 0 0 {name=l206 lab=g4}
C {lab_pin.sym} 1280 2150 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1280 2120 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2120 0 0 {name=MNL2_0b2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2090 0 0 {name=l209 lab=h0}
C {lab_pin.sym} 1660 2120 0 0 {name=l210 lab=g4}
C {lab_pin.sym} 1700 2150 0 0 {name=l211 lab=xL2_02}
C {lab_pin.sym} 1700 2120 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2120 0 0 {name=MNL2_0a2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2090 0 0 {name=l213 lab=xL2_02}
C {lab_pin.sym} 2080 2120 0 0 {name=l214 lab=g0}
C {lab_pin.sym} 2120 2150 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 2120 2120 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2120 0 0 {name=MP3_0 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L3: inverter, not a NOR2: at ss a 2-stack PMOS needs 4x the N width, the NOR2 input load then halves its own drive} 2570 2040 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 2150 0 0 {name=l217 lab=hb0}
C {lab_pin.sym} 2500 2120 0 0 {name=l218 lab=h0}
C {lab_pin.sym} 2540 2090 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 2540 2120 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2120 0 0 {name=MN3_0 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 2090 0 0 {name=l221 lab=hb0}
C {lab_pin.sym} 2920 2120 0 0 {name=l222 lab=h0}
C {lab_pin.sym} 2960 2150 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 2960 2120 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2440 0 0 {name=MPL2_1a l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l225 lab=h1}
C {lab_pin.sym} -20 2440 0 0 {name=l226 lab=g1}
C {lab_pin.sym} 20 2410 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 20 2440 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2440 0 0 {name=MPL2_1b l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2470 0 0 {name=l229 lab=h1}
C {lab_pin.sym} 400 2440 0 0 {name=l230 lab=g5}
C {lab_pin.sym} 440 2410 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 440 2440 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2440 0 0 {name=MNL2_1a1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2410 0 0 {name=l233 lab=h1}
C {lab_pin.sym} 820 2440 0 0 {name=l234 lab=g1}
C {lab_pin.sym} 860 2470 0 0 {name=l235 lab=xL2_11}
C {lab_pin.sym} 860 2440 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2440 0 0 {name=MNL2_1b1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2410 0 0 {name=l237 lab=xL2_11}
C {lab_pin.sym} 1240 2440 0 0 {name=l238 lab=g5}
C {lab_pin.sym} 1280 2470 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1280 2440 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2440 0 0 {name=MNL2_1b2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2410 0 0 {name=l241 lab=h1}
C {lab_pin.sym} 1660 2440 0 0 {name=l242 lab=g5}
C {lab_pin.sym} 1700 2470 0 0 {name=l243 lab=xL2_12}
C {lab_pin.sym} 1700 2440 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2440 0 0 {name=MNL2_1a2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2410 0 0 {name=l245 lab=xL2_12}
C {lab_pin.sym} 2080 2440 0 0 {name=l246 lab=g1}
C {lab_pin.sym} 2120 2470 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2120 2440 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2440 0 0 {name=MP3_1 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2470 0 0 {name=l249 lab=hb1}
C {lab_pin.sym} 2500 2440 0 0 {name=l250 lab=h1}
C {lab_pin.sym} 2540 2410 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 2540 2440 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2440 0 0 {name=MN3_1 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 2410 0 0 {name=l253 lab=hb1}
C {lab_pin.sym} 2920 2440 0 0 {name=l254 lab=h1}
C {lab_pin.sym} 2960 2470 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2960 2440 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2760 0 0 {name=MPL2_2a l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2790 0 0 {name=l257 lab=h2}
C {lab_pin.sym} -20 2760 0 0 {name=l258 lab=g2}
C {lab_pin.sym} 20 2730 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 20 2760 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2760 0 0 {name=MPL2_2b l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2790 0 0 {name=l261 lab=h2}
C {lab_pin.sym} 400 2760 0 0 {name=l262 lab=g6}
C {lab_pin.sym} 440 2730 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 440 2760 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2760 0 0 {name=MNL2_2a1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2730 0 0 {name=l265 lab=h2}
C {lab_pin.sym} 820 2760 0 0 {name=l266 lab=g2}
C {lab_pin.sym} 860 2790 0 0 {name=l267 lab=xL2_21}
C {lab_pin.sym} 860 2760 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2760 0 0 {name=MNL2_2b1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2730 0 0 {name=l269 lab=xL2_21}
C {lab_pin.sym} 1240 2760 0 0 {name=l270 lab=g6}
C {lab_pin.sym} 1280 2790 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1280 2760 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2760 0 0 {name=MNL2_2b2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2730 0 0 {name=l273 lab=h2}
C {lab_pin.sym} 1660 2760 0 0 {name=l274 lab=g6}
C {lab_pin.sym} 1700 2790 0 0 {name=l275 lab=xL2_22}
C {lab_pin.sym} 1700 2760 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2760 0 0 {name=MNL2_2a2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2730 0 0 {name=l277 lab=xL2_22}
C {lab_pin.sym} 2080 2760 0 0 {name=l278 lab=g2}
C {lab_pin.sym} 2120 2790 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 2120 2760 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2760 0 0 {name=MP3_2 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2790 0 0 {name=l281 lab=hb2}
C {lab_pin.sym} 2500 2760 0 0 {name=l282 lab=h2}
C {lab_pin.sym} 2540 2730 0 0 {name=l283 lab=VDD}
C {lab_pin.sym} 2540 2760 0 0 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2760 0 0 {name=MN3_2 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 2730 0 0 {name=l285 lab=hb2}
C {lab_pin.sym} 2920 2760 0 0 {name=l286 lab=h2}
C {lab_pin.sym} 2960 2790 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 2960 2760 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3080 0 0 {name=MPL2_3a l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 0 {name=l289 lab=h3}
C {lab_pin.sym} -20 3080 0 0 {name=l290 lab=g3}
C {lab_pin.sym} 20 3050 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 20 3080 0 0 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3080 0 0 {name=MPL2_3b l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3110 0 0 {name=l293 lab=h3}
C {lab_pin.sym} 400 3080 0 0 {name=l294 lab=g7}
C {lab_pin.sym} 440 3050 0 0 {name=l295 lab=VDD}
C {lab_pin.sym} 440 3080 0 0 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3080 0 0 {name=MNL2_3a1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3050 0 0 {name=l297 lab=h3}
C {lab_pin.sym} 820 3080 0 0 {name=l298 lab=g3}
C {lab_pin.sym} 860 3110 0 0 {name=l299 lab=xL2_31}
C {lab_pin.sym} 860 3080 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3080 0 0 {name=MNL2_3b1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3050 0 0 {name=l301 lab=xL2_31}
C {lab_pin.sym} 1240 3080 0 0 {name=l302 lab=g7}
C {lab_pin.sym} 1280 3110 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1280 3080 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3080 0 0 {name=MNL2_3b2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3050 0 0 {name=l305 lab=h3}
C {lab_pin.sym} 1660 3080 0 0 {name=l306 lab=g7}
C {lab_pin.sym} 1700 3110 0 0 {name=l307 lab=xL2_32}
C {lab_pin.sym} 1700 3080 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3080 0 0 {name=MNL2_3a2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3050 0 0 {name=l309 lab=xL2_32}
C {lab_pin.sym} 2080 3080 0 0 {name=l310 lab=g3}
C {lab_pin.sym} 2120 3110 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 2120 3080 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3080 0 0 {name=MP3_3 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 3110 0 0 {name=l313 lab=hb3}
C {lab_pin.sym} 2500 3080 0 0 {name=l314 lab=h3}
C {lab_pin.sym} 2540 3050 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 2540 3080 0 0 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 3080 0 0 {name=MN3_3 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 3050 0 0 {name=l317 lab=hb3}
C {lab_pin.sym} 2920 3080 0 0 {name=l318 lab=h3}
C {lab_pin.sym} 2960 3110 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 2960 3080 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=MPL4_0a l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L4: symmetric NAND2, fanout about 1.3} 50 3320 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3430 0 0 {name=l321 lab=i0}
C {lab_pin.sym} -20 3400 0 0 {name=l322 lab=hb0}
C {lab_pin.sym} 20 3370 0 0 {name=l323 lab=VDD}
C {lab_pin.sym} 20 3400 0 0 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3400 0 0 {name=MPL4_0b l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3430 0 0 {name=l325 lab=i0}
C {lab_pin.sym} 400 3400 0 0 {name=l326 lab=hb1}
C {lab_pin.sym} 440 3370 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} 440 3400 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3400 0 0 {name=MNL4_0a1 l=0.13u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3370 0 0 {name=l329 lab=i0}
C {lab_pin.sym} 820 3400 0 0 {name=l330 lab=hb0}
C {lab_pin.sym} 860 3430 0 0 {name=l331 lab=xL4_01}
C {lab_pin.sym} 860 3400 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3400 0 0 {name=MNL4_0b1 l=0.13u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3370 0 0 {name=l333 lab=xL4_01}
C {lab_pin.sym} 1240 3400 0 0 {name=l334 lab=hb1}
C {lab_pin.sym} 1280 3430 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1280 3400 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3400 0 0 {name=MNL4_0b2 l=0.13u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3370 0 0 {name=l337 lab=i0}
C {lab_pin.sym} 1660 3400 0 0 {name=l338 lab=hb1}
C {lab_pin.sym} 1700 3430 0 0 {name=l339 lab=xL4_02}
C {lab_pin.sym} 1700 3400 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3400 0 0 {name=MNL4_0a2 l=0.13u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3370 0 0 {name=l341 lab=xL4_02}
C {lab_pin.sym} 2080 3400 0 0 {name=l342 lab=hb0}
C {lab_pin.sym} 2120 3430 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 2120 3400 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3400 0 0 {name=MP5_0 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L5: inverter} 2570 3320 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 3430 0 0 {name=l345 lab=ib0}
C {lab_pin.sym} 2500 3400 0 0 {name=l346 lab=i0}
C {lab_pin.sym} 2540 3370 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} 2540 3400 0 0 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 3400 0 0 {name=MN5_0 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 3370 0 0 {name=l349 lab=ib0}
C {lab_pin.sym} 2920 3400 0 0 {name=l350 lab=i0}
C {lab_pin.sym} 2960 3430 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 2960 3400 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3720 0 0 {name=MPL4_1a l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3750 0 0 {name=l353 lab=i1}
C {lab_pin.sym} -20 3720 0 0 {name=l354 lab=hb2}
C {lab_pin.sym} 20 3690 0 0 {name=l355 lab=VDD}
C {lab_pin.sym} 20 3720 0 0 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3720 0 0 {name=MPL4_1b l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3750 0 0 {name=l357 lab=i1}
C {lab_pin.sym} 400 3720 0 0 {name=l358 lab=hb3}
C {lab_pin.sym} 440 3690 0 0 {name=l359 lab=VDD}
C {lab_pin.sym} 440 3720 0 0 {name=l360 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3720 0 0 {name=MNL4_1a1 l=0.13u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3690 0 0 {name=l361 lab=i1}
C {lab_pin.sym} 820 3720 0 0 {name=l362 lab=hb2}
C {lab_pin.sym} 860 3750 0 0 {name=l363 lab=xL4_11}
C {lab_pin.sym} 860 3720 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3720 0 0 {name=MNL4_1b1 l=0.13u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3690 0 0 {name=l365 lab=xL4_11}
C {lab_pin.sym} 1240 3720 0 0 {name=l366 lab=hb3}
C {lab_pin.sym} 1280 3750 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 1280 3720 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3720 0 0 {name=MNL4_1b2 l=0.13u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3690 0 0 {name=l369 lab=i1}
C {lab_pin.sym} 1660 3720 0 0 {name=l370 lab=hb3}
C {lab_pin.sym} 1700 3750 0 0 {name=l371 lab=xL4_12}
C {lab_pin.sym} 1700 3720 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3720 0 0 {name=MNL4_1a2 l=0.13u w=1.475u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3690 0 0 {name=l373 lab=xL4_12}
C {lab_pin.sym} 2080 3720 0 0 {name=l374 lab=hb2}
C {lab_pin.sym} 2120 3750 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 2120 3720 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3720 0 0 {name=MP5_1 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 3750 0 0 {name=l377 lab=ib1}
C {lab_pin.sym} 2500 3720 0 0 {name=l378 lab=i1}
C {lab_pin.sym} 2540 3690 0 0 {name=l379 lab=VDD}
C {lab_pin.sym} 2540 3720 0 0 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 3720 0 0 {name=MN5_1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 3690 0 0 {name=l381 lab=ib1}
C {lab_pin.sym} 2920 3720 0 0 {name=l382 lab=i1}
C {lab_pin.sym} 2960 3750 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 2960 3720 0 0 {name=l384 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4040 0 0 {name=MPL6a l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L6: symmetric NAND2 -> out = ph[sel]; drives the driver input (5.6u) and pre's first inverter (2.2u)} 50 3960 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4070 0 0 {name=l385 lab=out}
C {lab_pin.sym} -20 4040 0 0 {name=l386 lab=ib0}
C {lab_pin.sym} 20 4010 0 0 {name=l387 lab=VDD}
C {lab_pin.sym} 20 4040 0 0 {name=l388 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4040 0 0 {name=MPL6b l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4070 0 0 {name=l389 lab=out}
C {lab_pin.sym} 400 4040 0 0 {name=l390 lab=ib1}
C {lab_pin.sym} 440 4010 0 0 {name=l391 lab=VDD}
C {lab_pin.sym} 440 4040 0 0 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4040 0 0 {name=MNL6a1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4010 0 0 {name=l393 lab=out}
C {lab_pin.sym} 820 4040 0 0 {name=l394 lab=ib0}
C {lab_pin.sym} 860 4070 0 0 {name=l395 lab=xL61}
C {lab_pin.sym} 860 4040 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4040 0 0 {name=MNL6b1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4010 0 0 {name=l397 lab=xL61}
C {lab_pin.sym} 1240 4040 0 0 {name=l398 lab=ib1}
C {lab_pin.sym} 1280 4070 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 1280 4040 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 4040 0 0 {name=MNL6b2 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 4010 0 0 {name=l401 lab=out}
C {lab_pin.sym} 1660 4040 0 0 {name=l402 lab=ib1}
C {lab_pin.sym} 1700 4070 0 0 {name=l403 lab=xL62}
C {lab_pin.sym} 1700 4040 0 0 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4040 0 0 {name=MNL6a2 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4010 0 0 {name=l405 lab=xL62}
C {lab_pin.sym} 2080 4040 0 0 {name=l406 lab=ib0}
C {lab_pin.sym} 2120 4070 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 2120 4040 0 0 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 4040 0 0 {name=MPpa l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pre buffer: its small input keeps the load off out} 2570 3960 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 4070 0 0 {name=l409 lab=prb}
C {lab_pin.sym} 2500 4040 0 0 {name=l410 lab=out}
C {lab_pin.sym} 2540 4010 0 0 {name=l411 lab=VDD}
C {lab_pin.sym} 2540 4040 0 0 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 4040 0 0 {name=MNpa l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 4010 0 0 {name=l413 lab=prb}
C {lab_pin.sym} 2920 4040 0 0 {name=l414 lab=out}
C {lab_pin.sym} 2960 4070 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 2960 4040 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4360 0 0 {name=MPpb l=0.13u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pre: prescaler stage-1 clock (about 7u of gate, 2 stacks): sharp edges so the TSPC divides to 5 GHz at ss (2.6u / 3.8u: div8 wrong at 3.5 GHz in the system at slow)} 50 4280 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4390 0 0 {name=l417 lab=pre}
C {lab_pin.sym} -20 4360 0 0 {name=l418 lab=prb}
C {lab_pin.sym} 20 4330 0 0 {name=l419 lab=VDD}
C {lab_pin.sym} 20 4360 0 0 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4360 0 0 {name=MNpb l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4330 0 0 {name=l421 lab=pre}
C {lab_pin.sym} 400 4360 0 0 {name=l422 lab=prb}
C {lab_pin.sym} 440 4390 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 440 4360 0 0 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4360 0 0 {name=MPt0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {s[i]n = not s[i]} 890 4280 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 4390 0 0 {name=l425 lab=s0n}
C {lab_pin.sym} 820 4360 0 0 {name=l426 lab=s0}
C {lab_pin.sym} 860 4330 0 0 {name=l427 lab=VDD}
C {lab_pin.sym} 860 4360 0 0 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4360 0 0 {name=MNt0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4330 0 0 {name=l429 lab=s0n}
C {lab_pin.sym} 1240 4360 0 0 {name=l430 lab=s0}
C {lab_pin.sym} 1280 4390 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 1280 4360 0 0 {name=l432 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4360 0 0 {name=MPb0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {s[i]t = s[i]; each drives two decoder NOR2s} 1730 4280 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 4390 0 0 {name=l433 lab=s0t}
C {lab_pin.sym} 1660 4360 0 0 {name=l434 lab=s0n}
C {lab_pin.sym} 1700 4330 0 0 {name=l435 lab=VDD}
C {lab_pin.sym} 1700 4360 0 0 {name=l436 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4360 0 0 {name=MNb0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4330 0 0 {name=l437 lab=s0t}
C {lab_pin.sym} 2080 4360 0 0 {name=l438 lab=s0n}
C {lab_pin.sym} 2120 4390 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 2120 4360 0 0 {name=l440 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 4360 0 0 {name=MPt1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 4390 0 0 {name=l441 lab=s1n}
C {lab_pin.sym} 2500 4360 0 0 {name=l442 lab=s1}
C {lab_pin.sym} 2540 4330 0 0 {name=l443 lab=VDD}
C {lab_pin.sym} 2540 4360 0 0 {name=l444 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 4360 0 0 {name=MNt1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 4330 0 0 {name=l445 lab=s1n}
C {lab_pin.sym} 2920 4360 0 0 {name=l446 lab=s1}
C {lab_pin.sym} 2960 4390 0 0 {name=l447 lab=VSS}
C {lab_pin.sym} 2960 4360 0 0 {name=l448 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4680 0 0 {name=MPb1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4710 0 0 {name=l449 lab=s1t}
C {lab_pin.sym} -20 4680 0 0 {name=l450 lab=s1n}
C {lab_pin.sym} 20 4650 0 0 {name=l451 lab=VDD}
C {lab_pin.sym} 20 4680 0 0 {name=l452 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4680 0 0 {name=MNb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4650 0 0 {name=l453 lab=s1t}
C {lab_pin.sym} 400 4680 0 0 {name=l454 lab=s1n}
C {lab_pin.sym} 440 4710 0 0 {name=l455 lab=VSS}
C {lab_pin.sym} 440 4680 0 0 {name=l456 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 4680 0 0 {name=MPt2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4710 0 0 {name=l457 lab=s2n}
C {lab_pin.sym} 820 4680 0 0 {name=l458 lab=s2}
C {lab_pin.sym} 860 4650 0 0 {name=l459 lab=VDD}
C {lab_pin.sym} 860 4680 0 0 {name=l460 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4680 0 0 {name=MNt2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4650 0 0 {name=l461 lab=s2n}
C {lab_pin.sym} 1240 4680 0 0 {name=l462 lab=s2}
C {lab_pin.sym} 1280 4710 0 0 {name=l463 lab=VSS}
C {lab_pin.sym} 1280 4680 0 0 {name=l464 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4680 0 0 {name=MPb2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4710 0 0 {name=l465 lab=s2t}
C {lab_pin.sym} 1660 4680 0 0 {name=l466 lab=s2n}
C {lab_pin.sym} 1700 4650 0 0 {name=l467 lab=VDD}
C {lab_pin.sym} 1700 4680 0 0 {name=l468 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4680 0 0 {name=MNb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 4650 0 0 {name=l469 lab=s2t}
C {lab_pin.sym} 2080 4680 0 0 {name=l470 lab=s2n}
C {lab_pin.sym} 2120 4710 0 0 {name=l471 lab=VSS}
C {lab_pin.sym} 2120 4680 0 0 {name=l472 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 4680 0 0 {name=MPen l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb for the s2 enables} 2570 4600 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 4710 0 0 {name=l473 lab=enb}
C {lab_pin.sym} 2500 4680 0 0 {name=l474 lab=en}
C {lab_pin.sym} 2540 4650 0 0 {name=l475 lab=VDD}
C {lab_pin.sym} 2540 4680 0 0 {name=l476 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 4680 0 0 {name=MNen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 4650 0 0 {name=l477 lab=enb}
C {lab_pin.sym} 2920 4680 0 0 {name=l478 lab=en}
C {lab_pin.sym} 2960 4710 0 0 {name=l479 lab=VSS}
C {lab_pin.sym} 2960 4680 0 0 {name=l480 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5000 0 0 {name=MPD0b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predecode d[m] = (s1 s0 == m): drives two L1 N gates (8u): settles in about 100 ps at ss after a select change (a slow ramp leaves the L1 stack half on for cycles)} 50 4920 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5030 0 0 {name=l481 lab=xD0}
C {lab_pin.sym} -20 5000 0 0 {name=l482 lab=s1t}
C {lab_pin.sym} 20 4970 0 0 {name=l483 lab=VDD}
C {lab_pin.sym} 20 5000 0 0 {name=l484 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5000 0 0 {name=MPD0a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5030 0 0 {name=l485 lab=d0}
C {lab_pin.sym} 400 5000 0 0 {name=l486 lab=s0t}
C {lab_pin.sym} 440 4970 0 0 {name=l487 lab=xD0}
C {lab_pin.sym} 440 5000 0 0 {name=l488 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5000 0 0 {name=MND0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4970 0 0 {name=l489 lab=d0}
C {lab_pin.sym} 820 5000 0 0 {name=l490 lab=s0t}
C {lab_pin.sym} 860 5030 0 0 {name=l491 lab=VSS}
C {lab_pin.sym} 860 5000 0 0 {name=l492 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 5000 0 0 {name=MND0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4970 0 0 {name=l493 lab=d0}
C {lab_pin.sym} 1240 5000 0 0 {name=l494 lab=s1t}
C {lab_pin.sym} 1280 5030 0 0 {name=l495 lab=VSS}
C {lab_pin.sym} 1280 5000 0 0 {name=l496 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5000 0 0 {name=MPD1b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5030 0 0 {name=l497 lab=xD1}
C {lab_pin.sym} 1660 5000 0 0 {name=l498 lab=s1t}
C {lab_pin.sym} 1700 4970 0 0 {name=l499 lab=VDD}
C {lab_pin.sym} 1700 5000 0 0 {name=l500 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5000 0 0 {name=MPD1a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5030 0 0 {name=l501 lab=d1}
C {lab_pin.sym} 2080 5000 0 0 {name=l502 lab=s0n}
C {lab_pin.sym} 2120 4970 0 0 {name=l503 lab=xD1}
C {lab_pin.sym} 2120 5000 0 0 {name=l504 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 5000 0 0 {name=MND1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 4970 0 0 {name=l505 lab=d1}
C {lab_pin.sym} 2500 5000 0 0 {name=l506 lab=s0n}
C {lab_pin.sym} 2540 5030 0 0 {name=l507 lab=VSS}
C {lab_pin.sym} 2540 5000 0 0 {name=l508 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 5000 0 0 {name=MND1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 4970 0 0 {name=l509 lab=d1}
C {lab_pin.sym} 2920 5000 0 0 {name=l510 lab=s1t}
C {lab_pin.sym} 2960 5030 0 0 {name=l511 lab=VSS}
C {lab_pin.sym} 2960 5000 0 0 {name=l512 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5320 0 0 {name=MPD2b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5350 0 0 {name=l513 lab=xD2}
C {lab_pin.sym} -20 5320 0 0 {name=l514 lab=s1n}
C {lab_pin.sym} 20 5290 0 0 {name=l515 lab=VDD}
C {lab_pin.sym} 20 5320 0 0 {name=l516 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5320 0 0 {name=MPD2a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5350 0 0 {name=l517 lab=d2}
C {lab_pin.sym} 400 5320 0 0 {name=l518 lab=s0t}
C {lab_pin.sym} 440 5290 0 0 {name=l519 lab=xD2}
C {lab_pin.sym} 440 5320 0 0 {name=l520 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5320 0 0 {name=MND2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5290 0 0 {name=l521 lab=d2}
C {lab_pin.sym} 820 5320 0 0 {name=l522 lab=s0t}
C {lab_pin.sym} 860 5350 0 0 {name=l523 lab=VSS}
C {lab_pin.sym} 860 5320 0 0 {name=l524 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 5320 0 0 {name=MND2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5290 0 0 {name=l525 lab=d2}
C {lab_pin.sym} 1240 5320 0 0 {name=l526 lab=s1n}
C {lab_pin.sym} 1280 5350 0 0 {name=l527 lab=VSS}
C {lab_pin.sym} 1280 5320 0 0 {name=l528 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5320 0 0 {name=MPD3b l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5350 0 0 {name=l529 lab=xD3}
C {lab_pin.sym} 1660 5320 0 0 {name=l530 lab=s1n}
C {lab_pin.sym} 1700 5290 0 0 {name=l531 lab=VDD}
C {lab_pin.sym} 1700 5320 0 0 {name=l532 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5320 0 0 {name=MPD3a l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5350 0 0 {name=l533 lab=d3}
C {lab_pin.sym} 2080 5320 0 0 {name=l534 lab=s0n}
C {lab_pin.sym} 2120 5290 0 0 {name=l535 lab=xD3}
C {lab_pin.sym} 2120 5320 0 0 {name=l536 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 5320 0 0 {name=MND3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 5290 0 0 {name=l537 lab=d3}
C {lab_pin.sym} 2500 5320 0 0 {name=l538 lab=s0n}
C {lab_pin.sym} 2540 5350 0 0 {name=l539 lab=VSS}
C {lab_pin.sym} 2540 5320 0 0 {name=l540 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 5320 0 0 {name=MND3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 5290 0 0 {name=l541 lab=d3}
C {lab_pin.sym} 2920 5320 0 0 {name=l542 lab=s1n}
C {lab_pin.sym} 2960 5350 0 0 {name=l543 lab=VSS}
C {lab_pin.sym} 2960 5320 0 0 {name=l544 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5640 0 0 {name=MPE0b l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {e2[0] = not s2 and en; drives four L1 N gates (16u), same settling as d} 50 5560 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5670 0 0 {name=l545 lab=xE0}
C {lab_pin.sym} -20 5640 0 0 {name=l546 lab=enb}
C {lab_pin.sym} 20 5610 0 0 {name=l547 lab=VDD}
C {lab_pin.sym} 20 5640 0 0 {name=l548 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5640 0 0 {name=MPE0a l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5670 0 0 {name=l549 lab=e20}
C {lab_pin.sym} 400 5640 0 0 {name=l550 lab=s2t}
C {lab_pin.sym} 440 5610 0 0 {name=l551 lab=xE0}
C {lab_pin.sym} 440 5640 0 0 {name=l552 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5640 0 0 {name=MNE0a l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5610 0 0 {name=l553 lab=e20}
C {lab_pin.sym} 820 5640 0 0 {name=l554 lab=s2t}
C {lab_pin.sym} 860 5670 0 0 {name=l555 lab=VSS}
C {lab_pin.sym} 860 5640 0 0 {name=l556 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 5640 0 0 {name=MNE0b l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5610 0 0 {name=l557 lab=e20}
C {lab_pin.sym} 1240 5640 0 0 {name=l558 lab=enb}
C {lab_pin.sym} 1280 5670 0 0 {name=l559 lab=VSS}
C {lab_pin.sym} 1280 5640 0 0 {name=l560 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5640 0 0 {name=MPE1b l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5670 0 0 {name=l561 lab=xE1}
C {lab_pin.sym} 1660 5640 0 0 {name=l562 lab=enb}
C {lab_pin.sym} 1700 5610 0 0 {name=l563 lab=VDD}
C {lab_pin.sym} 1700 5640 0 0 {name=l564 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5640 0 0 {name=MPE1a l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 5670 0 0 {name=l565 lab=e21}
C {lab_pin.sym} 2080 5640 0 0 {name=l566 lab=s2n}
C {lab_pin.sym} 2120 5610 0 0 {name=l567 lab=xE1}
C {lab_pin.sym} 2120 5640 0 0 {name=l568 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 5640 0 0 {name=MNE1a l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 5610 0 0 {name=l569 lab=e21}
C {lab_pin.sym} 2500 5640 0 0 {name=l570 lab=s2n}
C {lab_pin.sym} 2540 5670 0 0 {name=l571 lab=VSS}
C {lab_pin.sym} 2540 5640 0 0 {name=l572 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 5640 0 0 {name=MNE1b l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 5610 0 0 {name=l573 lab=e21}
C {lab_pin.sym} 2920 5640 0 0 {name=l574 lab=enb}
C {lab_pin.sym} 2960 5670 0 0 {name=l575 lab=VSS}
C {lab_pin.sym} 2960 5640 0 0 {name=l576 lab=VSS}
