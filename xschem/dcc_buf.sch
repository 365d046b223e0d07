v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=inp}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=inn}
C {opin.sym} -500 -250 0 0 {name=p6 lab=out}
T {dcc_buf: duty-cycle-correction buffer, out = ph[k] full swing, in phase with inp.
Stage 1: inp AC-coupled (CC) into a; inverter a -> n1 self-biased by R1 (n1 -> a), so a and the mean of n1 sit at its trip point
and the open-loop duty is near 50 % (tt, fast, fast_cold; the slow corners do not yet reach full swing); inn sees an equal load (CCD, CD, RD).
a -> n1 -> n2 -> outb -> out (four inversions, out in phase with inp).
Trim: a weak long-L inverter with gate vdcc (MPT/MNT) adds its current on n1: vdcc up -> n1 low longer -> out duty up.
Loop: out and outb through TG-RC filters (fo, fob) into a class-AB inverter error amplifier:
i(vdcc) = gm (fob - fo) (fo inverter MPB/MNB direct, fob inverter MPA/MNA mirrored by MPD/MND -> MPO/MNO).
CV (to VSS) and CV2 (to en) together are the dominant pole (integrator).
Sleep (en=0): stage-1 footer and amp header off; fob = outb = VDD and fo equalised to it (MPEQ), so the amp parks vdcc at 0;
vdcc = 0 holds n1 = VDD through MPT, a = VDD through R1, n2 = 0, outb = VDD, out = 0; d = 0 through RD. No static path.
Wake: en's rising edge lifts vdcc through CV2 by VDD*CV2/(CV+CV2) = 0.48 VDD, near its working point (0.45..0.48 VDD at tt and fast),
so the loop only trims the last 40..90 mV instead of slewing from 0: settles in 12 ns at tt, 16..27 ns at the fast corners.} -500 -800 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter: static, min size} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable inverter} 240 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CC model=cap_cmim w=1.3e-6 l=1.3e-6 m=1 spiceprefix=X}
T {coupling 2.5 fF (1.3 um square): about 60 % of vring reaches a; series ring load 1.5 fF (2 fF at most)} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 170 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 600 230 0 0 {name=l10 lab=a}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=R1 w=0.5e-6 l=20.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {self-bias 60k: the mean of n1 and the DC of a both sit at stage 1's trip point; droop of a under 0.15 V a half period} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 170 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 900 230 0 0 {name=l12 lab=a}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CCD model=cap_cmim w=1.3e-6 l=1.3e-6 m=1 spiceprefix=X}
T {equal load on inn: same coupling cap} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 170 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1200 230 0 0 {name=l14 lab=d}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=CD model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
T {1.2 um square: replica of node a's load (gates with Miller, R1 end), so inp and inn load the ring alike} 1440 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 170 0 0 {name=l15 lab=d}
C {lab_pin.sym} 1500 230 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 540 0 0 {name=RD w=0.5e-6 l=20.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {replica R, d defined} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 510 0 0 {name=l17 lab=d}
C {lab_pin.sym} 0 570 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 540 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1: small for input load; same P/N ratio as the gain stage, so their trip points match} 240 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 510 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 280 540 0 0 {name=l20 lab=a}
C {lab_pin.sym} 320 570 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 320 540 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 1} 540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 510 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 580 540 0 0 {name=l24 lab=a}
C {lab_pin.sym} 620 570 0 0 {name=l25 lab=sf}
C {lab_pin.sym} 620 540 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MNF1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage-1 footer: off in sleep} 840 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 510 0 0 {name=l27 lab=sf}
C {lab_pin.sym} 880 540 0 0 {name=l28 lab=en}
C {lab_pin.sym} 920 570 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 540 0 0 {name=MPT l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trim: weak inverter on n1, L 1.6: stronger than L 2 so the fast corners settle, weak enough for overshoot < 20 % at tt; holds n1 = VDD in sleep (vdcc = 0)} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 510 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1180 540 0 0 {name=l32 lab=vdcc}
C {lab_pin.sym} 1220 570 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 1220 540 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MNT l=1.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trim} 1440 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 510 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 1480 540 0 0 {name=l36 lab=vdcc}
C {lab_pin.sym} 1520 570 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPG l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gain stage: same P/N ratio as stage 1 (matched trip), fanout 1.3} -60 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l40 lab=n1}
C {lab_pin.sym} 20 910 0 0 {name=l41 lab=n2}
C {lab_pin.sym} 20 880 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MNG l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain stage} 240 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 850 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 280 880 0 0 {name=l44 lab=n1}
C {lab_pin.sym} 320 910 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {outb stage: full swing; small (fanout 1.4) so the chain stays fast and the trim gentle at tt} 540 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 850 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 580 880 0 0 {name=l48 lab=n2}
C {lab_pin.sym} 620 910 0 0 {name=l49 lab=outb}
C {lab_pin.sym} 620 880 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outb stage} 840 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 850 0 0 {name=l51 lab=outb}
C {lab_pin.sym} 880 880 0 0 {name=l52 lab=n2}
C {lab_pin.sym} 920 910 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 920 880 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {out driver: one inv_2 (phsel input) + filter TG; P/N 1.7 (not 2): the loop equalises the means of out and outb, this ratio makes that mean match a 50 % crossing at VDD/2 (tt +0.4 %, fast -0.4 %)} 1140 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 850 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1180 880 0 0 {name=l56 lab=outb}
C {lab_pin.sym} 1220 910 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1220 880 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MN3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {out driver} 1440 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 850 0 0 {name=l59 lab=out}
C {lab_pin.sym} 1480 880 0 0 {name=l60 lab=outb}
C {lab_pin.sym} 1520 910 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1520 880 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MNTO l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {TG filter R; off in sleep} -60 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1190 0 0 {name=l63 lab=out}
C {lab_pin.sym} -20 1220 0 0 {name=l64 lab=en}
C {lab_pin.sym} 20 1250 0 0 {name=l65 lab=fo}
C {lab_pin.sym} 20 1220 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=MPTO l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {TG filter R; PMOS 3x NMOS so the TG charges and discharges fo alike (fo = mean of out)} 240 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1190 0 0 {name=l67 lab=out}
C {lab_pin.sym} 280 1220 0 0 {name=l68 lab=enb}
C {lab_pin.sym} 320 1250 0 0 {name=l69 lab=fo}
C {lab_pin.sym} 320 1220 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 1220 0 0 {name=CFO model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
T {filter C 37 fF: pole near 0.7 ns, above the loop crossover; ripple about 0.15 V} 540 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 1190 0 0 {name=l71 lab=fo}
C {lab_pin.sym} 600 1250 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1220 0 0 {name=MNTB l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {TG filter R, always on (fob = outb = VDD in sleep), same bias as MNTO when on} 840 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1190 0 0 {name=l73 lab=outb}
C {lab_pin.sym} 880 1220 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 920 1250 0 0 {name=l75 lab=fob}
C {lab_pin.sym} 920 1220 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1220 0 0 {name=MPTB l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {TG filter R, PMOS 3x NMOS} 1140 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1190 0 0 {name=l77 lab=outb}
C {lab_pin.sym} 1180 1220 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1220 1250 0 0 {name=l79 lab=fob}
C {lab_pin.sym} 1220 1220 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 1220 0 0 {name=CFB model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
T {filter C} 1440 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 1190 0 0 {name=l81 lab=fob}
C {lab_pin.sym} 1500 1250 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPEQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sleep: fo = fob = VDD (equalised)} -60 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l83 lab=fob}
C {lab_pin.sym} -20 1560 0 0 {name=l84 lab=en}
C {lab_pin.sym} 20 1590 0 0 {name=l85 lab=fo}
C {lab_pin.sym} 20 1560 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=MPA l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA: class-AB inverter on fob; L 0.5: enough gain, and current to slew the wake} 240 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1530 0 0 {name=l87 lab=sa}
C {lab_pin.sym} 280 1560 0 0 {name=l88 lab=fob}
C {lab_pin.sym} 320 1590 0 0 {name=l89 lab=z}
C {lab_pin.sym} 320 1560 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MNA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA} 540 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1530 0 0 {name=l91 lab=z}
C {lab_pin.sym} 580 1560 0 0 {name=l92 lab=fob}
C {lab_pin.sym} 620 1590 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 620 1560 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=MPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode-connected inverter: mirror input} 840 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1530 0 0 {name=l95 lab=sa}
C {lab_pin.sym} 880 1560 0 0 {name=l96 lab=z}
C {lab_pin.sym} 920 1590 0 0 {name=l97 lab=z}
C {lab_pin.sym} 920 1560 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MND l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror input} 1140 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1530 0 0 {name=l99 lab=z}
C {lab_pin.sym} 1180 1560 0 0 {name=l100 lab=z}
C {lab_pin.sym} 1220 1590 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1220 1560 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=MPO l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output: fob -> vdcc non-inverting} 1440 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1530 0 0 {name=l103 lab=sa}
C {lab_pin.sym} 1480 1560 0 0 {name=l104 lab=z}
C {lab_pin.sym} 1520 1590 0 0 {name=l105 lab=vdcc}
C {lab_pin.sym} 1520 1560 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MNO l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror output} -60 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1870 0 0 {name=l107 lab=vdcc}
C {lab_pin.sym} -20 1900 0 0 {name=l108 lab=z}
C {lab_pin.sym} 20 1930 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 20 1900 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MPB l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA: class-AB inverter on fo, inverting} 240 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1870 0 0 {name=l111 lab=sa}
C {lab_pin.sym} 280 1900 0 0 {name=l112 lab=fo}
C {lab_pin.sym} 320 1930 0 0 {name=l113 lab=vdcc}
C {lab_pin.sym} 320 1900 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=MNB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA; parks vdcc at 0 in sleep (fo = VDD)} 540 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1870 0 0 {name=l115 lab=vdcc}
C {lab_pin.sym} 580 1900 0 0 {name=l116 lab=fo}
C {lab_pin.sym} 620 1930 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 620 1900 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1900 0 0 {name=MPHA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {amp header: off in sleep} 840 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1870 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 880 1900 0 0 {name=l120 lab=enb}
C {lab_pin.sym} 920 1930 0 0 {name=l121 lab=sa}
C {lab_pin.sym} 920 1900 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 1900 0 0 {name=CV2 model=cap_cmim w=9.0e-6 l=9.0e-6 m=1 spiceprefix=X}
T {wake kick, 120 fF: vdcc is parked at 0 in sleep; en's rise lifts it by VDD*CV2/(CV+CV2) = 0.48 VDD, near its working point; in run it is a cap to en (= VDD)} 1140 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1870 0 0 {name=l123 lab=vdcc}
C {lab_pin.sym} 1200 1930 0 0 {name=l124 lab=en}
C {sg13g2_pr/cap_cmim.sym} 1500 1900 0 0 {name=CV model=cap_cmim w=9.4e-6 l=9.4e-6 m=1 spiceprefix=X}
T {130 fF to VSS; with CV2 250 fF in all: dominant pole (integrator), crossover below the self-bias and filter poles; overshoot 17 % at tt} 1440 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1500 1870 0 0 {name=l125 lab=vdcc}
C {lab_pin.sym} 1500 1930 0 0 {name=l126 lab=VSS}
