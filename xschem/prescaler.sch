v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=in}
C {opin.sym} -500 -280 0 0 {name=p5 lab=div8}
T {prescaler: three TSPC toggle stages (D = own qb), stage i+1 clocked by qb of stage i; div8 = in / 8. en = 0: in (phsel.pre) is low, enb pulls qb1, qb2 low (next clocks low), en PMOS pulls qb3 high (div8 low); every gate node is driven. On en rising the first in edge toggles stage 1 from the known state.} -500 -800 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb for the stage resets} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNen l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1_1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1: D = qb (toggle), clock in; widths x1.8 of the first cut (x1.3 in stage 2): divides 2..5 GHz at slow and slow_cold (6 GHz fails), 2..8.5 GHz at fast and fast_cold; larger gains little at ss (self-load)} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=qb1}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP2_1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=in}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN1_1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=qb1}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP3_1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge b while the clock is low} 1440 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=b1}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN2_1 l=0.13u w=2.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {b pull-down 2x the output pull-down: b falls before the output stage can dip qb} 1740 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 170 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=a1}
C {lab_pin.sym} 1820 230 0 0 {name=l27 lab=y1}
C {lab_pin.sym} 1820 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN3_1 l=0.13u w=2.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l29 lab=y1}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=in}
C {lab_pin.sym} 2120 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MP4_1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=qb1}
C {lab_pin.sym} 20 540 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MN4_1 l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l37 lab=qb1}
C {lab_pin.sym} 280 540 0 0 {name=l38 lab=in}
C {lab_pin.sym} 320 570 0 0 {name=l39 lab=z1}
C {lab_pin.sym} 320 540 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MN5_1 l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l41 lab=z1}
C {lab_pin.sym} 580 540 0 0 {name=l42 lab=b1}
C {lab_pin.sym} 620 570 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 540 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MNr1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: qb low, so the next stage's clock is low} 840 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 510 0 0 {name=l45 lab=qb1}
C {lab_pin.sym} 880 540 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 920 570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 540 0 0 {name=MP1_2 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 2: D = qb (toggle), clock qb1, half the rate: smaller} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 510 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 540 0 0 {name=l50 lab=qb2}
C {lab_pin.sym} 1220 570 0 0 {name=l51 lab=p2}
C {lab_pin.sym} 1220 540 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 540 0 0 {name=MP2_2 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l53 lab=p2}
C {lab_pin.sym} 1480 540 0 0 {name=l54 lab=qb1}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=a2}
C {lab_pin.sym} 1520 540 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 540 0 0 {name=MN1_2 l=0.13u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l57 lab=a2}
C {lab_pin.sym} 1780 540 0 0 {name=l58 lab=qb2}
C {lab_pin.sym} 1820 570 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 540 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 540 0 0 {name=MP3_2 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2080 540 0 0 {name=l62 lab=qb1}
C {lab_pin.sym} 2120 570 0 0 {name=l63 lab=b2}
C {lab_pin.sym} 2120 540 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MN2_2 l=0.13u w=0.91u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l65 lab=b2}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=a2}
C {lab_pin.sym} 20 910 0 0 {name=l67 lab=y2}
C {lab_pin.sym} 20 880 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MN3_2 l=0.13u w=0.91u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l69 lab=y2}
C {lab_pin.sym} 280 880 0 0 {name=l70 lab=qb1}
C {lab_pin.sym} 320 910 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MP4_2 l=0.13u w=1.04u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 580 880 0 0 {name=l74 lab=b2}
C {lab_pin.sym} 620 910 0 0 {name=l75 lab=qb2}
C {lab_pin.sym} 620 880 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MN4_2 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l77 lab=qb2}
C {lab_pin.sym} 880 880 0 0 {name=l78 lab=qb1}
C {lab_pin.sym} 920 910 0 0 {name=l79 lab=z2}
C {lab_pin.sym} 920 880 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MN5_2 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l81 lab=z2}
C {lab_pin.sym} 1180 880 0 0 {name=l82 lab=b2}
C {lab_pin.sym} 1220 910 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 880 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MNr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l85 lab=qb2}
C {lab_pin.sym} 1480 880 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 1520 910 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 880 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=MP1_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 3: D = qb (toggle), clock qb2, half the rate: smaller} 1740 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 850 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 880 0 0 {name=l90 lab=qb3}
C {lab_pin.sym} 1820 910 0 0 {name=l91 lab=p3}
C {lab_pin.sym} 1820 880 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=MP2_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 0 {name=l93 lab=p3}
C {lab_pin.sym} 2080 880 0 0 {name=l94 lab=qb2}
C {lab_pin.sym} 2120 910 0 0 {name=l95 lab=a3}
C {lab_pin.sym} 2120 880 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MN1_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 0 {name=l97 lab=a3}
C {lab_pin.sym} -20 1220 0 0 {name=l98 lab=qb3}
C {lab_pin.sym} 20 1250 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1220 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=MP3_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1190 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 280 1220 0 0 {name=l102 lab=qb2}
C {lab_pin.sym} 320 1250 0 0 {name=l103 lab=b3}
C {lab_pin.sym} 320 1220 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1220 0 0 {name=MN2_3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1190 0 0 {name=l105 lab=b3}
C {lab_pin.sym} 580 1220 0 0 {name=l106 lab=a3}
C {lab_pin.sym} 620 1250 0 0 {name=l107 lab=y3}
C {lab_pin.sym} 620 1220 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1220 0 0 {name=MN3_3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1190 0 0 {name=l109 lab=y3}
C {lab_pin.sym} 880 1220 0 0 {name=l110 lab=qb2}
C {lab_pin.sym} 920 1250 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 1220 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1220 0 0 {name=MP4_3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1190 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1180 1220 0 0 {name=l114 lab=b3}
C {lab_pin.sym} 1220 1250 0 0 {name=l115 lab=qb3}
C {lab_pin.sym} 1220 1220 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=MN4_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1190 0 0 {name=l117 lab=qb3}
C {lab_pin.sym} 1480 1220 0 0 {name=l118 lab=qb2}
C {lab_pin.sym} 1520 1250 0 0 {name=l119 lab=z3}
C {lab_pin.sym} 1520 1220 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1220 0 0 {name=MN5_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1190 0 0 {name=l121 lab=z3}
C {lab_pin.sym} 1780 1220 0 0 {name=l122 lab=b3}
C {lab_pin.sym} 1820 1250 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1820 1220 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1220 0 0 {name=MPr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0: qb3 high, div8 low} 2040 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1190 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2080 1220 0 0 {name=l126 lab=en}
C {lab_pin.sym} 2120 1250 0 0 {name=l127 lab=qb3}
C {lab_pin.sym} 2120 1220 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPo l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {div8 buffer: full swing into the logic's clock pin} -60 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l130 lab=qb3}
C {lab_pin.sym} 20 1590 0 0 {name=l131 lab=div8}
C {lab_pin.sym} 20 1560 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MNo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l133 lab=div8}
C {lab_pin.sym} 280 1560 0 0 {name=l134 lab=qb3}
C {lab_pin.sym} 320 1590 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 320 1560 0 0 {name=l136 lab=VSS}
