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
T {dcc_buf: duty-cycle-correction buffer. inp, inn: a ring pair (ph_r[k], ph_r[k+4]) swinging 0..vring, vring 0.6 V to the supply.
out = ph[k], full swing, in phase with inp; it drives one phsel input (up to two sg13g2_inv_2 gates, 7.4 um).
First stage, a DC-coupled crossing detector on both inputs (node b, in phase with inp):
  b is pulled up by MP2 (gate inn) and by the d-mirror of MN1 (gate inp); it is pulled down by MN2 (gate inn) and by the
  a-mirror of MP1 (gate inp). At the crossing inp = inn the pull-up Ip(cm) + In(cm) meets the pull-down In(cm) + Ip(cm),
  for any common mode and corner, so both edges of b come from the pair's crossings (PMOS side at low vring, both at high vring).
Chain b -> n2 -> n3 -> n4 -> out: four inverters, P/N 2, fanout about 2 into about 20 fF (two inv_2 gates, the fo TG, wire).
Trim: MTMA is a second a-mirror branch through MTN (gate vdcc); vdcc up adds pull-down to b, so b's pulses get shorter at
  both ends (a threshold shift of the crossing comparison, which leaves the pulse centre in place); out duty falls with vdcc.
Loop: out and its complement n4 through transmission-gate RC filters (fo, fob) into a class-AB inverter error amplifier:
  i(vdcc) = gm (fo - fob) (fo through the diode-connected inverter MPD/MND and the mirror MPO/MNO, fob through MPB/MNB direct);
  CVA + CVB integrate it (the dominant pole).
Sleep (en = 0): header MHS and footers MFS, MFE off; ps, sf, a, d, b at VSS (so n2 high, n3 low, n4 high, out low);
  filters cut from out and n4, fo at VSS and fob at VDD; vdcc held at VDD, vk at VSS; ch at VSS. No static path with the ring parked.
Wake: vk joins vdcc (MTVN/MTVP, with MTWN/MTWP until act): the caps share charge, vdcc starts at 0.52 VDD, near its working point. Until act the loop waits for the ring
  (parked at wake for 2 to 5 ns, out static): fo and fob are shorted (MQN/MQN2, MQP/MQP2: they share to mid-rail, and a static out moves
  no error into them) and the amplifier output va is cut from vdcc (MOTN/MOTP). act: a switched-capacitor pump (CAS into CAH, one
  packet per output period, switches on n4 and out) trips MA1 after about three periods of a running output; a static out moves one packet.
  From act the filters and the amplifier run as in the locked loop.} -500 -1000 0 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MHS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage-1 PMOS header: off in sleep; 4u drops under 20 mV at the pair's peak current} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=ps}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MFS l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage-1 NMOS footer: off in sleep; 3u drops under 20 mV} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=sf}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MHSP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sleep: ps to VSS} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=ps}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MFSP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sleep: sf to VSS} 1440 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=sf}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inp side, PMOS: its current (large while inp is low) goes to the diode a; 0.4u, same as MP2 so the comparison balances at the crossing; 1.0 fF on inp (drain at a diode: no Miller)} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l25 lab=ps}
