v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injgen: refclk -> PMOS pass latch MPX (transparent while refclk is low, D = en) -> NAND MN1/MP1 (gckb) -> inverter chain a1..a4; inj_n = NAND3(a1, a2, inj_en): a pulse of one inverter delay per rising edge. run: three set-latches (reset by en = 0): A set by a3 (end of pulse 1), B set by A & a4 (refclk low after it), R set by B & a3 (end of pulse 2, the first pulse one full period after en). run does not depend on inj_en. en = 0: x = 0 holds gckb high, refclk toggles only gates (no VDD current).} -500 -800 0 0 0 0.25 0.25 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=inj_en}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=refclk}
C {opin.sym} -500 -250 0 0 {name=p6 lab=inj_p}
C {opin.sym} -500 -220 0 0 {name=p7 lab=inj_n}
C {opin.sym} -500 -190 0 0 {name=p8 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPEI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNEI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gating latch: passes en only while refclk is low, so en never cuts or starts a pulse mid-way (no runt); x is refreshed every low phase} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=en}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=refclk}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=x}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: x = 0 at once (state reset, no float)} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=x}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP1A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first gate: NAND(refclk, x)} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=refclk}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=gckb}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP1B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=gckb}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN1A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l25 lab=gckb}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=refclk}
C {lab_pin.sym} 1820 230 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 1820 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN1B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=x}
C {lab_pin.sym} 2120 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a1 = gated refclk} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=gckb}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 20 540 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l37 lab=a1}
C {lab_pin.sym} 280 540 0 0 {name=l38 lab=gckb}
C {lab_pin.sym} 320 570 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 540 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MPA2 l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay a2 (0.8u/0.25u): sets the pulse width; a3, a4 time the run latches} 540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 510 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 540 0 0 {name=l42 lab=a1}
C {lab_pin.sym} 620 570 0 0 {name=l43 lab=a2}
C {lab_pin.sym} 620 540 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MNA2 l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l45 lab=a2}
C {lab_pin.sym} 880 540 0 0 {name=l46 lab=a1}
C {lab_pin.sym} 920 570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 540 0 0 {name=MPA3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 540 0 0 {name=l50 lab=a2}
C {lab_pin.sym} 1220 570 0 0 {name=l51 lab=a3}
C {lab_pin.sym} 1220 540 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MNA3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l53 lab=a3}
C {lab_pin.sym} 1480 540 0 0 {name=l54 lab=a2}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 540 0 0 {name=MPA4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 540 0 0 {name=l58 lab=a3}
C {lab_pin.sym} 1820 570 0 0 {name=l59 lab=a4}
C {lab_pin.sym} 1820 540 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 540 0 0 {name=MNA4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l61 lab=a4}
C {lab_pin.sym} 2080 540 0 0 {name=l62 lab=a3}
C {lab_pin.sym} 2120 570 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 540 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP3A l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND3: inj_n low for a1 & a2 & inj_en (a2 = a1 one delay late): the pulse; drives the switch PMOS} -60 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=a1}
C {lab_pin.sym} 20 910 0 0 {name=l67 lab=inj_n}
C {lab_pin.sym} 20 880 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MP3B l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 280 880 0 0 {name=l70 lab=a2}
C {lab_pin.sym} 320 910 0 0 {name=l71 lab=inj_n}
C {lab_pin.sym} 320 880 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MP3C l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 580 880 0 0 {name=l74 lab=inj_en}
C {lab_pin.sym} 620 910 0 0 {name=l75 lab=inj_n}
C {lab_pin.sym} 620 880 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MN3A l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l77 lab=inj_n}
C {lab_pin.sym} 880 880 0 0 {name=l78 lab=a1}
C {lab_pin.sym} 920 910 0 0 {name=l79 lab=n3a}
C {lab_pin.sym} 920 880 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MN3B l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l81 lab=n3a}
C {lab_pin.sym} 1180 880 0 0 {name=l82 lab=a2}
C {lab_pin.sym} 1220 910 0 0 {name=l83 lab=n3b}
C {lab_pin.sym} 1220 880 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MN3C l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l85 lab=n3b}
C {lab_pin.sym} 1480 880 0 0 {name=l86 lab=inj_en}
C {lab_pin.sym} 1520 910 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 880 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=MPIP l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inj_p drives the switch NMOS} 1740 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 850 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 880 0 0 {name=l90 lab=inj_n}
C {lab_pin.sym} 1820 910 0 0 {name=l91 lab=inj_p}
C {lab_pin.sym} 1820 880 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MNIP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 0 {name=l93 lab=inj_p}
C {lab_pin.sym} 2080 880 0 0 {name=l94 lab=inj_n}
C {lab_pin.sym} 2120 910 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 880 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1220 0 0 {name=MPRa l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch a reset (en = 0: s high, q low)} -60 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1190 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1220 0 0 {name=l98 lab=en}
C {lab_pin.sym} 20 1250 0 0 {name=l99 lab=sa}
C {lab_pin.sym} 20 1220 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1220 0 0 {name=MNSa0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set stack} 240 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1190 0 0 {name=l101 lab=sa}
C {lab_pin.sym} 280 1220 0 0 {name=l102 lab=a3}
C {lab_pin.sym} 320 1250 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 1220 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1220 0 0 {name=MPOa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter} 540 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1190 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 580 1220 0 0 {name=l106 lab=sa}
C {lab_pin.sym} 620 1250 0 0 {name=l107 lab=qa}
C {lab_pin.sym} 620 1220 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1220 0 0 {name=MNOa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1190 0 0 {name=l109 lab=qa}
C {lab_pin.sym} 880 1220 0 0 {name=l110 lab=sa}
C {lab_pin.sym} 920 1250 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 1220 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1220 0 0 {name=MPKa l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper (set and reset overpower it)} 1140 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1190 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1180 1220 0 0 {name=l114 lab=qa}
C {lab_pin.sym} 1220 1250 0 0 {name=l115 lab=sa}
C {lab_pin.sym} 1220 1220 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=MNKa l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1190 0 0 {name=l117 lab=sa}
C {lab_pin.sym} 1480 1220 0 0 {name=l118 lab=qa}
C {lab_pin.sym} 1520 1250 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 1220 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1220 0 0 {name=MPRb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch b reset (en = 0: s high, q low)} 1740 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1190 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1780 1220 0 0 {name=l122 lab=en}
C {lab_pin.sym} 1820 1250 0 0 {name=l123 lab=sb}
C {lab_pin.sym} 1820 1220 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1220 0 0 {name=MNSb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set stack} 2040 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1190 0 0 {name=l125 lab=sb}
C {lab_pin.sym} 2080 1220 0 0 {name=l126 lab=a4}
C {lab_pin.sym} 2120 1250 0 0 {name=l127 lab=tb0}
C {lab_pin.sym} 2120 1220 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNSb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l129 lab=tb0}
C {lab_pin.sym} -20 1560 0 0 {name=l130 lab=qa}
C {lab_pin.sym} 20 1590 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=MPOb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter} 240 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1530 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 280 1560 0 0 {name=l134 lab=sb}
C {lab_pin.sym} 320 1590 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 320 1560 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MNOb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l137 lab=qb}
C {lab_pin.sym} 580 1560 0 0 {name=l138 lab=sb}
C {lab_pin.sym} 620 1590 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 620 1560 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=MPKb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper (set and reset overpower it)} 840 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1530 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 880 1560 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 920 1590 0 0 {name=l143 lab=sb}
C {lab_pin.sym} 920 1560 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MNKb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l145 lab=sb}
C {lab_pin.sym} 1180 1560 0 0 {name=l146 lab=qb}
C {lab_pin.sym} 1220 1590 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1220 1560 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=MPRr l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch r reset (en = 0: s high, q low)} 1440 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1530 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1480 1560 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1520 1590 0 0 {name=l151 lab=sr}
C {lab_pin.sym} 1520 1560 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MNSr0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set stack} 1740 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1530 0 0 {name=l153 lab=sr}
C {lab_pin.sym} 1780 1560 0 0 {name=l154 lab=a3}
C {lab_pin.sym} 1820 1590 0 0 {name=l155 lab=tr0}
C {lab_pin.sym} 1820 1560 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MNSr1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l157 lab=tr0}
C {lab_pin.sym} 2080 1560 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 2120 1590 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2120 1560 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPOr l=0.13u w=24.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter 24.0u/12.0u: drives run (~0.7 pF: 4 footers of 120u and the runb inverters)} -60 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1870 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l162 lab=sr}
C {lab_pin.sym} 20 1930 0 0 {name=l163 lab=run}
C {lab_pin.sym} 20 1900 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=MNOr l=0.13u w=12.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l165 lab=run}
C {lab_pin.sym} 280 1900 0 0 {name=l166 lab=sr}
C {lab_pin.sym} 320 1930 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 320 1900 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MPKr l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper (set and reset overpower it)} 540 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1870 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 580 1900 0 0 {name=l170 lab=run}
C {lab_pin.sym} 620 1930 0 0 {name=l171 lab=sr}
C {lab_pin.sym} 620 1900 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MNKr l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l173 lab=sr}
C {lab_pin.sym} 880 1900 0 0 {name=l174 lab=run}
C {lab_pin.sym} 920 1930 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 920 1900 0 0 {name=l176 lab=VSS}
