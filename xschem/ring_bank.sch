v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_bank: current-source bank VDD -> vring. Every unit is a PMOS current source (wu/lu) on vbp: I(code) = I_base + (code + fine/16) x I_u, linear, so the steps are even. vbp comes from the diode MPD and the rppd resistor RREF: I_ref = (VDD - Vsg)/R (a threshold-referenced loop was tried: without a start-up circuit, beyond the device budget, it fell back to its zero state). Code bits reach vring through a PMOS switch on the inverted bit; the fine bits are sourced from their own pins (device budget). en = 0: MNEN opens the only path to VSS, MPVB holds vbp at VDD (every source off), MNPD (gate enb) holds vring at VSS.} -400 -800 0 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=c0}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=c1}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=c2}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=c3}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=c4}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=c5}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=c6}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=c7}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=f0}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=f1}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=f2}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=f3}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=f4}
C {iopin.sym} -400 -280 0 0 {name=p17 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {reference diode, 32 units: I_u = I_ref/32; large, so vbp settles within ~1 ns of en} -60 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RREF w=1.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {rppd 1.0u x 4.0u: I_ref = (VDD - Vsg)/R, starts by itself} 140 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vr}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNEN l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference switch: opens the only static path with en = 0} 340 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vr}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPVB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0: vbp to VDD, every current source hard off} 540 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPBASE l=0.13u w=0.6u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
T {base source, 64 units: sets f(code 0)} 740 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=vring}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPEI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enb inverter (minimum)} 940 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNEI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNPD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en = 0: discharges vring within ~50 ns and holds it at VSS (a 0.15u/10u device gated by vbp left vring at 0.9 V after 60 ns, and the parked footers leaked from it)} 1340 50 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 lab=vring}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPC0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code bit 0: 1 unit sources} -60 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=d0}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPS0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 140 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 270 0 0 {name=l35 lab=d0}
C {lab_pin.sym} 180 300 0 0 {name=l36 lab=b0}
C {lab_pin.sym} 220 330 0 0 {name=l37 lab=vring}
C {lab_pin.sym} 220 300 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c0 inverter (static code: minimum)} 340 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l40 lab=c0}
C {lab_pin.sym} 420 330 0 0 {name=l41 lab=b0}
C {lab_pin.sym} 420 300 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l43 lab=b0}
C {lab_pin.sym} 580 300 0 0 {name=l44 lab=c0}
C {lab_pin.sym} 620 330 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {code bit 1: 2 unit sources} 740 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 820 330 0 0 {name=l49 lab=d1}
C {lab_pin.sym} 820 300 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPS1 l=0.13u w=1.2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 940 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 270 0 0 {name=l51 lab=d1}
C {lab_pin.sym} 980 300 0 0 {name=l52 lab=b1}
C {lab_pin.sym} 1020 330 0 0 {name=l53 lab=vring}
C {lab_pin.sym} 1020 300 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c1 inverter (static code: minimum)} 1140 350 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l56 lab=c1}
C {lab_pin.sym} 1220 330 0 0 {name=l57 lab=b1}
C {lab_pin.sym} 1220 300 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l59 lab=b1}
C {lab_pin.sym} 1380 300 0 0 {name=l60 lab=c1}
C {lab_pin.sym} 1420 330 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPC2 l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {code bit 2: 4 unit sources} -60 650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=d2}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPS2 l=0.13u w=1.2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 140 650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 570 0 0 {name=l67 lab=d2}
C {lab_pin.sym} 180 600 0 0 {name=l68 lab=b2}
C {lab_pin.sym} 220 630 0 0 {name=l69 lab=vring}
C {lab_pin.sym} 220 600 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c2 inverter (static code: minimum)} 340 650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l72 lab=c2}
C {lab_pin.sym} 420 630 0 0 {name=l73 lab=b2}
C {lab_pin.sym} 420 600 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l75 lab=b2}
C {lab_pin.sym} 580 600 0 0 {name=l76 lab=c2}
C {lab_pin.sym} 620 630 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPC3 l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {code bit 3: 8 unit sources} 740 650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 820 630 0 0 {name=l81 lab=d3}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPS3 l=0.13u w=1.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 940 650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 570 0 0 {name=l83 lab=d3}
C {lab_pin.sym} 980 600 0 0 {name=l84 lab=b3}
C {lab_pin.sym} 1020 630 0 0 {name=l85 lab=vring}
C {lab_pin.sym} 1020 600 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c3 inverter (static code: minimum)} 1140 650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=c3}
C {lab_pin.sym} 1220 630 0 0 {name=l89 lab=b3}
C {lab_pin.sym} 1220 600 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l91 lab=b3}
C {lab_pin.sym} 1380 600 0 0 {name=l92 lab=c3}
C {lab_pin.sym} 1420 630 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPC4 l=0.13u w=0.6u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {code bit 4: 16 unit sources} -60 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 870 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l96 lab=vbp}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=d4}
C {lab_pin.sym} 20 900 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MPS4 l=0.13u w=1.2u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 140 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 870 0 0 {name=l99 lab=d4}
C {lab_pin.sym} 180 900 0 0 {name=l100 lab=b4}
C {lab_pin.sym} 220 930 0 0 {name=l101 lab=vring}
C {lab_pin.sym} 220 900 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c4 inverter (static code: minimum)} 340 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 870 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l104 lab=c4}
C {lab_pin.sym} 420 930 0 0 {name=l105 lab=b4}
C {lab_pin.sym} 420 900 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l107 lab=b4}
C {lab_pin.sym} 580 900 0 0 {name=l108 lab=c4}
C {lab_pin.sym} 620 930 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPC5 l=0.13u w=0.6u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {code bit 5: 32 unit sources} 740 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 870 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 820 930 0 0 {name=l113 lab=d5}
C {lab_pin.sym} 820 900 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MPS5 l=0.13u w=1.2u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 940 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 870 0 0 {name=l115 lab=d5}
C {lab_pin.sym} 980 900 0 0 {name=l116 lab=b5}
C {lab_pin.sym} 1020 930 0 0 {name=l117 lab=vring}
C {lab_pin.sym} 1020 900 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c5 inverter (static code: minimum)} 1140 950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 870 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l120 lab=c5}
C {lab_pin.sym} 1220 930 0 0 {name=l121 lab=b5}
C {lab_pin.sym} 1220 900 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l123 lab=b5}
C {lab_pin.sym} 1380 900 0 0 {name=l124 lab=c5}
C {lab_pin.sym} 1420 930 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1420 900 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPC6 l=0.13u w=0.6u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
T {code bit 6: 64 unit sources} -60 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l128 lab=vbp}
C {lab_pin.sym} 20 1230 0 0 {name=l129 lab=d6}
C {lab_pin.sym} 20 1200 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPS6 l=0.13u w=1.2u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 140 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1170 0 0 {name=l131 lab=d6}
C {lab_pin.sym} 180 1200 0 0 {name=l132 lab=b6}
C {lab_pin.sym} 220 1230 0 0 {name=l133 lab=vring}
C {lab_pin.sym} 220 1200 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPI6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c6 inverter (static code: minimum)} 340 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l136 lab=c6}
C {lab_pin.sym} 420 1230 0 0 {name=l137 lab=b6}
C {lab_pin.sym} 420 1200 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l139 lab=b6}
C {lab_pin.sym} 580 1200 0 0 {name=l140 lab=c6}
C {lab_pin.sym} 620 1230 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPC7 l=0.13u w=0.6u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
T {code bit 7: 128 unit sources} 740 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l144 lab=vbp}
C {lab_pin.sym} 820 1230 0 0 {name=l145 lab=d7}
C {lab_pin.sym} 820 1200 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPS7 l=0.13u w=1.2u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
T {switch, 2x unit width: ~15 mV drop, little headroom lost at the top code} 940 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1170 0 0 {name=l147 lab=d7}
C {lab_pin.sym} 980 1200 0 0 {name=l148 lab=b7}
C {lab_pin.sym} 1020 1230 0 0 {name=l149 lab=vring}
C {lab_pin.sym} 1020 1200 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPI7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {c7 inverter (static code: minimum)} 1140 1250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l152 lab=c7}
C {lab_pin.sym} 1220 1230 0 0 {name=l153 lab=b7}
C {lab_pin.sym} 1220 1200 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNI7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l155 lab=b7}
C {lab_pin.sym} 1380 1200 0 0 {name=l156 lab=c7}
C {lab_pin.sym} 1420 1230 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPF0 l=0.52u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 0: 1/16 unit (0.15u/0.52u) sourced from the f0 pin itself: on while f0 = 1, no switch or inverter (device budget); f0 = 0 leaks back only once vring - vbp > Vt (top codes at slow)} -60 1550 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 0 {name=l159 lab=f0}
C {lab_pin.sym} -20 1500 0 0 {name=l160 lab=vbp}
C {lab_pin.sym} 20 1530 0 0 {name=l161 lab=vring}
C {lab_pin.sym} 20 1500 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MPF1 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 1: 2/16 unit (0.15u/0.26u) sourced from the f1 pin itself: on while f1 = 1, no switch or inverter (device budget); f1 = 0 leaks back only once vring - vbp > Vt (top codes at slow)} 140 1550 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1470 0 0 {name=l163 lab=f1}
C {lab_pin.sym} 180 1500 0 0 {name=l164 lab=vbp}
C {lab_pin.sym} 220 1530 0 0 {name=l165 lab=vring}
C {lab_pin.sym} 220 1500 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 2: 4/16 unit (0.15u/0.13u) sourced from the f2 pin itself: on while f2 = 1, no switch or inverter (device budget); f2 = 0 leaks back only once vring - vbp > Vt (top codes at slow)} 340 1550 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1470 0 0 {name=l167 lab=f2}
C {lab_pin.sym} 380 1500 0 0 {name=l168 lab=vbp}
C {lab_pin.sym} 420 1530 0 0 {name=l169 lab=vring}
C {lab_pin.sym} 420 1500 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 3: 8/16 unit (0.3u/0.13u) sourced from the f3 pin itself: on while f3 = 1, no switch or inverter (device budget); f3 = 0 leaks back only once vring - vbp > Vt (top codes at slow)} 540 1550 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1470 0 0 {name=l171 lab=f3}
C {lab_pin.sym} 580 1500 0 0 {name=l172 lab=vbp}
C {lab_pin.sym} 620 1530 0 0 {name=l173 lab=vring}
C {lab_pin.sym} 620 1500 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MPF4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fine bit 4: 16/16 unit (0.6u/0.13u) sourced from the f4 pin itself: on while f4 = 1, no switch or inverter (device budget); f4 = 0 leaks back only once vring - vbp > Vt (top codes at slow)} 740 1550 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1470 0 0 {name=l175 lab=f4}
C {lab_pin.sym} 780 1500 0 0 {name=l176 lab=vbp}
C {lab_pin.sym} 820 1530 0 0 {name=l177 lab=vring}
C {lab_pin.sym} 820 1500 0 0 {name=l178 lab=VDD}
