v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injgen: injection pulse generator and start sequencer. VDD domain: refclk passes the gating latch MPX (transparent only while refclk is low, D = en), so the first gate NAND(refclk, x) never starts or cuts a pulse mid-way (no runt); with en = 0, x = 0 and refclk toggles only that gate. a1 = gated refclk, a2..a4 its delayed copies. Five set-latches, all reset by en = 0, step once per reference edge: A (end of gated pulse 1), B (A and refclk low), R (B and pulse 2: run rises, at least one reference period after en; ring_bank releases vring), C (R and refclk low), D (C and pulse 3), H (D and refclk low: the start hold ends, stage 0 and the park switches together, half a reference period after pulse 3, so the ring starts about four carrier cycles before the next pulse, near its phase). hold = R and not H, one and a half reference periods long, independent of inj_en, so the ring is released also during calibration. vring domain (every driver below is supplied from vring, so inj_p, inj_n, park_p, park_n swing 0..vring): g1 = gated refclk, d1 a replica delay on vring whose delay tracks the ring stage delay; pb = NAND(g1, d1), low for about five ring stage delays (a fixed share of T at every corner, about 0.6 T); inj_p = NAND(pb, holdb) (pulse or start hold), inj_n its complement; park_p = hold, park_n its complement; g1 carries the injection train only with inj_en.} -500 -900 0 0 0 0.25 0.25 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -340 0 0 {name=p3 lab=vring}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=en}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=inj_en}
C {ipin.sym} -500 -250 0 0 {name=p6 lab=refclk}
C {opin.sym} -500 -220 0 0 {name=p7 lab=inj_p}
C {opin.sym} -500 -190 0 0 {name=p8 lab=inj_n}
C {opin.sym} -500 -160 0 0 {name=p9 lab=park_p}
C {opin.sym} -500 -130 0 0 {name=p10 lab=park_n}
C {opin.sym} -500 -100 0 0 {name=p11 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPEI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb inverter, minimum: drives three latch resets} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNEI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enb inverter NMOS} 240 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gating latch: passes en to x only while refclk is low} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=en}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=refclk}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=x}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNX l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: x = 0 at once (no float, gate closed)} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=x}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP1A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first gate NAND(refclk, x): the only gate refclk drives} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=refclk}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=gckb}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP1B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up on x} 1440 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=gckb}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN1A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, refclk side} 1740 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 170 0 0 {name=l25 lab=gckb}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=refclk}
C {lab_pin.sym} 1820 230 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 1820 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN1B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, x side} 2040 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 170 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=x}
C {lab_pin.sym} 2120 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a1 = gated refclk (VDD level)} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=gckb}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 20 540 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a1 inverter NMOS} 240 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 510 0 0 {name=l37 lab=a1}
C {lab_pin.sym} 280 540 0 0 {name=l38 lab=gckb}
C {lab_pin.sym} 320 570 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 540 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MPA2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a2..a4: small delayed copies that time the latches (a3 = a1 two gates late, a4 its complement)} 540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 510 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 540 0 0 {name=l42 lab=a1}
C {lab_pin.sym} 620 570 0 0 {name=l43 lab=a2}
C {lab_pin.sym} 620 540 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MNA2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a2 NMOS} 840 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 510 0 0 {name=l45 lab=a2}
C {lab_pin.sym} 880 540 0 0 {name=l46 lab=a1}
C {lab_pin.sym} 920 570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 540 0 0 {name=MPA3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a3 PMOS} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 510 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 540 0 0 {name=l50 lab=a2}
C {lab_pin.sym} 1220 570 0 0 {name=l51 lab=a3}
C {lab_pin.sym} 1220 540 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MNA3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a3 NMOS} 1440 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 510 0 0 {name=l53 lab=a3}
C {lab_pin.sym} 1480 540 0 0 {name=l54 lab=a2}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 540 0 0 {name=MPA4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a4 PMOS} 1740 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 510 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 540 0 0 {name=l58 lab=a3}
C {lab_pin.sym} 1820 570 0 0 {name=l59 lab=a4}
C {lab_pin.sym} 1820 540 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 540 0 0 {name=MNA4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a4 NMOS} 2040 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 510 0 0 {name=l61 lab=a4}
C {lab_pin.sym} 2080 540 0 0 {name=l62 lab=a3}
C {lab_pin.sym} 2120 570 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 540 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch A reset: en = 0 holds sa high (qa low)} -60 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=en}
C {lab_pin.sym} 20 910 0 0 {name=l67 lab=sa}
C {lab_pin.sym} 20 880 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MNSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {A set by a3 (gated pulse 1): overpowers the 0.15u keeper} 240 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 850 0 0 {name=l69 lab=sa}
C {lab_pin.sym} 280 880 0 0 {name=l70 lab=a3}
C {lab_pin.sym} 320 910 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MPOA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {qa inverter, minimum} 540 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 850 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 580 880 0 0 {name=l74 lab=sa}
C {lab_pin.sym} 620 910 0 0 {name=l75 lab=qa}
C {lab_pin.sym} 620 880 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MNOA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {qa inverter NMOS} 840 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 850 0 0 {name=l77 lab=qa}
C {lab_pin.sym} 880 880 0 0 {name=l78 lab=sa}
C {lab_pin.sym} 920 910 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 880 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MPKA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper high (set stack overpowers it)} 1140 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 850 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 880 0 0 {name=l82 lab=qa}
C {lab_pin.sym} 1220 910 0 0 {name=l83 lab=sa}
C {lab_pin.sym} 1220 880 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MNKA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper low (reset overpowers it)} 1440 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 850 0 0 {name=l85 lab=sa}
C {lab_pin.sym} 1480 880 0 0 {name=l86 lab=qa}
C {lab_pin.sym} 1520 910 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 880 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1220 0 0 {name=MPRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch B reset} -60 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1190 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} -20 1220 0 0 {name=l90 lab=en}
C {lab_pin.sym} 20 1250 0 0 {name=l91 lab=sb}
C {lab_pin.sym} 20 1220 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1220 0 0 {name=MNSB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {B set by a4 (refclk low) ...} 240 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1190 0 0 {name=l93 lab=sb}
C {lab_pin.sym} 280 1220 0 0 {name=l94 lab=a4}
C {lab_pin.sym} 320 1250 0 0 {name=l95 lab=tb}
C {lab_pin.sym} 320 1220 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1220 0 0 {name=MNSB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {... and qa} 540 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1190 0 0 {name=l97 lab=tb}
C {lab_pin.sym} 580 1220 0 0 {name=l98 lab=qa}
C {lab_pin.sym} 620 1250 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 620 1220 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1220 0 0 {name=MPOB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {qb inverter} 840 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1190 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 880 1220 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 920 1250 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 920 1220 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1220 0 0 {name=MNOB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {qb inverter NMOS} 1140 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1190 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 1180 1220 0 0 {name=l106 lab=sb}
C {lab_pin.sym} 1220 1250 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 1220 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1220 0 0 {name=MPKB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper high} 1440 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1190 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1480 1220 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 1520 1250 0 0 {name=l111 lab=sb}
C {lab_pin.sym} 1520 1220 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1220 0 0 {name=MNKB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper low} 1740 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1190 0 0 {name=l113 lab=sb}
C {lab_pin.sym} 1780 1220 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 1820 1250 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1820 1220 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPRR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch R reset} -60 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l118 lab=en}
C {lab_pin.sym} 20 1590 0 0 {name=l119 lab=sr}
C {lab_pin.sym} 20 1560 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MNSR0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {R set by a3 (pulse 2) ...} 240 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1530 0 0 {name=l121 lab=sr}
C {lab_pin.sym} 280 1560 0 0 {name=l122 lab=a3}
C {lab_pin.sym} 320 1590 0 0 {name=l123 lab=tr}
C {lab_pin.sym} 320 1560 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MNSR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {... and qb} 540 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1530 0 0 {name=l125 lab=tr}
C {lab_pin.sym} 580 1560 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 620 1590 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 620 1560 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=MPOR l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {run driver 2u/1u: run loads only ring_bank's run inverter and two latch gates (about 10 fF)} 840 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1530 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 880 1560 0 0 {name=l130 lab=sr}
C {lab_pin.sym} 920 1590 0 0 {name=l131 lab=run}
C {lab_pin.sym} 920 1560 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MNOR l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {run driver NMOS} 1140 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1530 0 0 {name=l133 lab=run}
C {lab_pin.sym} 1180 1560 0 0 {name=l134 lab=sr}
C {lab_pin.sym} 1220 1590 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1220 1560 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=MPKR l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper high} 1440 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1530 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1480 1560 0 0 {name=l138 lab=run}
C {lab_pin.sym} 1520 1590 0 0 {name=l139 lab=sr}
C {lab_pin.sym} 1520 1560 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MNKR l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper low} 1740 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1530 0 0 {name=l141 lab=sr}
C {lab_pin.sym} 1780 1560 0 0 {name=l142 lab=run}
C {lab_pin.sym} 1820 1590 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1820 1560 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPRC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch C reset} -60 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1870 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l146 lab=en}
C {lab_pin.sym} 20 1930 0 0 {name=l147 lab=sc}
C {lab_pin.sym} 20 1900 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=MNSC0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {C set by a4 (refclk low) ...} 240 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1870 0 0 {name=l149 lab=sc}
C {lab_pin.sym} 280 1900 0 0 {name=l150 lab=a4}
C {lab_pin.sym} 320 1930 0 0 {name=l151 lab=tc}
C {lab_pin.sym} 320 1900 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=MNSC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {... and run} 540 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1870 0 0 {name=l153 lab=tc}
C {lab_pin.sym} 580 1900 0 0 {name=l154 lab=run}
C {lab_pin.sym} 620 1930 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 620 1900 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1900 0 0 {name=MPOC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {qc inverter} 840 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1870 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 880 1900 0 0 {name=l158 lab=sc}
C {lab_pin.sym} 920 1930 0 0 {name=l159 lab=qc}
C {lab_pin.sym} 920 1900 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MNOC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {qc inverter NMOS} 1140 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1870 0 0 {name=l161 lab=qc}
C {lab_pin.sym} 1180 1900 0 0 {name=l162 lab=sc}
C {lab_pin.sym} 1220 1930 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1220 1900 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=MPKC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper high} 1440 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1870 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1480 1900 0 0 {name=l166 lab=qc}
C {lab_pin.sym} 1520 1930 0 0 {name=l167 lab=sc}
C {lab_pin.sym} 1520 1900 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1900 0 0 {name=MNKC l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper low} 1740 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1870 0 0 {name=l169 lab=sc}
C {lab_pin.sym} 1780 1900 0 0 {name=l170 lab=qc}
C {lab_pin.sym} 1820 1930 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1820 1900 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MPRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch D reset} -60 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2210 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l174 lab=en}
C {lab_pin.sym} 20 2270 0 0 {name=l175 lab=sd}
C {lab_pin.sym} 20 2240 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2240 0 0 {name=MNSD0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {D set by a3 (pulse 3) ...} 240 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2210 0 0 {name=l177 lab=sd}
C {lab_pin.sym} 280 2240 0 0 {name=l178 lab=a3}
C {lab_pin.sym} 320 2270 0 0 {name=l179 lab=td}
C {lab_pin.sym} 320 2240 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2240 0 0 {name=MNSD1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {... and qc} 540 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2210 0 0 {name=l181 lab=td}
C {lab_pin.sym} 580 2240 0 0 {name=l182 lab=qc}
C {lab_pin.sym} 620 2270 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 620 2240 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2240 0 0 {name=MPOD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {qd inverter} 840 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2210 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 880 2240 0 0 {name=l186 lab=sd}
C {lab_pin.sym} 920 2270 0 0 {name=l187 lab=qd}
C {lab_pin.sym} 920 2240 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2240 0 0 {name=MNOD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {qd inverter NMOS} 1140 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2210 0 0 {name=l189 lab=qd}
C {lab_pin.sym} 1180 2240 0 0 {name=l190 lab=sd}
C {lab_pin.sym} 1220 2270 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1220 2240 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2240 0 0 {name=MPKD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper high} 1440 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2210 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 1480 2240 0 0 {name=l194 lab=qd}
C {lab_pin.sym} 1520 2270 0 0 {name=l195 lab=sd}
C {lab_pin.sym} 1520 2240 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2240 0 0 {name=MNKD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper low} 1740 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2210 0 0 {name=l197 lab=sd}
C {lab_pin.sym} 1780 2240 0 0 {name=l198 lab=qd}
C {lab_pin.sym} 1820 2270 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 1820 2240 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=MPHA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holdb = NAND(run, sh): low from run until H sets (one reference period)} -60 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2550 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} -20 2580 0 0 {name=l202 lab=run}
C {lab_pin.sym} 20 2610 0 0 {name=l203 lab=holdb}
C {lab_pin.sym} 20 2580 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2580 0 0 {name=MPHB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up on sh} 240 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2550 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 280 2580 0 0 {name=l206 lab=sh}
C {lab_pin.sym} 320 2610 0 0 {name=l207 lab=holdb}
C {lab_pin.sym} 320 2580 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2580 0 0 {name=MNHA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, run side} 540 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2550 0 0 {name=l209 lab=holdb}
C {lab_pin.sym} 580 2580 0 0 {name=l210 lab=run}
C {lab_pin.sym} 620 2610 0 0 {name=l211 lab=n2}
C {lab_pin.sym} 620 2580 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2580 0 0 {name=MNHB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, sh side} 840 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2550 0 0 {name=l213 lab=n2}
C {lab_pin.sym} 880 2580 0 0 {name=l214 lab=sh}
C {lab_pin.sym} 920 2610 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 920 2580 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2580 0 0 {name=MPHI l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold = not holdb (VDD level; drives two vring gates and the AOI)} 1140 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2550 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1180 2580 0 0 {name=l218 lab=holdb}
C {lab_pin.sym} 1220 2610 0 0 {name=l219 lab=hold}
C {lab_pin.sym} 1220 2580 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2580 0 0 {name=MNHI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold inverter NMOS} 1440 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2550 0 0 {name=l221 lab=hold}
C {lab_pin.sym} 1480 2580 0 0 {name=l222 lab=holdb}
C {lab_pin.sym} 1520 2610 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1520 2580 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2920 0 0 {name=MPGE1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {geb = NAND(a1, inj_en), VDD level: the injection train exists only with inj_en (the run latches use a1 directly)} -60 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2890 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} -20 2920 0 0 {name=l226 lab=a1}
C {lab_pin.sym} 20 2950 0 0 {name=l227 lab=geb}
C {lab_pin.sym} 20 2920 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2920 0 0 {name=MPGE2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up on inj_en} 240 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2890 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 280 2920 0 0 {name=l230 lab=inj_en}
C {lab_pin.sym} 320 2950 0 0 {name=l231 lab=geb}
C {lab_pin.sym} 320 2920 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2920 0 0 {name=MNGE1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, a1 side} 540 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2890 0 0 {name=l233 lab=geb}
C {lab_pin.sym} 580 2920 0 0 {name=l234 lab=a1}
C {lab_pin.sym} 620 2950 0 0 {name=l235 lab=n3}
C {lab_pin.sym} 620 2920 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2920 0 0 {name=MNGE2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, inj_en side} 840 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2890 0 0 {name=l237 lab=n3}
C {lab_pin.sym} 880 2920 0 0 {name=l238 lab=inj_en}
C {lab_pin.sym} 920 2950 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 920 2920 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2920 0 0 {name=MPG1 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {g1 = gated refclk at vring level (a VDD-level input turns the vring PMOS hard off); 2x the replica inverter: it drives d1 and the pulse NAND} 1140 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2890 0 0 {name=l241 lab=vring}
C {lab_pin.sym} 1180 2920 0 0 {name=l242 lab=geb}
C {lab_pin.sym} 1220 2950 0 0 {name=l243 lab=g1}
C {lab_pin.sym} 1220 2920 0 0 {name=l244 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2920 0 0 {name=MNG1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {g1 NMOS} 1440 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2890 0 0 {name=l245 lab=g1}
C {lab_pin.sym} 1480 2920 0 0 {name=l246 lab=geb}
C {lab_pin.sym} 1520 2950 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1520 2920 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3260 0 0 {name=MPD1 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica delay on vring: d1 = not g1 through three inverters of the ring stage P/N ratio (d2, d3, d1) whose delay follows vring like the ring stage delay; the pulse (g1 and d1, with the NAND and driver edges) lasts about half a carrier period at every corner. With one inverter the overlap of g1 and d1 was a runt: inj_p peaked at 0.65 V of 0.87 V as a 200 ps triangle and pulled the ring by under 40 deg (ring_lock at tt, R21); the injection pulls by holding ph_r[0] low over its rising edge, so a long flat pulse is what it needs} -60 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3230 0 0 {name=l249 lab=vring}
C {lab_pin.sym} -20 3260 0 0 {name=l250 lab=d3}
C {lab_pin.sym} 20 3290 0 0 {name=l251 lab=d1}
C {lab_pin.sym} 20 3260 0 0 {name=l252 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3260 0 0 {name=MND1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {d1 NMOS (replica inverters d2, d3, d1 all 5.2u/4u at fan-out one: the pulse is 168 to 195 ps at half of vring at every corner run, about 220 deg of the carrier (ring_lock, attempt 12). 2.6u/2u with a 6u load gave 340 ps and lost cycles; d2, d3 at 10.4u/8u gave a rounded 131 to 137 ps pulse peaking at 83 % of vring that did not pull (R22, R23))} 240 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 3230 0 0 {name=l253 lab=d1}
C {lab_pin.sym} 280 3260 0 0 {name=l254 lab=d3}
C {lab_pin.sym} 320 3290 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 320 3260 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3260 0 0 {name=MPPA l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pb = NAND(g1, d1) on vring: low for the pulse} 1740 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 3230 0 0 {name=l273 lab=vring}
C {lab_pin.sym} 1780 3260 0 0 {name=l274 lab=g1}
C {lab_pin.sym} 1820 3290 0 0 {name=l275 lab=pb}
C {lab_pin.sym} 1820 3260 0 0 {name=l276 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3260 0 0 {name=MPPB l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up on d1, 8u: pb rises fast at the pulse's end (4u left a slow tail on inj_p)} 2040 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3230 0 0 {name=l277 lab=vring}
C {lab_pin.sym} 2080 3260 0 0 {name=l278 lab=d1}
C {lab_pin.sym} 2120 3290 0 0 {name=l279 lab=pb}
C {lab_pin.sym} 2120 3260 0 0 {name=l280 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3260 0 0 {name=MNPA l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack 4u, g1 side: pb must fall fully within the short overlap of g1 and d1} 2340 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 3230 0 0 {name=l281 lab=pb}
C {lab_pin.sym} 2380 3260 0 0 {name=l282 lab=g1}
C {lab_pin.sym} 2420 3290 0 0 {name=l283 lab=n4}
C {lab_pin.sym} 2420 3260 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3260 0 0 {name=MNPB l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, d1 side} 2640 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 3230 0 0 {name=l285 lab=n4}
C {lab_pin.sym} 2680 3260 0 0 {name=l286 lab=d1}
C {lab_pin.sym} 2720 3290 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 2720 3260 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPIA l=0.13u w=10.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inj_p = NAND(pb, holdb) on vring: high for the pulse or the start hold; 10.4u/8u for the 6u switch NMOS (two fingers) and the inj_n inverter} -60 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3570 0 0 {name=l289 lab=vring}
C {lab_pin.sym} -20 3600 0 0 {name=l290 lab=pb}
C {lab_pin.sym} 20 3630 0 0 {name=l291 lab=inj_p}
C {lab_pin.sym} 20 3600 0 0 {name=l292 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3600 0 0 {name=MPIB l=0.13u w=10.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up on holdb (VDD level)} 240 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 3570 0 0 {name=l293 lab=vring}
C {lab_pin.sym} 280 3600 0 0 {name=l294 lab=holdb}
C {lab_pin.sym} 320 3630 0 0 {name=l295 lab=inj_p}
C {lab_pin.sym} 320 3600 0 0 {name=l296 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=MNIA l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, pb side} 540 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3570 0 0 {name=l297 lab=inj_p}
C {lab_pin.sym} 580 3600 0 0 {name=l298 lab=pb}
C {lab_pin.sym} 620 3630 0 0 {name=l299 lab=n5}
C {lab_pin.sym} 620 3600 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=MNIB l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND stack, holdb side} 840 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3570 0 0 {name=l301 lab=n5}
C {lab_pin.sym} 880 3600 0 0 {name=l302 lab=holdb}
C {lab_pin.sym} 920 3630 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 920 3600 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3600 0 0 {name=MPIN l=0.13u w=10.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inj_n = not inj_p on vring, 10.4u/8u: drives the 8u switch PMOS gate} 1140 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3570 0 0 {name=l305 lab=vring}
C {lab_pin.sym} 1180 3600 0 0 {name=l306 lab=inj_p}
C {lab_pin.sym} 1220 3630 0 0 {name=l307 lab=inj_n}
C {lab_pin.sym} 1220 3600 0 0 {name=l308 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3600 0 0 {name=MNIN l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inj_n NMOS} 1440 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 3570 0 0 {name=l309 lab=inj_n}
C {lab_pin.sym} 1480 3600 0 0 {name=l310 lab=inj_p}
C {lab_pin.sym} 1520 3630 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 1520 3600 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3940 0 0 {name=MPPN l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {park_n = not hold on vring: drives three 8u dummy PMOS gates} 540 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3910 0 0 {name=l405 lab=vring}
C {lab_pin.sym} 580 3940 0 0 {name=l406 lab=hold}
C {lab_pin.sym} 620 3970 0 0 {name=l407 lab=park_n}
C {lab_pin.sym} 620 3940 0 0 {name=l408 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3940 0 0 {name=MNPN l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {park_n NMOS} 840 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3910 0 0 {name=l409 lab=park_n}
C {lab_pin.sym} 880 3940 0 0 {name=l410 lab=hold}
C {lab_pin.sym} 920 3970 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 920 3940 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3940 0 0 {name=MPPP l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {park_p = hold at vring level: drives three 6u dummy NMOS gates} 1140 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3910 0 0 {name=l413 lab=vring}
C {lab_pin.sym} 1180 3940 0 0 {name=l414 lab=park_n}
C {lab_pin.sym} 1220 3970 0 0 {name=l415 lab=park_p}
C {lab_pin.sym} 1220 3940 0 0 {name=l416 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3940 0 0 {name=MNPP l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {park_p NMOS} 1440 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 3910 0 0 {name=l417 lab=park_p}
C {lab_pin.sym} 1480 3940 0 0 {name=l418 lab=park_n}
C {lab_pin.sym} 1520 3970 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} 1520 3940 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4280 0 0 {name=MPRH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch H reset} -60 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4250 0 0 {name=l501 lab=VDD}
C {lab_pin.sym} -20 4280 0 0 {name=l502 lab=en}
C {lab_pin.sym} 20 4310 0 0 {name=l503 lab=sh}
C {lab_pin.sym} 20 4280 0 0 {name=l504 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4280 0 0 {name=MNSH0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {H set by a4 (refclk low after pulse 3: its pulse is long over, so the stage-0 switch and the three park switches let go together) ...} 240 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 4250 0 0 {name=l505 lab=sh}
C {lab_pin.sym} 280 4280 0 0 {name=l506 lab=a4}
C {lab_pin.sym} 320 4310 0 0 {name=l507 lab=th}
C {lab_pin.sym} 320 4280 0 0 {name=l508 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4280 0 0 {name=MNSH1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {... and qd} 540 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4250 0 0 {name=l509 lab=th}
C {lab_pin.sym} 580 4280 0 0 {name=l510 lab=qd}
C {lab_pin.sym} 620 4310 0 0 {name=l511 lab=VSS}
C {lab_pin.sym} 620 4280 0 0 {name=l512 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4280 0 0 {name=MPOH l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {qh inverter} 840 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4250 0 0 {name=l513 lab=VDD}
C {lab_pin.sym} 880 4280 0 0 {name=l514 lab=sh}
C {lab_pin.sym} 920 4310 0 0 {name=l515 lab=qh}
C {lab_pin.sym} 920 4280 0 0 {name=l516 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4280 0 0 {name=MNOH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {qh inverter NMOS} 1140 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 4250 0 0 {name=l517 lab=qh}
C {lab_pin.sym} 1180 4280 0 0 {name=l518 lab=sh}
C {lab_pin.sym} 1220 4310 0 0 {name=l519 lab=VSS}
C {lab_pin.sym} 1220 4280 0 0 {name=l520 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4280 0 0 {name=MPKH l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper high} 1440 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 4250 0 0 {name=l521 lab=VDD}
C {lab_pin.sym} 1480 4280 0 0 {name=l522 lab=qh}
C {lab_pin.sym} 1520 4310 0 0 {name=l523 lab=sh}
C {lab_pin.sym} 1520 4280 0 0 {name=l524 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4280 0 0 {name=MNKH l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper low} 1740 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 4250 0 0 {name=l525 lab=sh}
C {lab_pin.sym} 1780 4280 0 0 {name=l526 lab=qh}
C {lab_pin.sym} 1820 4310 0 0 {name=l527 lab=VSS}
C {lab_pin.sym} 1820 4280 0 0 {name=l528 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3260 0 0 {name=MPD2 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica inverter 2 of 3 (g1 to d2), 5.2u/4u as d1} 2940 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3020 3230 0 0 {name=l2001 lab=vring}
C {lab_pin.sym} 2980 3260 0 0 {name=l2002 lab=g1}
C {lab_pin.sym} 3020 3290 0 0 {name=l2003 lab=d2}
C {lab_pin.sym} 3020 3260 0 0 {name=l2004 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 3260 0 0 {name=MND2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica inverter 2 NMOS} 3240 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 3230 0 0 {name=l2005 lab=d2}
C {lab_pin.sym} 3280 3260 0 0 {name=l2006 lab=g1}
C {lab_pin.sym} 3320 3290 0 0 {name=l2007 lab=VSS}
C {lab_pin.sym} 3320 3260 0 0 {name=l2008 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3260 0 0 {name=MPD3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica inverter 3 of 3 (d2 to d3), 5.2u/4u as d1} 3540 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 3230 0 0 {name=l2009 lab=vring}
C {lab_pin.sym} 3580 3260 0 0 {name=l2010 lab=d2}
C {lab_pin.sym} 3620 3290 0 0 {name=l2011 lab=d3}
C {lab_pin.sym} 3620 3260 0 0 {name=l2012 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 3260 0 0 {name=MND3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica inverter 3 NMOS} 3840 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 3230 0 0 {name=l2013 lab=d3}
C {lab_pin.sym} 3880 3260 0 0 {name=l2014 lab=d2}
C {lab_pin.sym} 3920 3290 0 0 {name=l2015 lab=VSS}
C {lab_pin.sym} 3920 3260 0 0 {name=l2016 lab=VSS}
