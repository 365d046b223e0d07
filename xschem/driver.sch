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
C {opin.sym} -500 -280 0 0 {name=p5 lab=out}
T {driver: out = in AND en through NAND2 + 5 inverters (6 inversions, taper 1.7). P:N per stage (NAND 1.4 x 1.8, d2/d4 1.8, d3/d5 1.85, last 1.5) set for equal rise and fall at ss, where a 3.5 GHz pulse is barely 2 edge times wide and any imbalance grows along the chain. en = 0: d1 high, d2 low, ..., out low; all nodes driven, no static path.} -500 -800 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1a l=0.13u w=3.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 = inverter N 1.41u P 3.55u (stack N doubled); in on the N next to d1; en = 0 parks d1 high} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=d1}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP1b l=0.13u w=3.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=d1}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN1a l=0.13u w=2.82u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN1b l=0.13u w=2.82u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP2 l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper x1.7 a stage: at ss, 1.08 V, 85 C an lv inverter swings rail to rail at 3.5 GHz only up to fanout about 2; P:N 1.8 for equal rise and fall} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN2 l=0.13u w=2.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=d2}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP3 l=0.13u w=7.53u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper x1.7; ng folds the drains (less self-load)} 1740 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=d2}
C {lab_pin.sym} 1820 230 0 0 {name=l27 lab=d3}
C {lab_pin.sym} 1820 200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN3 l=0.13u w=4.07u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l29 lab=d3}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 2120 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MP4 l=0.13u w=12.46u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper x1.7; ng folds the drains (less self-load)} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=d3}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=d4}
C {lab_pin.sym} 20 540 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MN4 l=0.13u w=6.92u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l37 lab=d4}
C {lab_pin.sym} 280 540 0 0 {name=l38 lab=d3}
C {lab_pin.sym} 320 570 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 540 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MP5 l=0.13u w=21.76u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper x1.7; ng folds the drains (less self-load)} 540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 510 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 540 0 0 {name=l42 lab=d4}
C {lab_pin.sym} 620 570 0 0 {name=l43 lab=d5}
C {lab_pin.sym} 620 540 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MN5 l=0.13u w=11.76u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l45 lab=d5}
C {lab_pin.sym} 880 540 0 0 {name=l46 lab=d4}
C {lab_pin.sym} 920 570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 540 0 0 {name=MP6 l=0.13u w=30.0u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {last stage: N 20u: about 250 ohm at ss, 85 C; 250 fF settles to >= 90 % swing in a half period} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 510 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 540 0 0 {name=l50 lab=d5}
C {lab_pin.sym} 1220 570 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1220 540 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MN6 l=0.13u w=20.0u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l53 lab=out}
C {lab_pin.sym} 1480 540 0 0 {name=l54 lab=d5}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 540 0 0 {name=Cw model=cparasitic C=5f spiceprefix=X}
T {estimated wire to the PA gate} 1740 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 510 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1800 570 0 0 {name=l58 lab=VSS}
