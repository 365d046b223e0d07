* phsel: the phase selector with its driver and prescaler, at 3.5 GHz (sel group block bench)
* Eight phases on the ideal 45-degree grid: ph[k] = tanh-shaped sine (about 30 ps edges, no
* breakpoints) through an inverter of inv_2 size each (N 1.48 / P 2.24 um), the DCC buffer's output stage sized for phsel's 7.0 um input. The bench
* inverters are kit lv MOS with their mismatch switched off (mm_ok=0): in the mismatch samples the
* figure is the selector's own; the DCC's mismatch is the DCC's budget.
* Loads: phsel.out drives the driver, the driver 250 fF of PA gate (sg13_lv NMOS, 12.5u x 2u) and its
* wire; phsel.pre drives the prescaler; div8 one kit inverter (a clock pin). en and s0..s2 come from
* PWL sources one clock-to-output after a refclk edge through sg13g2_buf_1, as the logic drives them.
* Sequence (refclk grid r0 + n tref, tref = 8 carrier periods): en rises after edge 0; sel = k from
* edge 2 + 2k (k = 0..7), measured over period 3 + 2k; sleep at edge 18 and sel changed to 5 while
* asleep at edge 19; wake at edge 20, measured over period 21; sleep again at edge 22, the phase
* sources stop, and the supply currents of the three blocks are averaged over periods 24 to 24.5.
* Each block has its own supply (power and sleep current per block). The figures are printed by
* benches/phsel_post.py from phsel.dat.
.param fc=3.5e9 tref={8/fc} r0=0.5n cq=0.15n
.param tsl={r0+cq+18*tref} t5={r0+cq+19*tref} twk={r0+cq+20*tref} toff={r0+cq+22*tref}
.param tstat={r0+22.3*tref} tstop={r0+24.5*tref}
vps VPS 0 {vdd}
vdr VDR 0 {vdd}
vpr VPR 0 {vdd}
vbd vbd 0 {vdd}
* phase sources: run = 1 while running; at run = 0 every source sits low (ph[k] static high)
vrun run 0 pwl(0 1 {tstat} 1 {tstat+0.2n} 0)
bs0 s0s 0 v = {vdd}/2*(1 + tanh(3.3*(v(run)*sin(2*pi*{fc}*(time - {r0}) - 0*pi/4) - (1 - v(run)))))
bs1 s1s 0 v = {vdd}/2*(1 + tanh(3.3*(v(run)*sin(2*pi*{fc}*(time - {r0}) - 1*pi/4) - (1 - v(run)))))
bs2 s2s 0 v = {vdd}/2*(1 + tanh(3.3*(v(run)*sin(2*pi*{fc}*(time - {r0}) - 2*pi/4) - (1 - v(run)))))
bs3 s3s 0 v = {vdd}/2*(1 + tanh(3.3*(v(run)*sin(2*pi*{fc}*(time - {r0}) - 3*pi/4) - (1 - v(run)))))
bs4 s4s 0 v = {vdd}/2*(1 + tanh(3.3*(v(run)*sin(2*pi*{fc}*(time - {r0}) - 4*pi/4) - (1 - v(run)))))
bs5 s5s 0 v = {vdd}/2*(1 + tanh(3.3*(v(run)*sin(2*pi*{fc}*(time - {r0}) - 5*pi/4) - (1 - v(run)))))
bs6 s6s 0 v = {vdd}/2*(1 + tanh(3.3*(v(run)*sin(2*pi*{fc}*(time - {r0}) - 6*pi/4) - (1 - v(run)))))
bs7 s7s 0 v = {vdd}/2*(1 + tanh(3.3*(v(run)*sin(2*pi*{fc}*(time - {r0}) - 7*pi/4) - (1 - v(run)))))
* the DCC output stages (inv_2 size for phsel's two-inv_2 input load, no mismatch draw)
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
* logic pins: en and the select bits, from refclk edges plus 150 ps, through sg13g2_buf_1
ven ens 0 pwl(0 0 {r0+cq} 0 {r0+cq+50p} {vdd} {tsl} {vdd} {tsl+50p} 0 {twk} 0 {twk+50p} {vdd} {toff} {vdd} {toff+50p} 0)
xben en ens vbd 0 sg13g2_buf_1
.param t1={r0+cq+4*tref} t2={r0+cq+6*tref} t3={r0+cq+8*tref} t4={r0+cq+10*tref}
.param t6={r0+cq+14*tref} t7={r0+cq+16*tref} tk5={r0+cq+12*tref}
* s0: 0 1 0 1 0 1 0 1 by select, then 1 (sel 5) in sleep
vs0 sb0 0 pwl(0 0 {t1} 0 {t1+50p} {vdd} {t2} {vdd} {t2+50p} 0 {t3} 0 {t3+50p} {vdd} {t4} {vdd} {t4+50p} 0 {tk5} 0 {tk5+50p} {vdd} {t6} {vdd} {t6+50p} 0 {t7} 0 {t7+50p} {vdd})
* s1: 0 0 1 1 0 0 1 1, then 0 (sel 5) in sleep
vs1 sb1 0 pwl(0 0 {t2} 0 {t2+50p} {vdd} {t4} {vdd} {t4+50p} 0 {t6} 0 {t6+50p} {vdd} {t5} {vdd} {t5+50p} 0)
* s2: 0 0 0 0 1 1 1 1, then 1 (sel 5)
vs2 sb2 0 pwl(0 0 {t4} 0 {t4+50p} {vdd})
xbs0 s0 sb0 vbd 0 sg13g2_buf_1
xbs1 s1 sb1 vbd 0 sg13g2_buf_1
xbs2 s2 sb2 vbd 0 sg13g2_buf_1
* the blocks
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
save v(out) v(osel) v(pre) v(div8) v(en) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vps) i(vdr) i(vpr)
tran 5p 56.5n uic
wrdata phsel.dat v(out) v(osel) v(pre) v(div8) v(en) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vps) i(vdr) i(vpr)
rusage
.endc
.end
