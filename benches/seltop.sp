* seltop: top frequency of the selector path and the prescaler (sel group block bench)
* The eight phases sweep in frequency from 2.0 GHz to 1.1 x this corner's top (about 4.2 GHz at
* 1.08 V, 5.6 GHz at 1.2 V, 7.5 GHz at 1.32 V: the ring's top code at each corner) in 40 ns, a linear
* chirp: phase 2 pi (f0 t + (f1 - f0) t^2 / (2 tsw)). Same phase sources, inverters, loads and pins as
* benches/phsel.sp, sel = 6 held (the path through every select is the same devices in the same
* positions). benches/seltop_post.py counts, between consecutive div8 rising edges, the rising edges
* of the selected input ph6, of phsel.pre, of phsel.out and of the driver output, and reports the
* highest frequency up to which every window held exactly eight of each.
.param ftop={vdd > 1.25 ? 7.5e9 : (vdd > 1.15 ? 5.6e9 : 4.2e9)}
.param f0=2.0e9 f1={1.1*ftop} tsw=40n ka={(f1-f0)/(2*tsw)}
vps VPS 0 {vdd}
vdr VDR 0 {vdd}
vpr VPR 0 {vdd}
vbd vbd 0 {vdd}
bs0 s0s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*time*time) - 0*pi/4)))
bs1 s1s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*time*time) - 1*pi/4)))
bs2 s2s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*time*time) - 2*pi/4)))
bs3 s3s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*time*time) - 3*pi/4)))
bs4 s4s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*time*time) - 4*pi/4)))
bs5 s5s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*time*time) - 5*pi/4)))
bs6 s6s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*time*time) - 6*pi/4)))
bs7 s7s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*time*time) - 7*pi/4)))
xn0 ph0 s0s 0 0 sg13_lv_nmos w=0.74u l=0.13u mm_ok=0
xp0 ph0 s0s vbd vbd sg13_lv_pmos w=1.12u l=0.13u mm_ok=0
xn1 ph1 s1s 0 0 sg13_lv_nmos w=0.74u l=0.13u mm_ok=0
xp1 ph1 s1s vbd vbd sg13_lv_pmos w=1.12u l=0.13u mm_ok=0
xn2 ph2 s2s 0 0 sg13_lv_nmos w=0.74u l=0.13u mm_ok=0
xp2 ph2 s2s vbd vbd sg13_lv_pmos w=1.12u l=0.13u mm_ok=0
xn3 ph3 s3s 0 0 sg13_lv_nmos w=0.74u l=0.13u mm_ok=0
xp3 ph3 s3s vbd vbd sg13_lv_pmos w=1.12u l=0.13u mm_ok=0
xn4 ph4 s4s 0 0 sg13_lv_nmos w=0.74u l=0.13u mm_ok=0
xp4 ph4 s4s vbd vbd sg13_lv_pmos w=1.12u l=0.13u mm_ok=0
xn5 ph5 s5s 0 0 sg13_lv_nmos w=0.74u l=0.13u mm_ok=0
xp5 ph5 s5s vbd vbd sg13_lv_pmos w=1.12u l=0.13u mm_ok=0
xn6 ph6 s6s 0 0 sg13_lv_nmos w=0.74u l=0.13u mm_ok=0
xp6 ph6 s6s vbd vbd sg13_lv_pmos w=1.12u l=0.13u mm_ok=0
xn7 ph7 s7s 0 0 sg13_lv_nmos w=0.74u l=0.13u mm_ok=0
xp7 ph7 s7s vbd vbd sg13_lv_pmos w=1.12u l=0.13u mm_ok=0
* en after 0.2 ns; sel = 6 (s0 = 0, s1 = 1, s2 = 1), each from a standard-cell buffer
ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
xben en ens vbd 0 sg13g2_buf_1
vlo lo 0 0
vhi hi 0 {vdd}
xbs0 s0 lo vbd 0 sg13g2_buf_1
xbs1 s1 hi vbd 0 sg13g2_buf_1
xbs2 s2 hi vbd 0 sg13g2_buf_1
xsel VPS 0 en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 osel pre phsel
xdrv VDR 0 en osel out driver
xpa 0 out 0 0 sg13_lv_nmos w=12.5u l=2u ng=1 m=1
xpre VPR 0 en pre div8 prescaler
xdl div8l div8 vbd 0 sg13g2_inv_1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(ph6) v(osel) v(pre) v(out) v(div8)
tran 5p 40n uic
wrdata seltop.dat v(ph6) v(osel) v(pre) v(out) v(div8)
rusage
.endc
.end
