* sleep: power-down current of all blocks (review finding R12)
* The whole circuit runs a burst at a mid code (en = 1 for about 25 ns, injection on), then en
* falls with refclk still running from its 50 ohm source; the supply current of the IP (vdut
* only: the bench's drivers sit on vbench) is averaged over 20 ns after 200 ns.
.include spice/ring.spice
.include spice/core.spice
.include spice/gamutphase.spice
.param tref=2.285714n
vdut VDD 0 {vdd}
vbench vbd 0 {vdd}
* refclk: 50 ohm source, 50 ps edges, first rising ramp at 0.5 ns
vref refsrc 0 pulse(0 {vdd} 0.5n 50p 50p {tref/2-50p} {tref})
rref refsrc refclk 50
* en: one clock-to-output (150 ps) after refclk edges 1 and 12, through a standard-cell buffer
ven en_src 0 pwl(0 0 {0.5n+tref+150p} 0 {0.5n+tref+200p} {vdd} {0.5n+12*tref+150p} {vdd} {0.5n+12*tref+200p} 0)
xben en en_src vbd 0 sg13g2_buf_1
* static logic: inj_en = 1, code = 100 (mid range), fine = 16, sel = 3
vhi hi_src 0 {vdd}
vlo lo_src 0 0
xbhi hi hi_src vbd 0 sg13g2_buf_1
xblo lo lo_src vbd 0 sg13g2_buf_1
xdut VDD 0 en hi refclk lo lo hi lo lo hi hi lo lo lo lo lo hi hi hi lo out div8 gamutphase
* PA gate load: 25 um2 of sg13_lv NMOS gate, 250 fF of charge over a 0..VDD swing at tt
xpa 0 out 0 0 sg13_lv_nmos w=12.5u l=2u ng=1 m=1
* uic: start from 0 V, not from an operating point, which does not converge at slow_cold (ss,
* -40 C: 'trouble with node refclk'); the circuit starts in sleep and the figure is taken after 200 ns
.option method=trap
.tran 5p 220n uic
.meas tran iavg avg i(vdut) from=200n to=220n
.meas tran idd_ua param='-iavg*1e6'
.end