C {lab_pin.sym} -20 540 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 570 0 0 {name=l27 lab=a}
C {lab_pin.sym} 20 540 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inp side, NMOS: its current (large while inp is high, at high vring) goes to the diode d; 0.2u, same as MN2} 240 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 510 0 0 {name=l29 lab=d}
C {lab_pin.sym} 280 540 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 320 570 0 0 {name=l31 lab=sf}
C {lab_pin.sym} 320 540 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MDA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode of a (the a-mirror's input)} 540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 510 0 0 {name=l33 lab=a}
C {lab_pin.sym} 580 540 0 0 {name=l34 lab=a}
C {lab_pin.sym} 620 570 0 0 {name=l35 lab=sf}
C {lab_pin.sym} 620 540 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=MDD l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of d (the d-mirror's input), 0.42u like MMD} 840 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 510 0 0 {name=l37 lab=ps}
C {lab_pin.sym} 880 540 0 0 {name=l38 lab=d}
C {lab_pin.sym} 920 570 0 0 {name=l39 lab=d}
C {lab_pin.sym} 920 540 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 540 0 0 {name=MSA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sleep: a to VSS} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 510 0 0 {name=l41 lab=a}
C {lab_pin.sym} 1180 540 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1220 570 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 540 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MSD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sleep: d to VSS (MDD's source ps is at VSS too)} 1440 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 510 0 0 {name=l45 lab=d}
C {lab_pin.sym} 1480 540 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 1520 570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inn side: an inverter on inn drives b directly; pull-up while inn is low; 0.4u/0.2u: 1.4 fF on inn with the Miller charge of b} -60 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l49 lab=ps}
C {lab_pin.sym} -20 880 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 20 910 0 0 {name=l51 lab=b}
C {lab_pin.sym} 20 880 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inn side, pull-down while inn is high} 240 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 850 0 0 {name=l53 lab=b}
C {lab_pin.sym} 280 880 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 320 910 0 0 {name=l55 lab=sf}
C {lab_pin.sym} 320 880 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MMA l=0.13u w=0.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a-mirror, fixed part: 0.28/0.4; with the trim branch about half on, the pull-down matches MP2 at the crossing (typical and fast)} 540 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 850 0 0 {name=l57 lab=b}
C {lab_pin.sym} 580 880 0 0 {name=l58 lab=a}
C {lab_pin.sym} 620 910 0 0 {name=l59 lab=sf}
C {lab_pin.sym} 620 880 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=MMD l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {d-mirror 1:1, pull-up with the inp-side NMOS current} 840 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 850 0 0 {name=l61 lab=ps}
C {lab_pin.sym} 880 880 0 0 {name=l62 lab=d}
C {lab_pin.sym} 920 910 0 0 {name=l63 lab=b}
C {lab_pin.sym} 920 880 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MTMA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trim branch: a second a-mirror (up to 0.45/0.4 more), so the trim scales with the first stage's own current; range about +-8 % of duty at typical} 1140 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 850 0 0 {name=l65 lab=b}
C {lab_pin.sym} 1180 880 0 0 {name=l66 lab=a}
C {lab_pin.sym} 1220 910 0 0 {name=l67 lab=tn}
C {lab_pin.sym} 1220 880 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MTN l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trim control: vdcc up turns the branch on (duty down); 0.9u, 2x MTMA, so the branch saturates at the top of the range} 1440 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 850 0 0 {name=l69 lab=tn}
C {lab_pin.sym} 1480 880 0 0 {name=l70 lab=vdcc}
C {lab_pin.sym} 1520 910 0 0 {name=l71 lab=sf}
C {lab_pin.sym} 1520 880 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MSB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sleep: b to VSS, so out parks low} -60 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1190 0 0 {name=l73 lab=b}
C {lab_pin.sym} -20 1220 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 20 1250 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 1220 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=M2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {n2: first chain stage; 0.9 um of gate is what b can drive with 60 ps edges at slow} 240 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1190 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 280 1220 0 0 {name=l78 lab=b}
C {lab_pin.sym} 320 1250 0 0 {name=l79 lab=n2}
C {lab_pin.sym} 320 1220 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1220 0 0 {name=M2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n2, P/N 2 (rise and fall balanced at typical and slow)} 540 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1190 0 0 {name=l81 lab=n2}
C {lab_pin.sym} 580 1220 0 0 {name=l82 lab=b}
C {lab_pin.sym} 620 1250 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 620 1220 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1220 0 0 {name=M3P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {n3: fanout 2.5} 840 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1190 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 880 1220 0 0 {name=l86 lab=n2}
C {lab_pin.sym} 920 1250 0 0 {name=l87 lab=n3}
C {lab_pin.sym} 920 1220 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1220 0 0 {name=M3N l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n3} 1140 1270 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1190 0 0 {name=l89 lab=n3}
C {lab_pin.sym} 1180 1220 0 0 {name=l90 lab=n2}
C {lab_pin.sym} 1220 1250 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 1220 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M4P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {n4: 2.4u/1.2u, drives the out driver (fanout 2) and the fob filter; n4 is the complement of out for the loop} -60 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1530 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l94 lab=n3}
C {lab_pin.sym} 20 1590 0 0 {name=l95 lab=n4}
C {lab_pin.sym} 20 1560 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=M4N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {n4} 240 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1530 0 0 {name=l97 lab=n4}
C {lab_pin.sym} 280 1560 0 0 {name=l98 lab=n3}
C {lab_pin.sym} 320 1590 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 320 1560 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=M5P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {out driver: one phsel input of two inv_2 gates (7.4 um), the fo TG and wire, about 20 fF; 5u/2.5u (fanout about 2.5)} 540 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1530 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 580 1560 0 0 {name=l102 lab=n4}
C {lab_pin.sym} 620 1590 0 0 {name=l103 lab=out}
C {lab_pin.sym} 620 1560 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=M5N l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {out driver} 840 1610 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1530 0 0 {name=l105 lab=out}
C {lab_pin.sym} 880 1560 0 0 {name=l106 lab=n4}
C {lab_pin.sym} 920 1590 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 920 1560 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MTFON l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {filter TG (off in sleep); about 3 kohm, small against RFO, so fo is the mean of out} -60 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1870 0 0 {name=l109 lab=out}
C {lab_pin.sym} -20 1900 0 0 {name=l110 lab=en}
C {lab_pin.sym} 20 1930 0 0 {name=l111 lab=fo1}
C {lab_pin.sym} 20 1900 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=MTFOP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {filter TG, PMOS 3x NMOS (equal strength near both rails)} 240 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1870 0 0 {name=l113 lab=out}
C {lab_pin.sym} 280 1900 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 320 1930 0 0 {name=l115 lab=fo1}
C {lab_pin.sym} 320 1900 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/rhigh.sym} 600 1900 0 0 {name=RFO w=0.5e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {filter R about 40 kohm: with CFO and the error amplifier's gates, tau about 2 ns (pole above the loop's crossover), ripple at fo about 10 mV, ripple current under 15 uA} 540 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 1870 0 0 {name=l117 lab=fo1}
C {lab_pin.sym} 600 1930 0 0 {name=l118 lab=fo}
C {sg13g2_pr/cap_cmim.sym} 900 1900 0 0 {name=CFO model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {filter C 14 fF (plus the amplifier's gates)} 840 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1870 0 0 {name=l119 lab=fo}
C {lab_pin.sym} 900 1930 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MEQO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sleep: fo to VSS (filters equalised)} 1140 1950 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1870 0 0 {name=l121 lab=fo}
C {lab_pin.sym} 1180 1900 0 0 {name=l122 lab=enb}
C {lab_pin.sym} 1220 1930 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1220 1900 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MTFBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement filter TG, equal to the out side} -60 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2210 0 0 {name=l125 lab=n4}
C {lab_pin.sym} -20 2240 0 0 {name=l126 lab=en}
C {lab_pin.sym} 20 2270 0 0 {name=l127 lab=fb1}
C {lab_pin.sym} 20 2240 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2240 0 0 {name=MTFBP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement filter TG} 240 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2210 0 0 {name=l129 lab=n4}
C {lab_pin.sym} 280 2240 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 320 2270 0 0 {name=l131 lab=fb1}
C {lab_pin.sym} 320 2240 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/rhigh.sym} 600 2240 0 0 {name=RFB w=0.5e-6 l=14e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 value=\"expr_eng(  ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m  )\"}
T {complement filter R, equal to RFO} 540 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 2210 0 0 {name=l133 lab=fb1}
C {lab_pin.sym} 600 2270 0 0 {name=l134 lab=fob}
C {sg13g2_pr/cap_cmim.sym} 900 2240 0 0 {name=CFB model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {complement filter C} 840 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 2210 0 0 {name=l135 lab=fob}
C {lab_pin.sym} 900 2270 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2240 0 0 {name=MEQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sleep: fob to VDD (fo at VSS): shorted at wake, the two filters share charge to VDD/2, their locked level} 1140 2290 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2210 0 0 {name=l137 lab=fob}
C {lab_pin.sym} 1180 2240 0 0 {name=l138 lab=en}
C {lab_pin.sym} 1220 2270 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 1220 2240 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2580 0 0 {name=MPA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA, inverter on fo into the diode inverter z; each device split in length (1u at the rail, 2x wider one above it): a self-cascode, gain about 50; 1 um2 at the rail for a few mV of offset} -60 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2550 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} -20 2580 0 0 {name=l142 lab=fo}
C {lab_pin.sym} 20 2610 0 0 {name=l143 lab=pa}
C {lab_pin.sym} 20 2580 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2750 0 0 {name=MPAC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA, cascode half of MPA} -60 2800 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2720 0 0 {name=l201 lab=pa}
C {lab_pin.sym} -20 2750 0 0 {name=l202 lab=fo}
C {lab_pin.sym} 20 2780 0 0 {name=l203 lab=z}
C {lab_pin.sym} 20 2750 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2580 0 0 {name=MNA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA, inverter on fo, cascode half (2x wider than MNAC)} 240 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2550 0 0 {name=l145 lab=z}
C {lab_pin.sym} 280 2580 0 0 {name=l146 lab=fo}
C {lab_pin.sym} 320 2610 0 0 {name=l147 lab=na}
C {lab_pin.sym} 320 2580 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2750 0 0 {name=MNAC l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA, inverter on fo, rail half} 240 2800 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2720 0 0 {name=l205 lab=na}
C {lab_pin.sym} 280 2750 0 0 {name=l206 lab=fo}
C {lab_pin.sym} 320 2780 0 0 {name=l207 lab=sea}
C {lab_pin.sym} 320 2750 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2580 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA, diode-connected inverter: z copies fo's inverter current (same split devices as the mirror below); z's pole, above 200 MHz, sits well above the loop's crossover} 540 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2550 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 580 2580 0 0 {name=l150 lab=z}
C {lab_pin.sym} 620 2610 0 0 {name=l151 lab=pd}
C {lab_pin.sym} 620 2580 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2750 0 0 {name=MPDC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA, diode-connected inverter, cascode half} 540 2800 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2720 0 0 {name=l209 lab=pd}
C {lab_pin.sym} 580 2750 0 0 {name=l210 lab=z}
C {lab_pin.sym} 620 2780 0 0 {name=l211 lab=z}
C {lab_pin.sym} 620 2750 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2580 0 0 {name=MND l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA, diode-connected inverter} 840 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2550 0 0 {name=l153 lab=z}
C {lab_pin.sym} 880 2580 0 0 {name=l154 lab=z}
C {lab_pin.sym} 920 2610 0 0 {name=l155 lab=nd}
C {lab_pin.sym} 920 2580 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2750 0 0 {name=MNDC l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA, diode-connected inverter, rail half} 840 2800 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2720 0 0 {name=l213 lab=nd}
C {lab_pin.sym} 880 2750 0 0 {name=l214 lab=z}
C {lab_pin.sym} 920 2780 0 0 {name=l215 lab=sea}
C {lab_pin.sym} 920 2750 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2580 0 0 {name=MFE l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA footer: off in sleep (the only DC path of the amplifier with fo = fob = VSS)} 1140 2630 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2550 0 0 {name=l157 lab=sea}
C {lab_pin.sym} 1180 2580 0 0 {name=l158 lab=en}
C {lab_pin.sym} 1220 2610 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 2580 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2920 0 0 {name=MPO l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA, mirror of z into vdcc: non-inverting path from fo} -60 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2890 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} -20 2920 0 0 {name=l162 lab=z}
C {lab_pin.sym} 20 2950 0 0 {name=l163 lab=po}
C {lab_pin.sym} 20 2920 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3090 0 0 {name=MPOC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA, mirror, cascode half} -60 3140 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3060 0 0 {name=l217 lab=po}
C {lab_pin.sym} -20 3090 0 0 {name=l218 lab=z}
C {lab_pin.sym} 20 3120 0 0 {name=l219 lab=va}
C {lab_pin.sym} 20 3090 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2920 0 0 {name=MNO l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA, mirror of z, cascode half} 240 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2890 0 0 {name=l165 lab=va}
C {lab_pin.sym} 280 2920 0 0 {name=l166 lab=z}
C {lab_pin.sym} 320 2950 0 0 {name=l167 lab=no}
C {lab_pin.sym} 320 2920 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3090 0 0 {name=MNOC l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA, mirror of z, rail half} 240 3140 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 3060 0 0 {name=l221 lab=no}
C {lab_pin.sym} 280 3090 0 0 {name=l222 lab=z}
C {lab_pin.sym} 320 3120 0 0 {name=l223 lab=sea}
C {lab_pin.sym} 320 3090 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2920 0 0 {name=MPB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA, inverter on fob into vdcc: inverting path; with the mirror, i(vdcc) = gm (fo - fob)} 540 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2890 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 580 2920 0 0 {name=l170 lab=fob}
C {lab_pin.sym} 620 2950 0 0 {name=l171 lab=pb}
C {lab_pin.sym} 620 2920 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3090 0 0 {name=MPBC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EA, inverter on fob, cascode half} 540 3140 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3060 0 0 {name=l225 lab=pb}
C {lab_pin.sym} 580 3090 0 0 {name=l226 lab=fob}
C {lab_pin.sym} 620 3120 0 0 {name=l227 lab=va}
C {lab_pin.sym} 620 3090 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2920 0 0 {name=MNB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA, inverter on fob, cascode half} 840 2970 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2890 0 0 {name=l173 lab=va}
C {lab_pin.sym} 880 2920 0 0 {name=l174 lab=fob}
C {lab_pin.sym} 920 2950 0 0 {name=l175 lab=nb}
C {lab_pin.sym} 920 2920 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3090 0 0 {name=MNBC l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EA, inverter on fob, rail half} 840 3140 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3060 0 0 {name=l229 lab=nb}
C {lab_pin.sym} 880 3090 0 0 {name=l230 lab=fob}
C {lab_pin.sym} 920 3120 0 0 {name=l231 lab=sea}
C {lab_pin.sym} 920 3090 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3260 0 0 {name=CVA model=cap_cmim w=12.3e-6 l=12.3e-6 m=1 spiceprefix=X}
T {integrator, 226 fF (with CVB 430 fF): loop crossover 10 to 40 MHz over the corners; 12.3 um, 5 % more than CVB, so the wake preset is 0.52 VDD (0.63 V at tt, where vdcc locks at 0.58 to 0.66 V)} -60 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 3230 0 0 {name=l177 lab=vdcc}
C {lab_pin.sym} 0 3290 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 3260 0 0 {name=CVB model=cap_cmim w=11.7e-6 l=11.7e-6 m=1 spiceprefix=X}
T {integrator, second half (11.7 um): at VSS in sleep, joins vdcc at wake (charge sharing to 0.52 VDD)} 240 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 3230 0 0 {name=l179 lab=vk}
C {lab_pin.sym} 300 3290 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3260 0 0 {name=MVD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sleep: vdcc to VDD} 540 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3230 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 580 3260 0 0 {name=l182 lab=en}
C {lab_pin.sym} 620 3290 0 0 {name=l183 lab=vdcc}
C {lab_pin.sym} 620 3260 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3260 0 0 {name=MVK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sleep: vk to VSS} 840 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3230 0 0 {name=l185 lab=vk}
C {lab_pin.sym} 880 3260 0 0 {name=l186 lab=enb}
C {lab_pin.sym} 920 3290 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 920 3260 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3260 0 0 {name=MTVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {vk joins vdcc (TG) from en: 0.3u/0.6u, some 50 to 100 kohm at mid-rail, so CVB sits behind a resistor: a lead-lag that the loop's phase margin relies on (with 2u/4u here the fast_cold overshoot rose from 13 to 23.5 %)} 1140 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3230 0 0 {name=l189 lab=vk}
C {lab_pin.sym} 1180 3260 0 0 {name=l190 lab=en}
C {lab_pin.sym} 1220 3290 0 0 {name=l191 lab=vdcc}
C {lab_pin.sym} 1220 3260 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3260 0 0 {name=MTVP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wake: vk joins vdcc (TG, PMOS side)} 1440 3310 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 3230 0 0 {name=l193 lab=vk}
C {lab_pin.sym} 1480 3260 0 0 {name=l194 lab=enb}
C {lab_pin.sym} 1520 3290 0 0 {name=l195 lab=vdcc}
C {lab_pin.sym} 1520 3260 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {activity pump: charges CAS to VDD while n4 is low (out high); 0.6u: full charge in half a period at tt} -60 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3570 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} -20 3600 0 0 {name=l302 lab=n4}
C {lab_pin.sym} 20 3630 0 0 {name=l303 lab=cas}
C {lab_pin.sym} 20 3600 0 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3600 0 0 {name=MAN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {activity pump: dumps CAS into ch while n4 is high: one packet per output period, none while out is static} 240 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 3570 0 0 {name=l305 lab=cas}
C {lab_pin.sym} 280 3600 0 0 {name=l306 lab=n4}
C {lab_pin.sym} 320 3630 0 0 {name=l307 lab=ch}
C {lab_pin.sym} 320 3600 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 3600 0 0 {name=CAS model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
T {pump C, about 7 fF: a fifth of CAH; a packet is 0.2 V, so ch needs three packets to reach the 0.4 V trip, and a static out (one packet) never trips it} 540 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 3570 0 0 {name=l309 lab=cas}
C {lab_pin.sym} 600 3630 0 0 {name=l310 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 3600 0 0 {name=CAH model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
T {hold C, about 32 fF: a static out (ring parked) moves at most one packet} 840 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 3570 0 0 {name=l311 lab=ch}
C {lab_pin.sym} 900 3630 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MAR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sleep: ch to VSS (the loop waits for the ring at every wake)} 1140 3650 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3570 0 0 {name=l313 lab=ch}
C {lab_pin.sym} 1180 3600 0 0 {name=l314 lab=enb}
C {lab_pin.sym} 1220 3630 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 1220 3600 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3940 0 0 {name=MA1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {detector inverter: ch -> actb; 0.15u/0.6u trips near 0.4 V} -60 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3910 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} -20 3940 0 0 {name=l318 lab=ch}
C {lab_pin.sym} 20 3970 0 0 {name=l319 lab=actb}
C {lab_pin.sym} 20 3940 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3940 0 0 {name=MA1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {detector inverter} 240 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 3910 0 0 {name=l321 lab=actb}
C {lab_pin.sym} 280 3940 0 0 {name=l322 lab=ch}
C {lab_pin.sym} 320 3970 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 320 3940 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3940 0 0 {name=MA2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {act buffer: drives the filter TGs and the short} 540 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3910 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 580 3940 0 0 {name=l326 lab=actb}
C {lab_pin.sym} 620 3970 0 0 {name=l327 lab=act}
C {lab_pin.sym} 620 3940 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3940 0 0 {name=MA2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {act buffer} 840 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 3910 0 0 {name=l329 lab=act}
C {lab_pin.sym} 880 3940 0 0 {name=l330 lab=actb}
C {lab_pin.sym} 920 3970 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 920 3940 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3940 0 0 {name=MQN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fo-fob short, NMOS side, two in series (gates en and actb): on only between en and act, so the filters share charge to VDD/2 and the amplifier sees no error until the ring has run three periods} 1140 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3910 0 0 {name=l333 lab=fo}
C {lab_pin.sym} 1180 3940 0 0 {name=l334 lab=actb}
C {lab_pin.sym} 1220 3970 0 0 {name=l335 lab=qn}
C {lab_pin.sym} 1220 3940 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3940 0 0 {name=MQP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fo-fob short, PMOS side (gates enb and act, in series): VDD/2 is mid-rail} 1440 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 3910 0 0 {name=l337 lab=fo}
C {lab_pin.sym} 1480 3940 0 0 {name=l338 lab=act}
C {lab_pin.sym} 1520 3970 0 0 {name=l339 lab=qp}
C {lab_pin.sym} 1520 3940 0 0 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3940 0 0 {name=MQN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fo-fob short, NMOS series device, gate en (off in sleep, when fo and fob are preset apart)} 1740 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 3910 0 0 {name=l341 lab=qn}
C {lab_pin.sym} 1780 3940 0 0 {name=l342 lab=en}
C {lab_pin.sym} 1820 3970 0 0 {name=l343 lab=fob}
C {lab_pin.sym} 1820 3940 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3940 0 0 {name=MQP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fo-fob short, PMOS series device, gate enb} 2040 3990 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 3910 0 0 {name=l345 lab=qp}
C {lab_pin.sym} 2080 3940 0 0 {name=l346 lab=enb}
C {lab_pin.sym} 2120 3970 0 0 {name=l347 lab=fob}
C {lab_pin.sym} 2120 3940 0 0 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4280 0 0 {name=MAT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {activity pump, PMOS half of the transfer (gate out, low while n4 is high): MAN alone stops near 0.45 V on ch (its threshold with body effect)} -60 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 4250 0 0 {name=l349 lab=ch}
C {lab_pin.sym} -20 4280 0 0 {name=l350 lab=out}
C {lab_pin.sym} 20 4310 0 0 {name=l351 lab=cas}
C {lab_pin.sym} 20 4280 0 0 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4280 0 0 {name=MOTN l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {amplifier output switch (va to vdcc), on from act: until the ring runs and the filters have met, vdcc holds its wake preset} 240 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 4250 0 0 {name=l353 lab=va}
C {lab_pin.sym} 280 4280 0 0 {name=l354 lab=act}
C {lab_pin.sym} 320 4310 0 0 {name=l355 lab=vdcc}
C {lab_pin.sym} 320 4280 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4280 0 0 {name=MOTP l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {amplifier output switch, PMOS side (vdcc mid-rail); 2.4u/4.8u, a few kohm at mid-rail, small beside the loop's own lead-lag (MTVN/MTVP with CVB)} 540 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 4250 0 0 {name=l357 lab=va}
C {lab_pin.sym} 580 4280 0 0 {name=l358 lab=actb}
C {lab_pin.sym} 620 4310 0 0 {name=l359 lab=vdcc}
C {lab_pin.sym} 620 4280 0 0 {name=l360 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4280 0 0 {name=MTWN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast preset path, vk to vdcc, on only from en to act (series gates en and actb): the charge sharing completes within 1 ns (the 0.3u TG alone took 10 ns), then the slow TG alone keeps the loop's lead-lag} 840 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 4250 0 0 {name=l361 lab=vk}
C {lab_pin.sym} 880 4280 0 0 {name=l362 lab=en}
C {lab_pin.sym} 920 4310 0 0 {name=l363 lab=wn}
C {lab_pin.sym} 920 4280 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4280 0 0 {name=MTWN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast preset path, NMOS, gate actb} 1140 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 4250 0 0 {name=l365 lab=wn}
C {lab_pin.sym} 1180 4280 0 0 {name=l366 lab=actb}
C {lab_pin.sym} 1220 4310 0 0 {name=l367 lab=vdcc}
C {lab_pin.sym} 1220 4280 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 4280 0 0 {name=MTWP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast preset path, PMOS, gate enb (mid-rail: both sides)} 1440 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 4250 0 0 {name=l369 lab=vk}
C {lab_pin.sym} 1480 4280 0 0 {name=l370 lab=enb}
C {lab_pin.sym} 1520 4310 0 0 {name=l371 lab=wp}
C {lab_pin.sym} 1520 4280 0 0 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4280 0 0 {name=MTWP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast preset path, PMOS, gate act} 1740 4330 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 4250 0 0 {name=l373 lab=wp}
C {lab_pin.sym} 1780 4280 0 0 {name=l374 lab=act}
C {lab_pin.sym} 1820 4310 0 0 {name=l375 lab=vdcc}
C {lab_pin.sym} 1820 4280 0 0 {name=l376 lab=VDD}
