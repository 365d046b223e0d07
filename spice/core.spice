* core: the ring with its banks and injection switches, and the eight duty-cycle-correction
* buffers. This is the drawn core. ph[k] is at k x 45 degrees; buffer k takes ph_r[k] and its
* complement ph_r[k+4], so every ph_r node feeds exactly two buffer inputs (one inp, one inn)
* and one switch or dummy inside ring: equal loads on every phase node.
* park_p, park_n (injgen's start hold of stages 1..3) and vring (the ring supply, which injgen's
* switch drivers use) pass through to injgen. inj_en sets the bank's pre-shift while injecting.
.subckt core VDD VSS en run inj_en inj_p inj_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 park_p park_n vring
xring VDD VSS en run inj_en inj_p inj_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4
+ phr0 phr1 phr2 phr3 phr4 phr5 phr6 phr7 park_p park_n vring ring
xdcc0 VDD VSS en phr0 phr4 ph0 dcc_buf
xdcc1 VDD VSS en phr1 phr5 ph1 dcc_buf
xdcc2 VDD VSS en phr2 phr6 ph2 dcc_buf
xdcc3 VDD VSS en phr3 phr7 ph3 dcc_buf
xdcc4 VDD VSS en phr4 phr0 ph4 dcc_buf
xdcc5 VDD VSS en phr5 phr1 ph5 dcc_buf
xdcc6 VDD VSS en phr6 phr2 ph6 dcc_buf
xdcc7 VDD VSS en phr7 phr3 ph7 dcc_buf
.ends core
