* dcc_ol: the first stage's own duty error, open loop
* Source and load as in benches/dcc.sp, 50 % crossing duty, at the low end of this corner's ring swing
* (0.6 V at the fast corners). The loop is broken at vdcc: a bench source holds it at VDD/2, the
* integrator's wake preset and the middle of the trim. Figures over 16 periods after 8 ns:
*   stage1_duty_pct  duty of the first stage's output b (in phase with inp), crossings at VDD/2
*   out_duty_pct     duty of out with the loop open
* A node that does not toggle every period prints no figure and says so.
.option method=trap
.param vsw={vdd > 1.25 ? 0.6 : (vdd > 1.15 ? 0.75 : 0.9)} fin=3.5e9 kedge=2.5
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
* the loop broken at vdcc: held at VDD/2
vhold xdut.vdcc 0 {vdd/2}
.control
set num_threads=1
save v(out) v(xdut.b) v(vdd)
tran 5p 14n
let vh = v(vdd)[0]/2
let ta = -1
let tb = -1
meas tran ta when v(xdut.b)=$&vh rise=1 td=8n
meas tran tb when v(xdut.b)=$&vh rise=17 td=8n
if ta > 0 & tb > 0 & tb - ta < 4.8n
  let h = 0
  let k = 1
  while k <= 16
    let tr = -1
    let tf = -1
    meas tran tr when v(xdut.b)=$&vh rise=$&k td=8n
    meas tran tf when v(xdut.b)=$&vh fall=1 td=$&tr
    let h = h + tf - tr
    let k = k + 1
  end
  let d = 100*h/(tb - ta)
  echo stage1_duty_pct = $&d
else
  echo dcc_ol: no stage1 figure: b does not toggle every period
end
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vh rise=1 td=8n
meas tran tb when v(out)=$&vh rise=17 td=8n
if ta > 0 & tb > 0 & tb - ta < 4.8n
  let h = 0
  let k = 1
  while k <= 16
    let tr = -1
    let tf = -1
    meas tran tr when v(out)=$&vh rise=$&k td=8n
    meas tran tf when v(out)=$&vh fall=1 td=$&tr
    let h = h + tf - tr
    let k = k + 1
  end
  let d = 100*h/(tb - ta)
  echo out_duty_pct = $&d
else
  echo dcc_ol: no out figure: out does not toggle every period
end
.endc
.end
