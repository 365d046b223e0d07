v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_bank: PMOS current-source bank VDD -> vring, one monotonic word I = I_base + (code + fine/16) x I_u. Every source (L = 0.3u, unit u = 9u/0.3u) has its gate on vbp and reaches vring through a PMOS switch on its inverted bit; the base's switch is always on, so every path has the same drop. Reference: threshold-referenced loop, I_ref = Vgs(MN1)/R1 (MN2 follower, MP3/MP4 mirror, wide so the loop keeps its headroom at ss, 1.08 V), with a start-up (MSU1..MSU4) that injects current until node B rises and is off afterwards; mirrored x1 into MN6 and x96 by MN7 into the 96-unit diode MPD that sets vbp. en = 0: MPOFFC, MNOFFB, MNOFFD stop the reference, MPVB holds vbp at VDD (every source off), no static path. run = 0 (en = 1): the bias settles while MNCL clamps vring near VSS; run releases vring and the ring starts with its supply. Unit current about 18 uA at ss, 85 C to 25 uA at ff, -40 C (the threshold reference falls at slow, see docs/notes-ring.md).} -500 -900 0 0 0 0.25 0.25 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=run}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=c0}
C {ipin.sym} -500 -250 0 0 {name=p6 lab=c1}
C {ipin.sym} -500 -220 0 0 {name=p7 lab=c2}
C {ipin.sym} -500 -190 0 0 {name=p8 lab=c3}
C {ipin.sym} -500 -160 0 0 {name=p9 lab=c4}
C {ipin.sym} -500 -130 0 0 {name=p10 lab=c5}
C {ipin.sym} -500 -100 0 0 {name=p11 lab=c6}
C {ipin.sym} -500 -70 0 0 {name=p12 lab=c7}
C {ipin.sym} -500 -40 0 0 {name=p13 lab=f0}
C {ipin.sym} -500 -10 0 0 {name=p14 lab=f1}
C {ipin.sym} -500 20 0 0 {name=p15 lab=f2}
C {ipin.sym} -500 50 0 0 {name=p16 lab=f3}
C {ipin.sym} -500 80 0 0 {name=p17 lab=f4}
C {iopin.sym} -500 110 0 0 {name=p18 lab=vring}
C {ipin.sym} -500 140 0 0 {name=p19 lab=inj_en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference NMOS 4u/1u: its Vgs sits across R1, so I_ref = Vgs/R1} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=B}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R1 w=0.5e-6 l=37.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {R1 rppd 0.5u x 37.5u (about 20 kohm): I_ref about 20 uA, set so f(0) <= 3.0 GHz at ff, -40 C} 240 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 170 0 0 {name=l5 lab=A}
C {lab_pin.sym} 300 230 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower 10u/0.5u: low Vgs, so B stays 0.3 V below VDD at ss, 1.08 V (2u starved the loop: I_u fell 37 % at slow)} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l7 lab=C}
C {lab_pin.sym} 580 200 0 0 {name=l8 lab=B}
C {lab_pin.sym} 620 230 0 0 {name=l9 lab=A}
C {lab_pin.sym} 620 200 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP3 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode 16u/0.5u: small Vsd_sat for headroom} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l12 lab=C}
C {lab_pin.sym} 920 230 0 0 {name=l13 lab=C}
C {lab_pin.sym} 920 200 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP4 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror to MN1's drain} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l16 lab=C}
C {lab_pin.sym} 1220 230 0 0 {name=l17 lab=B}
C {lab_pin.sym} 1220 200 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MCB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2 gate on B: dominant pole of the reference loop} 1440 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l20 lab=B}
C {lab_pin.sym} 1520 230 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MSU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up sense: X low once B has risen (reference running)} 1740 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 170 0 0 {name=l23 lab=X}
C {lab_pin.sym} 1780 200 0 0 {name=l24 lab=B}
C {lab_pin.sym} 1820 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MSU2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up load 0.3u/1u: X rises within 1 ns of en at ss (0.15u/2u took 4 ns); a few uA while running} 2040 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2080 200 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 2120 230 0 0 {name=l29 lab=X}
C {lab_pin.sym} 2120 200 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MSU3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: X low (start-up off, no float)} 2340 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 170 0 0 {name=l31 lab=X}
C {lab_pin.sym} 2380 200 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 2420 230 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MSU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up: pulls C down (mirror on) while X is high; sensing B, not A, so it cannot hold itself on} 2640 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 170 0 0 {name=l35 lab=C}
C {lab_pin.sym} 2680 200 0 0 {name=l36 lab=X}
C {lab_pin.sym} 2720 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2720 200 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MPOFFC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0: C at VDD, mirrors off} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l40 lab=en}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=C}
C {lab_pin.sym} 20 540 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MNOFFB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: B at VSS} 240 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 510 0 0 {name=l43 lab=B}
C {lab_pin.sym} 280 540 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 320 540 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MP5 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of I_ref to MN6} 540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 510 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 580 540 0 0 {name=l48 lab=C}
C {lab_pin.sym} 620 570 0 0 {name=l49 lab=D}
C {lab_pin.sym} 620 540 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MN6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS mirror diode 2u/0.2u, unit of MN7: short, so node D (MN7's 96 gates) settles in under 1 ns (0.5u took 10 ns at tt)} 840 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 510 0 0 {name=l51 lab=D}
C {lab_pin.sym} 880 540 0 0 {name=l52 lab=D}
C {lab_pin.sym} 920 570 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 540 0 0 {name=MN7 l=0.2u w=192u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
T {x96 sink into MPD: about 2 mA, so the 10 pF of source gates on vbp slews from VDD in about 3 ns after en (1 mA took 6 ns at ss)} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 510 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1180 540 0 0 {name=l56 lab=D}
C {lab_pin.sym} 1220 570 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1220 540 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MNOFFD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: D at VSS, MN7 off} 1440 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 510 0 0 {name=l59 lab=D}
C {lab_pin.sym} 1480 540 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 1520 570 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 540 0 0 {name=MPD l=0.3u w=783u ng=87 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbp diode, 94 units of 9u/0.3u, with MPDX 96 while inj_en = 0 (I_u = I_ref x 96 / 96): one device whose mismatch scales with its area} 1740 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 510 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1780 540 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 1820 570 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 1820 540 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 540 0 0 {name=MPVB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0: vbp at VDD, every source off} 2040 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 510 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2080 540 0 0 {name=l68 lab=en}
C {lab_pin.sym} 2120 570 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 2120 540 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 540 0 0 {name=MPEI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb inverter, minimum} 2340 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 510 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2380 540 0 0 {name=l72 lab=en}
C {lab_pin.sym} 2420 570 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 2420 540 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 540 0 0 {name=MNEI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enb inverter NMOS} 2640 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2720 510 0 0 {name=l75 lab=enb}
C {lab_pin.sym} 2680 540 0 0 {name=l76 lab=en}
C {lab_pin.sym} 2720 570 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 2720 540 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPRI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {runb inverter: drives the clamp gate} -60 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l80 lab=run}
C {lab_pin.sym} 20 910 0 0 {name=l81 lab=runb}
C {lab_pin.sym} 20 880 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MNRI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {runb inverter NMOS} 240 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 850 0 0 {name=l83 lab=runb}
C {lab_pin.sym} 280 880 0 0 {name=l84 lab=run}
C {lab_pin.sym} 320 910 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MNCL l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vring clamp 40u: before run it sinks the whole bank current (up to 9 mA at ff, -40 C) with vring under 0.2 V, so the ring is dead; with en = 0 it holds vring at VSS (not floating)} 540 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 850 0 0 {name=l87 lab=vring}
C {lab_pin.sym} 580 880 0 0 {name=l88 lab=runb}
C {lab_pin.sym} 620 910 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 620 880 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MCDEC l=4u w=250u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vring decoupling, 1000 um2 of gate (about 10 pF): with a current-fed vring of 2 pF the ring started and stayed in its common-mode mode at ss, 85 C, code 255 (3.25 GHz); 10 pF makes vring stiff enough for that mode to die as it does on an ideal supply} 840 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 850 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 880 880 0 0 {name=l92 lab=vring}
C {lab_pin.sym} 920 910 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 920 880 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MSB l=0.3u w=648u ng=72 m=1 model=sg13_lv_pmos spiceprefix=X}
T {base source, 72 units: sets f(0) (75 units gave 3.02 GHz at ff, 85 C)} 1140 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 850 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1180 880 0 0 {name=l96 lab=vbp}
C {lab_pin.sym} 1220 910 0 0 {name=l97 lab=db}
C {lab_pin.sym} 1220 880 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 880 0 0 {name=MWB l=0.13u w=300u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
T {base switch, on while en = 1 (gate enb; off in sleep, so no source leaks into the clamped vring): the same drop as every code switch (switch W = half the source W at L = 0.13u: under 15 % of the top-code drop)} 1440 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 850 0 0 {name=l99 lab=db}
C {lab_pin.sym} 1480 880 0 0 {name=l100 lab=enb}
C {lab_pin.sym} 1520 910 0 0 {name=l101 lab=vring}
C {lab_pin.sym} 1520 880 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1220 0 0 {name=MS0 l=0.3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c0 source, 1 unit (9u/0.3u, W/L 30: wide enough that the top codes pull vring to about 60 mV under VDD at ss, 85 C; dw 4 nm and dl 2 nm are 0.04 % and 0.7 % of it)} -60 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1190 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} -20 1220 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} 20 1250 0 0 {name=l105 lab=d0}
C {lab_pin.sym} 20 1220 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=MW0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c0 switch, half the source width} 240 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1190 0 0 {name=l107 lab=d0}
C {lab_pin.sym} 280 1220 0 0 {name=l108 lab=b0}
C {lab_pin.sym} 320 1250 0 0 {name=l109 lab=vring}
C {lab_pin.sym} 320 1220 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1220 0 0 {name=MPI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c0 gate b = NAND(c0, en), minimum: en = 0 turns its switch off (sleep leakage, R18)} 540 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1190 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 580 1220 0 0 {name=l112 lab=c0}
C {lab_pin.sym} 620 1250 0 0 {name=l113 lab=b0}
C {lab_pin.sym} 620 1220 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1220 0 0 {name=MNI0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c0 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 840 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1190 0 0 {name=l115 lab=b0}
C {lab_pin.sym} 880 1220 0 0 {name=l116 lab=c0}
C {lab_pin.sym} 920 1250 0 0 {name=l117 lab=sb0}
C {lab_pin.sym} 920 1220 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1220 0 0 {name=MS1 l=0.3u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c1 source, 2 units} 1140 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1190 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1180 1220 0 0 {name=l120 lab=vbp}
C {lab_pin.sym} 1220 1250 0 0 {name=l121 lab=d1}
C {lab_pin.sym} 1220 1220 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1220 0 0 {name=MW1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c1 switch} 1440 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1190 0 0 {name=l123 lab=d1}
C {lab_pin.sym} 1480 1220 0 0 {name=l124 lab=b1}
C {lab_pin.sym} 1520 1250 0 0 {name=l125 lab=vring}
C {lab_pin.sym} 1520 1220 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1220 0 0 {name=MPI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c1 gate b = NAND(c1, en) pull-up} 1740 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1190 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1780 1220 0 0 {name=l128 lab=c1}
C {lab_pin.sym} 1820 1250 0 0 {name=l129 lab=b1}
C {lab_pin.sym} 1820 1220 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1220 0 0 {name=MNI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c1 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 2040 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1190 0 0 {name=l131 lab=b1}
C {lab_pin.sym} 2080 1220 0 0 {name=l132 lab=c1}
C {lab_pin.sym} 2120 1250 0 0 {name=l133 lab=sb1}
C {lab_pin.sym} 2120 1220 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MS2 l=0.3u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c2 source, 4 units} -60 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l136 lab=vbp}
C {lab_pin.sym} 20 1590 0 0 {name=l137 lab=d2}
C {lab_pin.sym} 20 1560 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=MW2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c2 switch} 240 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1530 0 0 {name=l139 lab=d2}
C {lab_pin.sym} 280 1560 0 0 {name=l140 lab=b2}
C {lab_pin.sym} 320 1590 0 0 {name=l141 lab=vring}
C {lab_pin.sym} 320 1560 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=MPI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c2 gate b = NAND(c2, en) pull-up} 540 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1530 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 580 1560 0 0 {name=l144 lab=c2}
C {lab_pin.sym} 620 1590 0 0 {name=l145 lab=b2}
C {lab_pin.sym} 620 1560 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=MNI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c2 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 840 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1530 0 0 {name=l147 lab=b2}
C {lab_pin.sym} 880 1560 0 0 {name=l148 lab=c2}
C {lab_pin.sym} 920 1590 0 0 {name=l149 lab=sb2}
C {lab_pin.sym} 920 1560 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=MS3 l=0.3u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c3 source, 8 units} 1140 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1530 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1180 1560 0 0 {name=l152 lab=vbp}
C {lab_pin.sym} 1220 1590 0 0 {name=l153 lab=d3}
C {lab_pin.sym} 1220 1560 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=MW3 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c3 switch} 1440 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1530 0 0 {name=l155 lab=d3}
C {lab_pin.sym} 1480 1560 0 0 {name=l156 lab=b3}
C {lab_pin.sym} 1520 1590 0 0 {name=l157 lab=vring}
C {lab_pin.sym} 1520 1560 0 0 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1560 0 0 {name=MPI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c3 gate b = NAND(c3, en) pull-up} 1740 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1530 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1780 1560 0 0 {name=l160 lab=c3}
C {lab_pin.sym} 1820 1590 0 0 {name=l161 lab=b3}
C {lab_pin.sym} 1820 1560 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MNI3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c3 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 2040 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1530 0 0 {name=l163 lab=b3}
C {lab_pin.sym} 2080 1560 0 0 {name=l164 lab=c3}
C {lab_pin.sym} 2120 1590 0 0 {name=l165 lab=sb3}
C {lab_pin.sym} 2120 1560 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MS4 l=0.3u w=144u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c4 source, 16 units} -60 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1870 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l168 lab=vbp}
C {lab_pin.sym} 20 1930 0 0 {name=l169 lab=d4}
C {lab_pin.sym} 20 1900 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MW4 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c4 switch} 240 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1870 0 0 {name=l171 lab=d4}
C {lab_pin.sym} 280 1900 0 0 {name=l172 lab=b4}
C {lab_pin.sym} 320 1930 0 0 {name=l173 lab=vring}
C {lab_pin.sym} 320 1900 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MPI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c4 gate b = NAND(c4, en) pull-up} 540 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1870 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 580 1900 0 0 {name=l176 lab=c4}
C {lab_pin.sym} 620 1930 0 0 {name=l177 lab=b4}
C {lab_pin.sym} 620 1900 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MNI4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c4 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 840 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1870 0 0 {name=l179 lab=b4}
C {lab_pin.sym} 880 1900 0 0 {name=l180 lab=c4}
C {lab_pin.sym} 920 1930 0 0 {name=l181 lab=sb4}
C {lab_pin.sym} 920 1900 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MS5 l=0.3u w=288u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c5 source: one coarse unit of 32 units (coarse bits are 1, 2 and 4 separate instances of it: each carries its own dl draw)} 1140 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1870 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 1180 1900 0 0 {name=l184 lab=vbp}
C {lab_pin.sym} 1220 1930 0 0 {name=l185 lab=d5}
C {lab_pin.sym} 1220 1900 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=MW5 l=0.13u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c5 switch} 1440 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1870 0 0 {name=l187 lab=d5}
C {lab_pin.sym} 1480 1900 0 0 {name=l188 lab=b5}
C {lab_pin.sym} 1520 1930 0 0 {name=l189 lab=vring}
C {lab_pin.sym} 1520 1900 0 0 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MPI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c5 gate b = NAND(c5, en), 1u/0.5u: the 128u switch gate (about 0.2 pF) within 1 ns} 1740 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1870 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 1780 1900 0 0 {name=l192 lab=c5}
C {lab_pin.sym} 1820 1930 0 0 {name=l193 lab=b5}
C {lab_pin.sym} 1820 1900 0 0 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=MNI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c5 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 2040 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1870 0 0 {name=l195 lab=b5}
C {lab_pin.sym} 2080 1900 0 0 {name=l196 lab=c5}
C {lab_pin.sym} 2120 1930 0 0 {name=l197 lab=sb5}
C {lab_pin.sym} 2120 1900 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MS6A l=0.3u w=288u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c6 source, first coarse unit} -60 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2210 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l200 lab=vbp}
C {lab_pin.sym} 20 2270 0 0 {name=l201 lab=d6}
C {lab_pin.sym} 20 2240 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2240 0 0 {name=MS6B l=0.3u w=288u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c6 source, second coarse unit} 240 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2210 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 280 2240 0 0 {name=l204 lab=vbp}
C {lab_pin.sym} 320 2270 0 0 {name=l205 lab=d6}
C {lab_pin.sym} 320 2240 0 0 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2240 0 0 {name=MW6 l=0.13u w=256u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c6 switch} 540 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2210 0 0 {name=l207 lab=d6}
C {lab_pin.sym} 580 2240 0 0 {name=l208 lab=b6}
C {lab_pin.sym} 620 2270 0 0 {name=l209 lab=vring}
C {lab_pin.sym} 620 2240 0 0 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2240 0 0 {name=MPI6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c6 gate b = NAND(c6, en), 2u/1u} 840 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2210 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 880 2240 0 0 {name=l212 lab=c6}
C {lab_pin.sym} 920 2270 0 0 {name=l213 lab=b6}
C {lab_pin.sym} 920 2240 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2240 0 0 {name=MNI6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c6 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 1140 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2210 0 0 {name=l215 lab=b6}
C {lab_pin.sym} 1180 2240 0 0 {name=l216 lab=c6}
C {lab_pin.sym} 1220 2270 0 0 {name=l217 lab=sb6}
C {lab_pin.sym} 1220 2240 0 0 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=MS7A l=0.3u w=288u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c7 source, coarse unit 1 of 4} -60 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2550 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} -20 2580 0 0 {name=l220 lab=vbp}
C {lab_pin.sym} 20 2610 0 0 {name=l221 lab=d7}
C {lab_pin.sym} 20 2580 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2580 0 0 {name=MS7B l=0.3u w=288u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c7 source, coarse unit 2 of 4} 240 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2550 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 280 2580 0 0 {name=l224 lab=vbp}
C {lab_pin.sym} 320 2610 0 0 {name=l225 lab=d7}
C {lab_pin.sym} 320 2580 0 0 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2580 0 0 {name=MS7C l=0.3u w=288u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c7 source, coarse unit 3 of 4} 540 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2550 0 0 {name=l227 lab=VDD}
C {lab_pin.sym} 580 2580 0 0 {name=l228 lab=vbp}
C {lab_pin.sym} 620 2610 0 0 {name=l229 lab=d7}
C {lab_pin.sym} 620 2580 0 0 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2580 0 0 {name=MS7D l=0.3u w=288u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c7 source, coarse unit 4 of 4} 840 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2550 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 880 2580 0 0 {name=l232 lab=vbp}
C {lab_pin.sym} 920 2610 0 0 {name=l233 lab=d7}
C {lab_pin.sym} 920 2580 0 0 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2580 0 0 {name=MW7 l=0.13u w=512u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c7 switch} 1140 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2550 0 0 {name=l235 lab=d7}
C {lab_pin.sym} 1180 2580 0 0 {name=l236 lab=b7}
C {lab_pin.sym} 1220 2610 0 0 {name=l237 lab=vring}
C {lab_pin.sym} 1220 2580 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2580 0 0 {name=MPI7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c7 gate b = NAND(c7, en), 4u/2u: the 512u switch gate (about 0.8 pF) within 1 ns} 1440 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2550 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1480 2580 0 0 {name=l240 lab=c7}
C {lab_pin.sym} 1520 2610 0 0 {name=l241 lab=b7}
C {lab_pin.sym} 1520 2580 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2580 0 0 {name=MNI7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c7 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 1740 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2550 0 0 {name=l243 lab=b7}
C {lab_pin.sym} 1780 2580 0 0 {name=l244 lab=c7}
C {lab_pin.sym} 1820 2610 0 0 {name=l245 lab=sb7}
C {lab_pin.sym} 1820 2580 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2920 0 0 {name=MSF0 l=0.3u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f0 source, u/16 (width-scaled at the same L; fine need only be monotonic)} -60 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2890 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} -20 2920 0 0 {name=l248 lab=vbp}
C {lab_pin.sym} 20 2950 0 0 {name=l249 lab=e0}
C {lab_pin.sym} 20 2920 0 0 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2920 0 0 {name=MWF0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f0 switch} 240 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2890 0 0 {name=l251 lab=e0}
C {lab_pin.sym} 280 2920 0 0 {name=l252 lab=g0}
C {lab_pin.sym} 320 2950 0 0 {name=l253 lab=vring}
C {lab_pin.sym} 320 2920 0 0 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2920 0 0 {name=MPJ0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f0 gate b = NAND(f0, en), minimum: en = 0 turns its switch off (sleep leakage, R18)} 540 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2890 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 580 2920 0 0 {name=l256 lab=f0}
C {lab_pin.sym} 620 2950 0 0 {name=l257 lab=g0}
C {lab_pin.sym} 620 2920 0 0 {name=l258 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2920 0 0 {name=MNJ0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f0 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 840 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2890 0 0 {name=l259 lab=g0}
C {lab_pin.sym} 880 2920 0 0 {name=l260 lab=f0}
C {lab_pin.sym} 920 2950 0 0 {name=l261 lab=sg0}
C {lab_pin.sym} 920 2920 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2920 0 0 {name=MSF1 l=0.3u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f1 source, u/8} 1140 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2890 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 1180 2920 0 0 {name=l264 lab=vbp}
C {lab_pin.sym} 1220 2950 0 0 {name=l265 lab=e1}
C {lab_pin.sym} 1220 2920 0 0 {name=l266 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2920 0 0 {name=MWF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f1 switch} 1440 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2890 0 0 {name=l267 lab=e1}
C {lab_pin.sym} 1480 2920 0 0 {name=l268 lab=g1}
C {lab_pin.sym} 1520 2950 0 0 {name=l269 lab=vring}
C {lab_pin.sym} 1520 2920 0 0 {name=l270 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2920 0 0 {name=MPJ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f1 gate b = NAND(f1, en) pull-up} 1740 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2890 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 1780 2920 0 0 {name=l272 lab=f1}
C {lab_pin.sym} 1820 2950 0 0 {name=l273 lab=g1}
C {lab_pin.sym} 1820 2920 0 0 {name=l274 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2920 0 0 {name=MNJ1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f1 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 2040 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2890 0 0 {name=l275 lab=g1}
C {lab_pin.sym} 2080 2920 0 0 {name=l276 lab=f1}
C {lab_pin.sym} 2120 2950 0 0 {name=l277 lab=sg1}
C {lab_pin.sym} 2120 2920 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3260 0 0 {name=MSF2 l=0.3u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f2 source, u/4} -60 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3230 0 0 {name=l279 lab=VDD}
C {lab_pin.sym} -20 3260 0 0 {name=l280 lab=vbp}
C {lab_pin.sym} 20 3290 0 0 {name=l281 lab=e2}
C {lab_pin.sym} 20 3260 0 0 {name=l282 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3260 0 0 {name=MWF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f2 switch} 240 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 3230 0 0 {name=l283 lab=e2}
C {lab_pin.sym} 280 3260 0 0 {name=l284 lab=g2}
C {lab_pin.sym} 320 3290 0 0 {name=l285 lab=vring}
C {lab_pin.sym} 320 3260 0 0 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3260 0 0 {name=MPJ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f2 gate b = NAND(f2, en) pull-up} 540 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3230 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} 580 3260 0 0 {name=l288 lab=f2}
C {lab_pin.sym} 620 3290 0 0 {name=l289 lab=g2}
C {lab_pin.sym} 620 3260 0 0 {name=l290 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3260 0 0 {name=MNJ2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f2 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 840 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3230 0 0 {name=l291 lab=g2}
C {lab_pin.sym} 880 3260 0 0 {name=l292 lab=f2}
C {lab_pin.sym} 920 3290 0 0 {name=l293 lab=sg2}
C {lab_pin.sym} 920 3260 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3260 0 0 {name=MSF3 l=0.3u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f3 source, u/2} 1140 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3230 0 0 {name=l295 lab=VDD}
C {lab_pin.sym} 1180 3260 0 0 {name=l296 lab=vbp}
C {lab_pin.sym} 1220 3290 0 0 {name=l297 lab=e3}
C {lab_pin.sym} 1220 3260 0 0 {name=l298 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3260 0 0 {name=MWF3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f3 switch} 1440 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 3230 0 0 {name=l299 lab=e3}
C {lab_pin.sym} 1480 3260 0 0 {name=l300 lab=g3}
C {lab_pin.sym} 1520 3290 0 0 {name=l301 lab=vring}
C {lab_pin.sym} 1520 3260 0 0 {name=l302 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3260 0 0 {name=MPJ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f3 gate b = NAND(f3, en) pull-up} 1740 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 3230 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 1780 3260 0 0 {name=l304 lab=f3}
C {lab_pin.sym} 1820 3290 0 0 {name=l305 lab=g3}
C {lab_pin.sym} 1820 3260 0 0 {name=l306 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3260 0 0 {name=MNJ3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f3 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 2040 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3230 0 0 {name=l307 lab=g3}
C {lab_pin.sym} 2080 3260 0 0 {name=l308 lab=f3}
C {lab_pin.sym} 2120 3290 0 0 {name=l309 lab=sg3}
C {lab_pin.sym} 2120 3260 0 0 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MSF4 l=0.3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f4 source, u} -60 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3570 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} -20 3600 0 0 {name=l312 lab=vbp}
C {lab_pin.sym} 20 3630 0 0 {name=l313 lab=e4}
C {lab_pin.sym} 20 3600 0 0 {name=l314 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3600 0 0 {name=MWF4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f4 switch} 240 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 3570 0 0 {name=l315 lab=e4}
C {lab_pin.sym} 280 3600 0 0 {name=l316 lab=g4}
C {lab_pin.sym} 320 3630 0 0 {name=l317 lab=vring}
C {lab_pin.sym} 320 3600 0 0 {name=l318 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3600 0 0 {name=MPJ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f4 gate b = NAND(f4, en) pull-up} 540 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3570 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 580 3600 0 0 {name=l320 lab=f4}
C {lab_pin.sym} 620 3630 0 0 {name=l321 lab=g4}
C {lab_pin.sym} 620 3600 0 0 {name=l322 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=MNJ4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f4 gate NMOS (NAND with en; two in series, each twice the former inverter's NMOS: the switch turns on as fast as before, R26)} 840 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3570 0 0 {name=l323 lab=g4}
C {lab_pin.sym} 880 3600 0 0 {name=l324 lab=f4}
C {lab_pin.sym} 920 3630 0 0 {name=l325 lab=sg4}
C {lab_pin.sym} 920 3600 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3940 0 0 {name=MPDX l=0.3u w=81u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {vbp diode, 9 more units, in the diode only while inj_en = 0. inj_en = 1 takes them out: the 87 left carry the same 2 mA, so every source gives 96/87 = 10 % more current and the ring runs about 4 to 6 % faster than the code the search found (pre-shift). The single-stage injection pulls the ring only by holding ph_r[0] low over its rising edge (up to about 160 deg a pulse; it cannot advance, R21), and only where the pulse starts after the falling edge (R24): so the ring under injection is set well faster than the reference and every pulse delays it. 3 and 6 units locked only at e = -1 % at ss, -40 C (R24, docs/lock-range.txt)} -60 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3910 0 0 {name=l327 lab=vdx}
C {lab_pin.sym} -20 3940 0 0 {name=l328 lab=vbp}
C {lab_pin.sym} 20 3970 0 0 {name=l329 lab=vbp}
C {lab_pin.sym} 20 3940 0 0 {name=l330 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3940 0 0 {name=MPDS l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pre-shift switch 16u, on while inj_en = 0 (Vsg = VDD): a few tens of mV at the nine units' 0.2 mA, so at inj_en = 0 the bank runs about 1 % above the 96-unit design (f0 at code 57, tt: 3.550 against 3.540 GHz with 6 units)} 240 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 3910 0 0 {name=l331 lab=VDD}
C {lab_pin.sym} 280 3940 0 0 {name=l332 lab=inj_en}
C {lab_pin.sym} 320 3970 0 0 {name=l333 lab=vdx}
C {lab_pin.sym} 320 3940 0 0 {name=l334 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=MPE0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c0 gate: en pull-up, so en = 0 turns the c0 switch off} -60 4350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4270 0 0 {name=l1001 lab=VDD}
C {lab_pin.sym} -20 4300 0 0 {name=l1002 lab=en}
C {lab_pin.sym} 20 4330 0 0 {name=l1003 lab=b0}
C {lab_pin.sym} 20 4300 0 0 {name=l1004 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4300 0 0 {name=MNE0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c0 gate: en in series, twice the width of the former inverter NMOS, as is the c0 NMOS} 240 4350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 4270 0 0 {name=l1005 lab=sb0}
C {lab_pin.sym} 280 4300 0 0 {name=l1006 lab=en}
C {lab_pin.sym} 320 4330 0 0 {name=l1007 lab=VSS}
C {lab_pin.sym} 320 4300 0 0 {name=l1008 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4300 0 0 {name=MPE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c1 gate: en pull-up, so en = 0 turns the c1 switch off} 540 4350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4270 0 0 {name=l1009 lab=VDD}
C {lab_pin.sym} 580 4300 0 0 {name=l1010 lab=en}
C {lab_pin.sym} 620 4330 0 0 {name=l1011 lab=b1}
C {lab_pin.sym} 620 4300 0 0 {name=l1012 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4300 0 0 {name=MNE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c1 gate: en in series, twice the width of the former inverter NMOS, as is the c1 NMOS} 840 4350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4270 0 0 {name=l1013 lab=sb1}
C {lab_pin.sym} 880 4300 0 0 {name=l1014 lab=en}
C {lab_pin.sym} 920 4330 0 0 {name=l1015 lab=VSS}
C {lab_pin.sym} 920 4300 0 0 {name=l1016 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4300 0 0 {name=MPE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c2 gate: en pull-up, so en = 0 turns the c2 switch off} 1140 4350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 4270 0 0 {name=l1017 lab=VDD}
C {lab_pin.sym} 1180 4300 0 0 {name=l1018 lab=en}
C {lab_pin.sym} 1220 4330 0 0 {name=l1019 lab=b2}
C {lab_pin.sym} 1220 4300 0 0 {name=l1020 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4300 0 0 {name=MNE2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c2 gate: en in series, twice the width of the former inverter NMOS, as is the c2 NMOS} 1440 4350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 4270 0 0 {name=l1021 lab=sb2}
C {lab_pin.sym} 1480 4300 0 0 {name=l1022 lab=en}
C {lab_pin.sym} 1520 4330 0 0 {name=l1023 lab=VSS}
C {lab_pin.sym} 1520 4300 0 0 {name=l1024 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4300 0 0 {name=MPE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c3 gate: en pull-up, so en = 0 turns the c3 switch off} 1740 4350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 4270 0 0 {name=l1025 lab=VDD}
C {lab_pin.sym} 1780 4300 0 0 {name=l1026 lab=en}
C {lab_pin.sym} 1820 4330 0 0 {name=l1027 lab=b3}
C {lab_pin.sym} 1820 4300 0 0 {name=l1028 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4300 0 0 {name=MNE3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c3 gate: en in series, twice the width of the former inverter NMOS, as is the c3 NMOS} 2040 4350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4270 0 0 {name=l1029 lab=sb3}
C {lab_pin.sym} 2080 4300 0 0 {name=l1030 lab=en}
C {lab_pin.sym} 2120 4330 0 0 {name=l1031 lab=VSS}
C {lab_pin.sym} 2120 4300 0 0 {name=l1032 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4640 0 0 {name=MPE4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c4 gate: en pull-up, so en = 0 turns the c4 switch off} -60 4690 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4610 0 0 {name=l1033 lab=VDD}
C {lab_pin.sym} -20 4640 0 0 {name=l1034 lab=en}
C {lab_pin.sym} 20 4670 0 0 {name=l1035 lab=b4}
C {lab_pin.sym} 20 4640 0 0 {name=l1036 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4640 0 0 {name=MNE4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c4 gate: en in series, twice the width of the former inverter NMOS, as is the c4 NMOS} 240 4690 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 4610 0 0 {name=l1037 lab=sb4}
C {lab_pin.sym} 280 4640 0 0 {name=l1038 lab=en}
C {lab_pin.sym} 320 4670 0 0 {name=l1039 lab=VSS}
C {lab_pin.sym} 320 4640 0 0 {name=l1040 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4640 0 0 {name=MPE5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c5 gate: en pull-up, so en = 0 turns the c5 switch off} 540 4690 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4610 0 0 {name=l1041 lab=VDD}
C {lab_pin.sym} 580 4640 0 0 {name=l1042 lab=en}
C {lab_pin.sym} 620 4670 0 0 {name=l1043 lab=b5}
C {lab_pin.sym} 620 4640 0 0 {name=l1044 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4640 0 0 {name=MNE5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c5 gate: en in series, twice the width of the former inverter NMOS, as is the c5 NMOS} 840 4690 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4610 0 0 {name=l1045 lab=sb5}
C {lab_pin.sym} 880 4640 0 0 {name=l1046 lab=en}
C {lab_pin.sym} 920 4670 0 0 {name=l1047 lab=VSS}
C {lab_pin.sym} 920 4640 0 0 {name=l1048 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4640 0 0 {name=MPE6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c6 gate: en pull-up, so en = 0 turns the c6 switch off} 1140 4690 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 4610 0 0 {name=l1049 lab=VDD}
C {lab_pin.sym} 1180 4640 0 0 {name=l1050 lab=en}
C {lab_pin.sym} 1220 4670 0 0 {name=l1051 lab=b6}
C {lab_pin.sym} 1220 4640 0 0 {name=l1052 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4640 0 0 {name=MNE6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c6 gate: en in series, twice the width of the former inverter NMOS, as is the c6 NMOS} 1440 4690 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 4610 0 0 {name=l1053 lab=sb6}
C {lab_pin.sym} 1480 4640 0 0 {name=l1054 lab=en}
C {lab_pin.sym} 1520 4670 0 0 {name=l1055 lab=VSS}
C {lab_pin.sym} 1520 4640 0 0 {name=l1056 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4640 0 0 {name=MPE7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c7 gate: en pull-up, so en = 0 turns the c7 switch off} 1740 4690 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 4610 0 0 {name=l1057 lab=VDD}
C {lab_pin.sym} 1780 4640 0 0 {name=l1058 lab=en}
C {lab_pin.sym} 1820 4670 0 0 {name=l1059 lab=b7}
C {lab_pin.sym} 1820 4640 0 0 {name=l1060 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4640 0 0 {name=MNE7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c7 gate: en in series, twice the width of the former inverter NMOS, as is the c7 NMOS} 2040 4690 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4610 0 0 {name=l1061 lab=sb7}
C {lab_pin.sym} 2080 4640 0 0 {name=l1062 lab=en}
C {lab_pin.sym} 2120 4670 0 0 {name=l1063 lab=VSS}
C {lab_pin.sym} 2120 4640 0 0 {name=l1064 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4980 0 0 {name=MPK0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f0 gate: en pull-up, so en = 0 turns the f0 switch off} -60 5030 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4950 0 0 {name=l1065 lab=VDD}
C {lab_pin.sym} -20 4980 0 0 {name=l1066 lab=en}
C {lab_pin.sym} 20 5010 0 0 {name=l1067 lab=g0}
C {lab_pin.sym} 20 4980 0 0 {name=l1068 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4980 0 0 {name=MNK0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f0 gate: en in series, twice the width of the former inverter NMOS, as is the f0 NMOS} 240 5030 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 4950 0 0 {name=l1069 lab=sg0}
C {lab_pin.sym} 280 4980 0 0 {name=l1070 lab=en}
C {lab_pin.sym} 320 5010 0 0 {name=l1071 lab=VSS}
C {lab_pin.sym} 320 4980 0 0 {name=l1072 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4980 0 0 {name=MPK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f1 gate: en pull-up, so en = 0 turns the f1 switch off} 540 5030 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4950 0 0 {name=l1073 lab=VDD}
C {lab_pin.sym} 580 4980 0 0 {name=l1074 lab=en}
C {lab_pin.sym} 620 5010 0 0 {name=l1075 lab=g1}
C {lab_pin.sym} 620 4980 0 0 {name=l1076 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4980 0 0 {name=MNK1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f1 gate: en in series, twice the width of the former inverter NMOS, as is the f1 NMOS} 840 5030 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4950 0 0 {name=l1077 lab=sg1}
C {lab_pin.sym} 880 4980 0 0 {name=l1078 lab=en}
C {lab_pin.sym} 920 5010 0 0 {name=l1079 lab=VSS}
C {lab_pin.sym} 920 4980 0 0 {name=l1080 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4980 0 0 {name=MPK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f2 gate: en pull-up, so en = 0 turns the f2 switch off} 1140 5030 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 4950 0 0 {name=l1081 lab=VDD}
C {lab_pin.sym} 1180 4980 0 0 {name=l1082 lab=en}
C {lab_pin.sym} 1220 5010 0 0 {name=l1083 lab=g2}
C {lab_pin.sym} 1220 4980 0 0 {name=l1084 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4980 0 0 {name=MNK2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f2 gate: en in series, twice the width of the former inverter NMOS, as is the f2 NMOS} 1440 5030 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 4950 0 0 {name=l1085 lab=sg2}
C {lab_pin.sym} 1480 4980 0 0 {name=l1086 lab=en}
C {lab_pin.sym} 1520 5010 0 0 {name=l1087 lab=VSS}
C {lab_pin.sym} 1520 4980 0 0 {name=l1088 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4980 0 0 {name=MPK3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f3 gate: en pull-up, so en = 0 turns the f3 switch off} 1740 5030 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 4950 0 0 {name=l1089 lab=VDD}
C {lab_pin.sym} 1780 4980 0 0 {name=l1090 lab=en}
C {lab_pin.sym} 1820 5010 0 0 {name=l1091 lab=g3}
C {lab_pin.sym} 1820 4980 0 0 {name=l1092 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4980 0 0 {name=MNK3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f3 gate: en in series, twice the width of the former inverter NMOS, as is the f3 NMOS} 2040 5030 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 4950 0 0 {name=l1093 lab=sg3}
C {lab_pin.sym} 2080 4980 0 0 {name=l1094 lab=en}
C {lab_pin.sym} 2120 5010 0 0 {name=l1095 lab=VSS}
C {lab_pin.sym} 2120 4980 0 0 {name=l1096 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5320 0 0 {name=MPK4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {f4 gate: en pull-up, so en = 0 turns the f4 switch off} -60 5370 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5290 0 0 {name=l1097 lab=VDD}
C {lab_pin.sym} -20 5320 0 0 {name=l1098 lab=en}
C {lab_pin.sym} 20 5350 0 0 {name=l1099 lab=g4}
C {lab_pin.sym} 20 5320 0 0 {name=l1100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5320 0 0 {name=MNK4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {f4 gate: en in series, twice the width of the former inverter NMOS, as is the f4 NMOS} 240 5370 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 5290 0 0 {name=l1101 lab=sg4}
C {lab_pin.sym} 280 5320 0 0 {name=l1102 lab=en}
C {lab_pin.sym} 320 5350 0 0 {name=l1103 lab=VSS}
C {lab_pin.sym} 320 5320 0 0 {name=l1104 lab=VSS}
