* gamutphase: the whole circuit. refclk (437.5 MHz) -> injgen -> core (ring locked at 8 x f_ref,
* eight DCC buffers) -> phsel (sel picks ph[sel]) -> driver -> out (PA gate); phsel's isolated
* tap `pre` -> prescaler -> div8 for the calibration logic. The logic drives en, inj_en, the code
* c[7:0] = {coarse[2:0], medium[4:0]}, fine f[4:0] and sel s[2:0].
.subckt gamutphase VDD VSS en inj_en refclk c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 s0 s1 s2
+ out div8
* en fans out to about 1.3 pF (the eight DCC buffers' wake capacitors take 1 pF): a kit buffer
* distributes it, so the logic's output sees one standard-cell input.
xenbuf en_d en VDD VSS sg13g2_buf_16
* injgen ports: VDD VSS vring en inj_en refclk inj_p inj_n park_p park_n run
xinjgen VDD VSS vring en_d inj_en refclk inj_p inj_n park_p park_n run injgen
xcore VDD VSS en_d run inj_en inj_p inj_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 park_p park_n vring core
xphsel VDD VSS en_d ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 out_sel pre phsel
xdriver VDD VSS en_d out_sel out driver
xpre VDD VSS en_d pre div8 prescaler
.ends gamutphase
