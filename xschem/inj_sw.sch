v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inj_sw: transmission gate across one stage's differential (outp to outn). inj_p high / inj_n low during the injection pulse pulls the pair to its crossing. Dummy: inj_p = VSS, inj_n = VDD (same load on every stage).} -500 -800 0 0 0 0.25 0.25 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=inj_p}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=inj_n}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=outp}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS 3.0u: its strength against the stage sets the phase pull per pulse (lock range)} -60 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inj_p}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS 4.0u: conducts near vring where the NMOS is weak} 240 250 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=inj_n}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VDD}
