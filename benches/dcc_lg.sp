* dcc_lg: DC loop gain of one dcc_buf's duty loop, from two settled operating points
* Source and load as in benches/dcc.sp (ring-like pair at the low end of this corner's swing, 3.5 GHz, 2 kohm,
* two sg13g2_inv_2 on out). The loop wakes at 5 ns with 49 % input duty, settles for 75 ns, then the input
* steps to 51 % and the loop settles for another 75 ns. The error the loop leaves is the mean difference of its
* filter outputs, e = fo - fob, which is 2 VDD times the duty error it sees; a 2 % input step left uncorrected
* would move e by 2 VDD x 0.02, so
*   loop_gain = 2 VDD 0.02 / |e(51 %) - e(49 %)| - 1
* The output duty at both points and the vdcc step are printed beside it. Means are over whole carrier periods.
.option method=trap
.param vsw={vdd > 1.25 ? 0.6 : (vdd > 1.15 ? 0.75 : 0.9)} fin=3.5e9 kedge=2.5
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
vduty dset 0 pwl(0 0.49 80n 0.49 80.01n 0.51)
vrun run 0 pwl(0 0 4.9n 0 5n 1)
bsp sp 0 v = v(run)*{vsw}/2*(1 + tanh({kedge}*(sin(2*pi*{fin}*time) - cos(pi*v(dset)))))
bsn sn 0 v = v(run)*{vsw}/2*(1 - tanh({kedge}*(sin(2*pi*{fin}*time) - cos(pi*v(dset)))))
rsp sp inp 2k
rsn sn inn 2k
ven enr 0 pwl(0 0 5n 0 5.05n {vdd})
xben en enr vdd 0 sg13g2_buf_1
xdut vddd 0 en inp inn out dcc_buf
xload outl out vdd 0 sg13g2_inv_2
xload2 outl2 out vdd 0 sg13g2_inv_2
.control
set num_threads=1
save v(out) v(xdut.fo) v(xdut.fob) v(xdut.vdcc) v(vdd)
tran 5p 155n
let vddv = v(vdd)[0]
let vh = vddv/2
let e1 = -99
let e2 = -99
let v1 = -99
let v2 = -99
meas tran e1 avg v(xdut.fo) from=74.285714n to=80n
meas tran f1 avg v(xdut.fob) from=74.285714n to=80n
meas tran e2 avg v(xdut.fo) from=149.285714n to=155n
meas tran f2 avg v(xdut.fob) from=149.285714n to=155n
meas tran v1 avg v(xdut.vdcc) from=74.285714n to=80n
meas tran v2 avg v(xdut.vdcc) from=149.285714n to=155n
let d1 = -1
let d2 = -1
let ta = -1
let tb = -1
meas tran ta when v(out)=$&vh rise=1 td=74.3n
meas tran tb when v(out)=$&vh rise=17 td=74.3n
let tc = -1
let td = -1
meas tran tc when v(out)=$&vh rise=1 td=149.3n
meas tran td when v(out)=$&vh rise=17 td=149.3n
if e1 > -50 & e2 > -50 & v1 > -50 & v2 > -50
  let de = (e2 - f2) - (e1 - f1)
  let dvmv = (v2 - v1)*1e3
  let e1mv = (e1 - f1)*1e3
  let e2mv = (e2 - f2)*1e3
  echo err_49_mv = $&e1mv
  echo err_51_mv = $&e2mv
  echo vdcc_step_mv = $&dvmv
  if abs(de) > 1e-5 & v1 > 0.05 & v1 < vddv - 0.05 & v2 > 0.05 & v2 < vddv - 0.05
    let lg = 2*vddv*0.02/abs(de) - 1
    echo loop_gain = $&lg
  else
    echo dcc_lg: no loop gain figure: vdcc at a rail, or the error did not move
  end
else
  echo dcc_lg: no loop gain figure: a measure did not run
end
* output duty at both points (16 periods)
if ta > 0 & tb > 0 & tc > 0 & td > 0
  let k = 1
  let h1 = 0
  let h2 = 0
  while k <= 16
    let tr = -1
    let tf = -1
    meas tran tr when v(out)=$&vh rise=$&k td=74.3n
    meas tran tf when v(out)=$&vh fall=1 td=$&tr
    let h1 = h1 + tf - tr
    let tr = -1
    let tf = -1
    meas tran tr when v(out)=$&vh rise=$&k td=149.3n
    meas tran tf when v(out)=$&vh fall=1 td=$&tr
    let h2 = h2 + tf - tr
    let k = k + 1
  end
  let d1 = 100*h1/(tb - ta)
  let d2 = 100*h2/(td - tc)
  echo duty_49_pct = $&d1
  echo duty_51_pct = $&d2
end
.endc
.end
