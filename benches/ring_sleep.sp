* ring_sleep: power-down current of the ring group with refclk running (en = 0)
* The ring (stages, bank, switches) on supply vdut and injgen on vinjd, refclk from 50 ohm with 50 ps
* edges toggling throughout, en and inj_en held low through sg13g2 buffers on the bench's supply.
* Starts from 0 V (uic); the currents are averaged over 20 ns after 20 ns (about 9 refclk periods).
.include spice/ring.spice
.param tref=2.285714n
vdut VDD 0 {vdd}
vinjd VDDI 0 {vdd}
vbench vbd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 0.5n 50p 50p {tref/2-50p} {tref})
rref refsrc refclk 50
vlo lo_src 0 0
xblo lo lo_src vbd 0 sg13g2_buf_1
vhi hi_src 0 {vdd}
xbhi hi hi_src vbd 0 sg13g2_buf_1
xinj VDDI 0 vring lo lo refclk inj_p inj_n park_p park_n run injgen
* code 255 and fine 31: every bank switch closed, the worst case for leakage into vring
xring VDD 0 lo run lo inj_p inj_n hi hi hi hi hi hi hi hi hi hi hi hi hi
+ phr0 phr1 phr2 phr3 phr4 phr5 phr6 phr7 park_p park_n vring ring
.option method=trap
.tran 5p 40n uic
.meas tran iring avg i(vdut) from=20n to=40n
.meas tran iinj avg i(vinjd) from=20n to=40n
.meas tran vr max v(vring) from=20n to=40n
.meas tran idd_ring_ua param='-iring*1e6'
.meas tran idd_injgen_ua param='-iinj*1e6'
.meas tran vring_sleep_mv param='vr*1e3'
.end
