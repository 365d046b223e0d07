v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injgen: refclk -> PMOS pass latch MPX (transparent while refclk is low, D = en) -> NAND MN1/MP1 (gckb) -> inverter chain a1..a4; inj_n = NAND3(a1, a2, inj_en): a pulse of one inverter delay per rising edge. run: three set-latches (reset by en = 0): A set by a3 (end of pulse 1), B set by A & a4 (refclk low after it), R set by B & a3 (end of pulse 2, the first pulse one full period after en). run does not depend on inj_en. en = 0: x = 0 holds gckb high, refclk toggles only gates (no VDD current).} -400 -800 0 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=inj_en}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=refclk}
C {opin.sym} -400 -500 0 0 {name=p6 lab=inj_p}
C {opin.sym} -400 -480 0 0 {name=p7 lab=inj_n}
C {opin.sym} -400 -460 0 0 {name=p8 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPEI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb} -60 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNEI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gating latch: passes en only while refclk is low, so en never cuts or starts a pulse mid-way (no runt); x is refreshed every low phase} 340 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=en}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=refclk}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=x}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: x = 0 at once (state reset, no float)} 540 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first gate: NAND(refclk, x)} 740 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=refclk}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=gckb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP1B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=gckb}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=gckb}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=refclk}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN1B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a1 = gated refclk} -60 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=gckb}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=a1}
C {lab_pin.sym} 180 300 0 0 {name=l38 lab=gckb}
C {lab_pin.sym} 220 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPA2 l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {delay a2 (0.8u/0.25u): sets the pulse width; a3, a4 time the run latches} 340 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=a1}
C {lab_pin.sym} 420 330 0 0 {name=l43 lab=a2}
C {lab_pin.sym} 420 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNA2 l=0.25u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l45 lab=a2}
C {lab_pin.sym} 580 300 0 0 {name=l46 lab=a1}
C {lab_pin.sym} 620 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPA3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l50 lab=a2}
C {lab_pin.sym} 820 330 0 0 {name=l51 lab=a3}
C {lab_pin.sym} 820 300 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNA3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l53 lab=a3}
C {lab_pin.sym} 980 300 0 0 {name=l54 lab=a2}
C {lab_pin.sym} 1020 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPA4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=a3}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=a4}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNA4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l61 lab=a4}
C {lab_pin.sym} 1380 300 0 0 {name=l62 lab=a3}
C {lab_pin.sym} 1420 330 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3A l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND3: inj_n low for a1 & a2 & inj_en (a2 = a1 one delay late): the pulse; drives the switch PMOS} -60 650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=a1}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=inj_n}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP3B l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l70 lab=a2}
C {lab_pin.sym} 220 630 0 0 {name=l71 lab=inj_n}
C {lab_pin.sym} 220 600 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP3C l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=inj_en}
C {lab_pin.sym} 420 630 0 0 {name=l75 lab=inj_n}
C {lab_pin.sym} 420 600 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN3A l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=inj_n}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=a1}
C {lab_pin.sym} 620 630 0 0 {name=l79 lab=n3a}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MN3B l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=n3a}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=a2}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=n3b}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MN3C l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l85 lab=n3b}
C {lab_pin.sym} 980 600 0 0 {name=l86 lab=inj_en}
C {lab_pin.sym} 1020 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPIP l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inj_p drives the switch NMOS} 1140 650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=inj_n}
C {lab_pin.sym} 1220 630 0 0 {name=l91 lab=inj_p}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNIP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l93 lab=inj_p}
C {lab_pin.sym} 1380 600 0 0 {name=l94 lab=inj_n}
C {lab_pin.sym} 1420 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPRa l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch a reset (en = 0: s high, q low)} -60 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=en}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=sa}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNSa0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set stack} 140 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 870 0 0 {name=l101 lab=sa}
C {lab_pin.sym} 180 900 0 0 {name=l102 lab=a3}
C {lab_pin.sym} 220 930 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 220 900 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPOa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter} 340 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 870 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l106 lab=sa}
C {lab_pin.sym} 420 930 0 0 {name=l107 lab=qa}
C {lab_pin.sym} 420 900 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNOa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l109 lab=qa}
C {lab_pin.sym} 580 900 0 0 {name=l110 lab=sa}
C {lab_pin.sym} 620 930 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPKa l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper (set and reset overpower it)} 740 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 870 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l114 lab=qa}
C {lab_pin.sym} 820 930 0 0 {name=l115 lab=sa}
C {lab_pin.sym} 820 900 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MNKa l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l117 lab=sa}
C {lab_pin.sym} 980 900 0 0 {name=l118 lab=qa}
C {lab_pin.sym} 1020 930 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 900 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPRb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch b reset (en = 0: s high, q low)} 1140 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 870 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l122 lab=en}
C {lab_pin.sym} 1220 930 0 0 {name=l123 lab=sb}
C {lab_pin.sym} 1220 900 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNSb0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set stack} 1340 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 870 0 0 {name=l125 lab=sb}
C {lab_pin.sym} 1380 900 0 0 {name=l126 lab=a4}
C {lab_pin.sym} 1420 930 0 0 {name=l127 lab=tb0}
C {lab_pin.sym} 1420 900 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNSb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=tb0}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=qa}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPOb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter} 140 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1170 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=l134 lab=sb}
C {lab_pin.sym} 220 1230 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 220 1200 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNOb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l137 lab=qb}
C {lab_pin.sym} 380 1200 0 0 {name=l138 lab=sb}
C {lab_pin.sym} 420 1230 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPKb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper (set and reset overpower it)} 540 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l142 lab=qb}
C {lab_pin.sym} 620 1230 0 0 {name=l143 lab=sb}
C {lab_pin.sym} 620 1200 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNKb l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l145 lab=sb}
C {lab_pin.sym} 780 1200 0 0 {name=l146 lab=qb}
C {lab_pin.sym} 820 1230 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPRr l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch r reset (en = 0: s high, q low)} 940 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1170 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1020 1230 0 0 {name=l151 lab=sr}
C {lab_pin.sym} 1020 1200 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNSr0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set stack} 1140 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l153 lab=sr}
C {lab_pin.sym} 1180 1200 0 0 {name=l154 lab=a3}
C {lab_pin.sym} 1220 1230 0 0 {name=l155 lab=tr0}
C {lab_pin.sym} 1220 1200 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNSr1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l157 lab=tr0}
C {lab_pin.sym} 1380 1200 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 1420 1230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPOr l=0.13u w=24.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter 24.0u/12.0u: drives run (~0.7 pF: 4 footers of 120u and the runb inverters)} -60 1550 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l162 lab=sr}
C {lab_pin.sym} 20 1530 0 0 {name=l163 lab=run}
C {lab_pin.sym} 20 1500 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNOr l=0.13u w=12.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l165 lab=run}
C {lab_pin.sym} 180 1500 0 0 {name=l166 lab=sr}
C {lab_pin.sym} 220 1530 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 220 1500 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPKr l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper (set and reset overpower it)} 340 1550 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1470 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 380 1500 0 0 {name=l170 lab=run}
C {lab_pin.sym} 420 1530 0 0 {name=l171 lab=sr}
C {lab_pin.sym} 420 1500 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MNKr l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l173 lab=sr}
C {lab_pin.sym} 580 1500 0 0 {name=l174 lab=run}
C {lab_pin.sym} 620 1530 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 620 1500 0 0 {name=l176 lab=VSS}
