v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inj_sw: injection switches of one stage, each with its source at a rail: MN pulls outp to VSS (gate inj_p), MP pulls outn to vring (gate inj_n). inj_p and inj_n swing 0..vring (injgen's drivers are supplied from vring), so each switch sees the same overdrive as the stage devices it fights and its strength is a width ratio at every corner (F12). MND and MPD are permanently off copies on the other node, so outp and outn each carry one NMOS and one PMOS drain of these sizes. On stage 0 inj_p/inj_n are the injection pulses; on stages 1..3 they are park_p/park_n, driven only during the start hold (all four stages held: outp low, outn high) and off (park_p = 0, park_n = vring) afterwards.} -500 -800 0 0 0 0.25 0.25 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=vring}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=inj_p}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=inj_n}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=outp}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS 6u (two fingers sharing the drain: half the drain junction on outp) to VSS: holds outp low against the skew PMOS while the pulse lasts, so a pulse over ph_r[0]'s rising edge delays it by up to 90 deg at tt and 160 deg at ss, -40 C (single 110 ps pulses, probe); 3u moved it by 16 deg at most. It costs 2.4 % of f at ss, 85 C (code 255: 3.92 against 4.01 GHz, probe)} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inj_p}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS 8u (two fingers) to vring: holds outn high against the 16u input NMOS with MN} 240 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=vring}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=inj_n}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MND l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy of MN on outn, gate at VSS (equal drain load)} 540 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPD l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy of MP on outp, gate at vring (equal drain load)} 840 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l13 lab=vring}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=vring}
C {lab_pin.sym} 920 230 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 920 200 0 0 {name=l16 lab=vring}
