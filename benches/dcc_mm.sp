* dcc_mm: one dcc_buf under mismatch (run with --samples 8 at tt): duty and phase of the locked buffer
* Source as in benches/dcc.sp: the ring-like pair inp/inn, 0..0.8 V (the typical ring swing), 3.5 GHz,
* 50 % crossing duty, each input through 2 kohm; en rises at 5 ns; the loop locks from its wake preset.
* Load: two sg13g2_inv_2 (one phsel input of the reworked selector).
* Figures, over 16 carrier periods from 44 ns (the loop settled):
*   duty_pct      high time of out over its period, crossings at VDD/2
*   delay_ps      from the centre of the input pair's high pulse (inp above inn, at the pins, crossings of
*                 inp - inn) to the centre of the output's high pulse: the buffer's phase. Buffer-to-buffer
*                 differences of it land on the phase grid (1 deg = 0.794 ps); its spread over the samples
*                 is the buffer's share of the mismatch budget.
*   vdcc_v        the locked trim voltage
*   loop_offset_mv  mean of (fob - fo) at lock: the loop's input offset (its spread over the samples is the
*                 loop input offset, budget 20 mV at 4 sigma)
* A window that does not hold 16 output periods prints no figure and says why.
.option method=trap
.param vsw=0.8 fin=3.5e9 kedge=2.5
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
vrun run 0 pwl(0 0 4.9n 0 5n 1)
bsp sp 0 v = v(run)*{vsw}/2*(1 + tanh({kedge}*sin(2*pi*{fin}*time)))
bsn sn 0 v = v(run)*{vsw}/2*(1 - tanh({kedge}*sin(2*pi*{fin}*time)))
rsp sp inp 2k
rsn sn inn 2k
ven enr 0 pwl(0 0 5n 0 5.05n {vdd})
xben en enr vdd 0 sg13g2_buf_1
xdut vddd 0 en inp inn out dcc_buf
xload outl out vdd 0 sg13g2_inv_2
xload2 outl2 out vdd 0 sg13g2_inv_2
bdif dif 0 v = v(inp) - v(inn)
.control
set num_threads=1
save v(out) v(dif) v(xdut.vdcc) v(xdut.fo) v(xdut.fob) v(vdd)
tran 2p 50n 38n
let vh = v(vdd)[0]/2
let t0 = 44n
* output: 16 rising edges from t0, each with its next falling edge
let hsum = 0
let csum = 0
let k = 1
let nok = 1
while k <= 16
  let tr = -1
  let tf = -1
  let ir = -1
  let if = -1
  meas tran tr when v(out)=$&vh rise=$&k td=$&t0
  meas tran tf when v(out)=$&vh fall=1 td=$&tr
  * the input pulse that this output pulse comes from: the first rising crossing of inp - inn after
  * tr - 1.25 T (the buffer's latency, 150 to 300 ps over the corners, puts it there)
  let tsearch = tr - 357.143p
  meas tran ir when v(dif)=0 rise=1 td=$&tsearch
  meas tran if when v(dif)=0 fall=1 td=$&ir
  if tr < 0 | tf < 0 | ir < 0 | if < 0
    let nok = 0
  end
  let hsum = hsum + tf - tr
  let csum = csum + (tr + tf)/2 - (ir + if)/2
  let k = k + 1
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vh rise=1 td=$&t0
meas tran tb when v(out)=$&vh rise=17 td=$&t0
if nok = 1 & ta > 0 & tb > 0 & tb - ta < 4.8n
  let duty = 100*hsum/(tb - ta)
  let dly = csum/16*1e12
  echo duty_pct = $&duty
  echo delay_ps = $&dly
else
  echo dcc_mm: no duty or delay figure: the output does not toggle every period in 44..49 ns
end
let vd = -99
let fo = -99
let fob = -99
meas tran vd avg v(xdut.vdcc) from=44n to=48.57143n
meas tran fo avg v(xdut.fo) from=44n to=48.57143n
meas tran fob avg v(xdut.fob) from=44n to=48.57143n
if vd > -50 & fo > -50 & fob > -50
  let off = (fob - fo)*1e3
  echo vdcc_v = $&vd
  echo loop_offset_mv = $&off
end
.endc
.end
