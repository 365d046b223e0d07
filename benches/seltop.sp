* seltop: top frequency of the selector path and the prescaler (sel group block bench)
* The eight phases run 6 ns at 2.0 GHz (en and the prescaler's first periods), then sweep in
* frequency to 1.1 x this corner's top (about 4.2 GHz at 1.08 V, 5.6 GHz at 1.2 V, 7.5 GHz at 1.32 V:
* the ring's top code at each corner) in 40 ns, a linear chirp: phase 2 pi (f0 t + (f1 - f0) u^2 /
* (2 tsw)), u = t - 6 ns after 6 ns. Same phase sources, inverters, loads and pins as
* benches/phsel.sp, sel = 0 held, the state the retiming wakes in, so no select change falls in the
* sweep (the path through every select is the same devices in the same
* positions). benches/seltop_post.py checks that pre, phsel.out and the driver output follow
* the selected input ph0 edge for edge and that every div8 period holds eight pre edges, and reports the
* highest frequency up to which each did.
.param ftop={vdd > 1.25 ? 7.5e9 : (vdd > 1.15 ? 5.6e9 : 4.2e9)}
.param f0=2.0e9 f1={1.1*ftop} tsw=40n ka={(f1-f0)/(2*tsw)} t0=6n
vps VPS 0 {vdd}
vdr VDR 0 {vdd}
vpr VPR 0 {vdd}
vbd vbd 0 {vdd}
bs0 s0s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*max(time - {t0}, 0)*max(time - {t0}, 0)) - 0*pi/4)))
bs1 s1s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*max(time - {t0}, 0)*max(time - {t0}, 0)) - 1*pi/4)))
bs2 s2s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*max(time - {t0}, 0)*max(time - {t0}, 0)) - 2*pi/4)))
bs3 s3s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*max(time - {t0}, 0)*max(time - {t0}, 0)) - 3*pi/4)))
bs4 s4s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*max(time - {t0}, 0)*max(time - {t0}, 0)) - 4*pi/4)))
bs5 s5s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*max(time - {t0}, 0)*max(time - {t0}, 0)) - 5*pi/4)))
bs6 s6s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*max(time - {t0}, 0)*max(time - {t0}, 0)) - 6*pi/4)))
bs7 s7s 0 v = {vdd}/2*(1 + tanh(3.3*sin(2*pi*({f0}*time + {ka}*max(time - {t0}, 0)*max(time - {t0}, 0)) - 7*pi/4)))
xn0 ph0 s0s 0 0 sg13_lv_nmos w=1.48u l=0.13u mm_ok=0
xp0 ph0 s0s vbd vbd sg13_lv_pmos w=2.24u l=0.13u mm_ok=0
xn1 ph1 s1s 0 0 sg13_lv_nmos w=1.48u l=0.13u mm_ok=0
xp1 ph1 s1s vbd vbd sg13_lv_pmos w=2.24u l=0.13u mm_ok=0
xn2 ph2 s2s 0 0 sg13_lv_nmos w=1.48u l=0.13u mm_ok=0
xp2 ph2 s2s vbd vbd sg13_lv_pmos w=2.24u l=0.13u mm_ok=0
xn3 ph3 s3s 0 0 sg13_lv_nmos w=1.48u l=0.13u mm_ok=0
xp3 ph3 s3s vbd vbd sg13_lv_pmos w=2.24u l=0.13u mm_ok=0
xn4 ph4 s4s 0 0 sg13_lv_nmos w=1.48u l=0.13u mm_ok=0
xp4 ph4 s4s vbd vbd sg13_lv_pmos w=2.24u l=0.13u mm_ok=0
xn5 ph5 s5s 0 0 sg13_lv_nmos w=1.48u l=0.13u mm_ok=0
xp5 ph5 s5s vbd vbd sg13_lv_pmos w=2.24u l=0.13u mm_ok=0
xn6 ph6 s6s 0 0 sg13_lv_nmos w=1.48u l=0.13u mm_ok=0
xp6 ph6 s6s vbd vbd sg13_lv_pmos w=2.24u l=0.13u mm_ok=0
xn7 ph7 s7s 0 0 sg13_lv_nmos w=1.48u l=0.13u mm_ok=0
xp7 ph7 s7s vbd vbd sg13_lv_pmos w=2.24u l=0.13u mm_ok=0
* en after 0.2 ns; sel = 0, each pin from a standard-cell buffer
ven ens 0 pwl(0 0 0.2n 0 0.25n {vdd})
xben en ens vbd 0 sg13g2_buf_1
vlo lo 0 0
xbs0 s0 lo vbd 0 sg13g2_buf_1
xbs1 s1 lo vbd 0 sg13g2_buf_1
xbs2 s2 lo vbd 0 sg13g2_buf_1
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
save v(ph0) v(osel) v(pre) v(out) v(div8)
tran 5p 46n uic
wrdata seltop.dat v(ph0) v(osel) v(pre) v(out) v(div8)
rusage
.endc
.end
