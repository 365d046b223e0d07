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
T {driver: out = in AND en through a NAND2 and seven inverters (eight inversions). Taper about 1.8 a stage from a 1.6 um input (phsel's output inverter sees fanout 1.0) to a 28 um N / 40 um P last stage into 250 fF of PA gate. At ss, 1.08 V an lv stage passes a 3.5 GHz pulse cleanly only up to an effective fanout of about 2, and any rise/fall imbalance grows along the chain, so each stage's P:N was set for equal high and low pulse widths at 3.5 GHz at tt and at ss (interior stages 1.66, last stage 1.43: the PA gate is an NMOS, more charge when high). Two or four fingers a device: the least drain area (more fingers add drain perimeter); with 8 and 14 fingers the chain lost its pulses at ss. en = 0: d0 high, d1 low, ..., out low; every node driven, no static path.} -500 -800 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPa l=0.13u w=0.79u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 gate: the input stage must stay small (1.6 um of gate on in); N stack of two 0.8 um = one 0.4 um N, so P 0.79 um gives equal pulse widths at 3.5 GHz} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=d0}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPb l=0.13u w=0.79u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en = 0 holds d0 high} 240 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=d0}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNa l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {in on the N next to d0 (the toggling input sees the faster position)} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=d0}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=dx}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNb l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {en, static while running} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=dx}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP0 l=0.13u w=1.16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 1: N 0.7 um, fanout 1.7 from the NAND; P:N 1.66 (equal pulse widths at tt and ss)} 1140 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=d0}
C {lab_pin.sym} 1220 230 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 1220 200 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN0 l=0.13u w=0.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=d0}
C {lab_pin.sym} 1520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP1 l=0.13u w=2.16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 2: x1.86} 1740 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 1820 230 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 1820 200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN1 l=0.13u w=1.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l29 lab=d2}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 2120 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MP2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 3: x1.85; two fingers share the drain (about half the drain load)} -60 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 540 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=d3}
C {lab_pin.sym} 20 540 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MN2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l37 lab=d3}
C {lab_pin.sym} 280 540 0 0 {name=l38 lab=d2}
C {lab_pin.sym} 320 570 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 540 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MP3 l=0.13u w=7.32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 4: x1.83} 540 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 510 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 580 540 0 0 {name=l42 lab=d3}
C {lab_pin.sym} 620 570 0 0 {name=l43 lab=d4}
C {lab_pin.sym} 620 540 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MN3 l=0.13u w=4.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l45 lab=d4}
C {lab_pin.sym} 880 540 0 0 {name=l46 lab=d3}
C {lab_pin.sym} 920 570 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 540 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 540 0 0 {name=MP4 l=0.13u w=13.28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 5: x1.82} 1140 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 510 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 540 0 0 {name=l50 lab=d4}
C {lab_pin.sym} 1220 570 0 0 {name=l51 lab=d5}
C {lab_pin.sym} 1220 540 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 540 0 0 {name=MN4 l=0.13u w=8.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l53 lab=d5}
C {lab_pin.sym} 1480 540 0 0 {name=l54 lab=d4}
C {lab_pin.sym} 1520 570 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 540 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 540 0 0 {name=MP5 l=0.13u w=23.92u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage 6: x1.8} 1740 590 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 510 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1780 540 0 0 {name=l58 lab=d5}
C {lab_pin.sym} 1820 570 0 0 {name=l59 lab=d6}
C {lab_pin.sym} 1820 540 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 540 0 0 {name=MN5 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l61 lab=d6}
C {lab_pin.sym} 2080 540 0 0 {name=l62 lab=d5}
C {lab_pin.sym} 2120 570 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 540 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP6 l=0.13u w=39.92u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {last stage: N 28 um sets the low edge into 250 fF + 5 fF wire + its own drains: at ss, 1.08 V, 85 C the swing stays above 90 % at 3.5 GHz; P:N 1.43 (the PA gate takes more charge high, in inversion); tt power about 3.3 mW with the 1.26 mW load} -60 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=d6}
C {lab_pin.sym} 20 910 0 0 {name=l67 lab=out}
C {lab_pin.sym} 20 880 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MN6 l=0.13u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l69 lab=out}
C {lab_pin.sym} 580 880 0 0 {name=l70 lab=d6}
C {lab_pin.sym} 620 910 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 620 880 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 880 0 0 {name=Cw model=cparasitic C=5f spiceprefix=X}
T {estimated wire to the PA gate} 1140 930 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 850 0 0 {name=l73 lab=out}
C {lab_pin.sym} 1200 910 0 0 {name=l74 lab=VSS}
