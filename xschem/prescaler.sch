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
T {prescaler: an input NAND2 (in, en) and an inverter make ck1, then three TSPC toggle stages (D = own qb), stage 2 clocked by c2 = qb1 through two inverters, stage 3 by qb2; div8 = in / 8. The input gate keeps the load on phsel.pre to 2 um of gate (fanout 1.4 for phsel's pre inverter) and gives stage 1 a clean edge; a TSPC clocked straight from pre (7 um of clock gate) lost its edges at ss. en = 0: ck1 low whatever the level of in, enb pulls qb1 low (c2 low) and qb2 low, the en PMOS pulls qb3 high (div8 low); with every clock low each b node is precharged and no output stage fights its reset device; every gate node is driven. On en rising the first in edge toggles stage 1 from the known state. Divides exactly from 2 GHz to beyond 4.9 GHz at slow and slow_cold from an inverter-driven input (block runs, schematic; the first cut stopped at 3.6 to 4.0 GHz: note 13).} -500 -800 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb for the stage resets (static, minimum)} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNen l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MB1p l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input NAND2: 2.6 um on in; N stack 2 x 1.3 um with P 1.3 um: equal pulse widths at 3.5 GHz at tt and ss; 1.3x the first cut to drive the larger ck1 inverter} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=inb}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MB1q l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0: inb high, ck1 low} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=inb}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MB1n l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=inb}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=bx}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MB1e l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=bx}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MB2p l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ck1 inverter: N 1.35 / P 2.3 um drives stage 1's four clock gates (4 um, fanout 1.1): the sharper clock edge moved stage 1's limit at ss from 4.2 to 4.4 GHz (note 13); P:N 1.7} 1740 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=inb}
C {lab_pin.sym} 1820 230 0 0 {name=l27 lab=ck1}
C {lab_pin.sym} 1820 200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MB2n l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l29 lab=ck1}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=inb}
C {lab_pin.sym} 2120 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MP1_1 l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1 (0.6 x the first cut): D = qb1, clock ck1; a grid of widths (P stack 1.1..1.8 um, b pull-down 1.3..1.8 um, output N 0.7..1.1 um, stage 2 at 0.3..0.45) gave 3.8..4.2 GHz at ss in every case: the P stack on a1 at ss, 85 C sets the limit; with its output buffered and a sharper clock it holds to about 4.4 GHz} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=qb1}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=p1}
C {lab_pin.sym} 20 540 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=MP2_1 l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l37 lab=p1}
C {lab_pin.sym} 280 540 0 0 {name=l38 lab=ck1}
C {lab_pin.sym} 320 570 0 0 {name=l39 lab=a1}
C {lab_pin.sym} 320 540 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MN1_1 l=0.13u w=0.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l41 lab=a1}
C {lab_pin.sym} 580 540 0 0 {name=l42 lab=qb1}
C {lab_pin.sym} 620 570 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 540 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=MP3_1 l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge b while the clock is low} 840 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 510 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 880 540 0 0 {name=l46 lab=ck1}
C {lab_pin.sym} 920 570 0 0 {name=l47 lab=b1}
C {lab_pin.sym} 920 540 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 540 0 0 {name=MN2_1 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {b pull-down 2x the output pull-down: b falls before the output stage can dip qb} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 510 0 0 {name=l49 lab=b1}
C {lab_pin.sym} 1180 540 0 0 {name=l50 lab=a1}
C {lab_pin.sym} 1220 570 0 0 {name=l51 lab=y1}
C {lab_pin.sym} 1220 540 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MN3_1 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l53 lab=y1}
C {lab_pin.sym} 1480 540 0 0 {name=l54 lab=ck1}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 540 0 0 {name=MP4_1 l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 540 0 0 {name=l58 lab=b1}
C {lab_pin.sym} 1820 570 0 0 {name=l59 lab=qb1}
C {lab_pin.sym} 1820 540 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 540 0 0 {name=MN4_1 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l61 lab=qb1}
C {lab_pin.sym} 2080 540 0 0 {name=l62 lab=ck1}
C {lab_pin.sym} 2120 570 0 0 {name=l63 lab=z1}
C {lab_pin.sym} 2120 540 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=MN5_1 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 510 0 0 {name=l65 lab=z1}
C {lab_pin.sym} 2380 540 0 0 {name=l66 lab=b1}
C {lab_pin.sym} 2420 570 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2420 540 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 540 0 0 {name=MNr1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: qb1 low, so c2 and stage 2's clock are low} 2640 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 510 0 0 {name=l69 lab=qb1}
C {lab_pin.sym} 2680 540 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 2720 570 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2720 540 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 540 0 0 {name=MBxn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c2x = not qb1, minimum size: qb1 is a dynamic node half the time, so its load is kept to 0.8 um (stage 2's clock gates straight on qb1, 2.9 um, held stage 1 to 4.0 GHz at ss)} 2940 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 510 0 0 {name=l161 lab=c2x}
C {lab_pin.sym} 2980 540 0 0 {name=l162 lab=qb1}
C {lab_pin.sym} 3020 570 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 3020 540 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 540 0 0 {name=MBxp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P:N 1.7} 3240 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 510 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 3280 540 0 0 {name=l166 lab=qb1}
C {lab_pin.sym} 3320 570 0 0 {name=l167 lab=c2x}
C {lab_pin.sym} 3320 540 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 540 0 0 {name=MBcn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c2 = qb1 buffered: drives stage 2's 3.3 um of clock gate (fanout 2 from c2x)} 3540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 510 0 0 {name=l169 lab=c2}
C {lab_pin.sym} 3580 540 0 0 {name=l170 lab=c2x}
C {lab_pin.sym} 3620 570 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 3620 540 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 540 0 0 {name=MBcp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {P:N 1.7} 3840 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 510 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 3880 540 0 0 {name=l174 lab=c2x}
C {lab_pin.sym} 3920 570 0 0 {name=l175 lab=c2}
C {lab_pin.sym} 3920 540 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP1_2 l=0.13u w=0.81u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 2: D = qb2, clock c2, half the rate: 0.75 x the widths of stage 1 (at half, stage 2 itself missed edges at 4.05 GHz input at ss; behind the buffer its clock gates no longer load qb1)} -60 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l74 lab=qb2}
C {lab_pin.sym} 20 910 0 0 {name=l75 lab=p2}
C {lab_pin.sym} 20 880 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MP2_2 l=0.13u w=0.81u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l77 lab=p2}
C {lab_pin.sym} 280 880 0 0 {name=l78 lab=c2}
C {lab_pin.sym} 320 910 0 0 {name=l79 lab=a2}
C {lab_pin.sym} 320 880 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MN1_2 l=0.13u w=0.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l81 lab=a2}
C {lab_pin.sym} 580 880 0 0 {name=l82 lab=qb2}
C {lab_pin.sym} 620 910 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 620 880 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=MP3_2 l=0.13u w=0.81u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 880 880 0 0 {name=l86 lab=c2}
C {lab_pin.sym} 920 910 0 0 {name=l87 lab=b2}
C {lab_pin.sym} 920 880 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MN2_2 l=0.13u w=0.98u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l89 lab=b2}
C {lab_pin.sym} 1180 880 0 0 {name=l90 lab=a2}
C {lab_pin.sym} 1220 910 0 0 {name=l91 lab=y2}
C {lab_pin.sym} 1220 880 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MN3_2 l=0.13u w=0.98u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l93 lab=y2}
C {lab_pin.sym} 1480 880 0 0 {name=l94 lab=c2}
C {lab_pin.sym} 1520 910 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 880 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=MP4_2 l=0.13u w=0.81u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1780 880 0 0 {name=l98 lab=b2}
C {lab_pin.sym} 1820 910 0 0 {name=l99 lab=qb2}
C {lab_pin.sym} 1820 880 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MN4_2 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 0 {name=l101 lab=qb2}
C {lab_pin.sym} 2080 880 0 0 {name=l102 lab=c2}
C {lab_pin.sym} 2120 910 0 0 {name=l103 lab=z2}
C {lab_pin.sym} 2120 880 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 880 0 0 {name=MN5_2 l=0.13u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 850 0 0 {name=l105 lab=z2}
C {lab_pin.sym} 2380 880 0 0 {name=l106 lab=b2}
C {lab_pin.sym} 2420 910 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2420 880 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 880 0 0 {name=MNr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: qb2 low, so stage 3's clock is low} 2640 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 850 0 0 {name=l109 lab=qb2}
C {lab_pin.sym} 2680 880 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 2720 910 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2720 880 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1220 0 0 {name=MP1_3 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 3: D = qb3, clock qb2, a quarter of the rate: 0.6 x the widths of stage 1 (qb2 carries its clock gates)} -60 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1190 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} -20 1220 0 0 {name=l114 lab=qb3}
C {lab_pin.sym} 20 1250 0 0 {name=l115 lab=p3}
C {lab_pin.sym} 20 1220 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=MP2_3 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1190 0 0 {name=l117 lab=p3}
C {lab_pin.sym} 280 1220 0 0 {name=l118 lab=qb2}
C {lab_pin.sym} 320 1250 0 0 {name=l119 lab=a3}
C {lab_pin.sym} 320 1220 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1220 0 0 {name=MN1_3 l=0.13u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1190 0 0 {name=l121 lab=a3}
C {lab_pin.sym} 580 1220 0 0 {name=l122 lab=qb3}
C {lab_pin.sym} 620 1250 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 620 1220 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1220 0 0 {name=MP3_3 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1190 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 880 1220 0 0 {name=l126 lab=qb2}
C {lab_pin.sym} 920 1250 0 0 {name=l127 lab=b3}
C {lab_pin.sym} 920 1220 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1220 0 0 {name=MN2_3 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1190 0 0 {name=l129 lab=b3}
C {lab_pin.sym} 1180 1220 0 0 {name=l130 lab=a3}
C {lab_pin.sym} 1220 1250 0 0 {name=l131 lab=y3}
C {lab_pin.sym} 1220 1220 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=MN3_3 l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1190 0 0 {name=l133 lab=y3}
C {lab_pin.sym} 1480 1220 0 0 {name=l134 lab=qb2}
C {lab_pin.sym} 1520 1250 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1220 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1220 0 0 {name=MP4_3 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1190 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1780 1220 0 0 {name=l138 lab=b3}
C {lab_pin.sym} 1820 1250 0 0 {name=l139 lab=qb3}
C {lab_pin.sym} 1820 1220 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1220 0 0 {name=MN4_3 l=0.13u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1190 0 0 {name=l141 lab=qb3}
C {lab_pin.sym} 2080 1220 0 0 {name=l142 lab=qb2}
C {lab_pin.sym} 2120 1250 0 0 {name=l143 lab=z3}
C {lab_pin.sym} 2120 1220 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1220 0 0 {name=MN5_3 l=0.13u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1190 0 0 {name=l145 lab=z3}
C {lab_pin.sym} 2380 1220 0 0 {name=l146 lab=b3}
C {lab_pin.sym} 2420 1250 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2420 1220 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1220 0 0 {name=MPr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0: qb3 high, div8 low} 2640 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 1190 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 2680 1220 0 0 {name=l150 lab=en}
C {lab_pin.sym} 2720 1250 0 0 {name=l151 lab=qb3}
C {lab_pin.sym} 2720 1220 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPo l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {div8 buffer: full swing into the logic's clock pin} -60 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l154 lab=qb3}
C {lab_pin.sym} 20 1590 0 0 {name=l155 lab=div8}
C {lab_pin.sym} 20 1560 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MNo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l157 lab=div8}
C {lab_pin.sym} 280 1560 0 0 {name=l158 lab=qb3}
C {lab_pin.sym} 320 1590 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 320 1560 0 0 {name=l160 lab=VSS}
