* dcc: duty-cycle-correction loop of one dcc_buf (R9 bench: stability, range, settling).
* Source: ring-like pair inp/inn, 0..vring (0.6 V at the fast corners, 0.8 V at tt, 1.0 V at slow: the low ends of
* the ring's swing per corner, 0.6-0.7 / 0.8-0.9 / 1.0-1.1 V, where the buffer has the least drive), 3.5 GHz,
* about 40 ps 10-90 % edges (tanh of a sine), each through 2 kohm (a ring stage's output resistance);
* input duty set by the sine's offset; parked at 0 in sleep like the ring, running from en.
* The buffer has its own supply (idd_ua, idd_sleep_ua); vdcc is read through a one-period RC in the bench.
* Load: out drives one sg13g2_inv_2 (a phsel input). en comes through an sg13g2_buf_1.
* Sequence: sleep to 5 ns; wake at 50 % input duty; 49 % at 40 ns; 51 % at 60 ns (stability step);
* 40 % at 80 ns, 60 % at 100 ns (correction range); end 120 ns.
* Prints name = value; prints no overshoot_pct, with the reason, if vdcc moves < 5 mV for the
* 49->51 % step, ends within 150 mV of a rail, or the output duty leaves 48..52 %.
.option method=trap
.option acct
* ring swing vring by corner (low end of the ring's range): 0.6 V at 1.32 V, 0.8 V at 1.2 V, 1.0 V at 1.08 V
.param vsw={vdd > 1.25 ? 0.6 : (vdd > 1.15 ? 0.8 : 1.0)} fin=3.5e9 kedge=2.5
vdd vdd 0 {vdd}
* the buffer has its own supply source, so idd is the buffer's alone
vdut vddd 0 {vdd}
* input duty D: sine offset s = cos(pi D) (a sine is above s for a fraction 0.5 - asin(s)/pi)
vduty dset 0 pwl(0 0.50 40n 0.50 40.01n 0.49 60n 0.49 60.01n 0.51 80n 0.51 80.01n 0.40 100n 0.40 100.01n 0.60)
* the ring is parked at 0 in sleep and starts with en (vrun)
vrun run 0 pwl(0 0 4.9n 0 5n 1)
bsp sp 0 v = v(run)*{vsw}/2*(1 + tanh({kedge}*(sin(2*pi*{fin}*time) - cos(pi*v(dset)))))
bsn sn 0 v = v(run)*{vsw}/2*(1 - tanh({kedge}*(sin(2*pi*{fin}*time) - cos(pi*v(dset)))))
vmp sp sp1 0
vmn sn sn1 0
rsp sp1 inp 2k
rsn sn1 inn 2k
* en from a standard cell, edge at 5 ns
ven enr 0 pwl(0 0 5n 0 5.05n {vdd})
xben en enr vdd 0 sg13g2_buf_1
xdut vddd 0 en inp inn out dcc_buf
xload outl out vdd 0 sg13g2_inv_2
* vdcc seen through a bench-side buffer and a 0.3 ns RC (one carrier period), so that the
* 3.5 GHz ripple does not count as overshoot; the probe does not load the loop
bvdp vdp 0 v = v(xdut.vdcc)
rvdf vdp vdf 1k
cvdf vdf 0 0.3p
* |i(inp)|, |i(inn)| for the input capacitance: C = avg|i| / (2 vsw fin)
vswp vsw 0 {vsw}
babs iabs 0 v = abs(i(vmp))
babn iabn 0 v = abs(i(vmn))
.control
set num_threads=1
save v(out) v(vdf) v(xdut.vdcc) v(xdut.n1) i(vdut) v(iabs) v(iabn) v(vdd) v(vsw)
tran 5p 120n
let vddv = v(vdd)[0]
let vh = vddv/2
let vdcc = v(xdut.vdcc)
let ok = 1
* --- duty of out over 8 periods after a time: mean (fall - rise) / period, crossings at VDD/2;
*     no value (-1) unless out toggles every period (8 periods within 2.5 ns of the window start)
let tstarts = vector(5)
let tstarts[0] = 32n
let tstarts[1] = 55n
let tstarts[2] = 75n
let tstarts[3] = 95n
let tstarts[4] = 115n
let duties = vector(5)
let dn1 = vector(5)
let j = 0
while j < 5
  let t0 = tstarts[j]
  let hsum = 0
  let k = 1
  let nok = 1
  while k <= 8
    let tr = -1
    let tf = -1
    meas tran tr when v(out)=$&vh rise=$&k td=$&t0
    meas tran tf when v(out)=$&vh fall=1 td=$&tr
    if tr < 0 | tf < 0
      let nok = 0
    end
    let hsum = hsum + tf - tr
    let k = k + 1
  end
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=$&vh rise=1 td=$&t0
  meas tran tb when v(out)=$&vh rise=9 td=$&t0
  let duties[j] = -1
  if nok = 1 & ta > 0 & tb > 0
    if tb - ta < 2.5n & ta - t0 < 0.5n
      let duties[j] = 100*hsum/(tb - ta)
    end
  end
  let j = j + 1
end
if duties[0] < 0 | duties[1] < 0 | duties[2] < 0 | duties[3] < 0 | duties[4] < 0
  echo dcc: FAIL output does not toggle in a measurement window
  let ok = 0
end
let dd = duties[0]
if dd >= 0
  echo duty_pct = $&dd
end
let dd = duties[1]
if dd >= 0
  echo duty_49_pct = $&dd
end
let dd = duties[2]
if dd >= 0
  echo duty_51_pct = $&dd
end
let dd = duties[3]
if dd >= 0
  echo duty_40_pct = $&dd
end
let dd = duties[4]
if dd >= 0
  echo duty_range_pct = $&dd
end
* --- first-stage output (xdut.n1, inverted: high while inp is low) high-time share at lock, diagnostic
let hs1 = 0
let k = 1
let n1ok = 1
while k <= 8
  let tr = -1
  let tf = -1
  meas tran tr when v(xdut.n1)=$&vh rise=$&k td=32n
  meas tran tf when v(xdut.n1)=$&vh fall=1 td=$&tr
  if tr < 0 | tf < 0
    let n1ok = 0
  end
  let hs1 = hs1 + tf - tr
  let k = k + 1
end
let ta = -1
let tb = -1
meas tran ta when v(xdut.n1)=$&vh rise=1 td=32n
meas tran tb when v(xdut.n1)=$&vh rise=9 td=32n
if n1ok = 1 & ta > 0 & tb > 0 & tb - ta < 2.5n & ta - 32n < 0.5n
  let d1 = 100*hs1/(tb - ta)
  echo stage1_duty_locked_pct = $&d1
end
* --- vdcc levels (means over whole periods) and the 49 -> 51 % step
let v50 = -99
let v49 = -99
let v51 = -99
let v40 = -99
let v60 = -99
meas tran v50 avg v(xdut.vdcc) from=36n to=40n
meas tran v49 avg v(xdut.vdcc) from=56n to=60n
meas tran v51 avg v(xdut.vdcc) from=76n to=80n
meas tran v40 avg v(xdut.vdcc) from=96n to=100n
meas tran v60 avg v(xdut.vdcc) from=116n to=120n
let vmax = -99
let vmin = -99
meas tran vmax max v(vdf) from=60n to=80n
meas tran vmin min v(vdf) from=60n to=80n
echo vdcc_v = $&v50
echo vdcc_49_v = $&v49
echo vdcc_51_v = $&v51
echo vdcc_40_v = $&v40
echo vdcc_60_v = $&v60
if v50 < -50 | v49 < -50 | v51 < -50 | vmax < -50 | vmin < -50
  echo dcc: FAIL vdcc measure did not run
  let ok = 0
else
  let dv = v51 - v49
  let dvmv = dv*1e3
  let hr = vddv - 0.15
  echo vdcc_step_mv = $&dvmv
  if abs(dv) < 0.005
    echo dcc: FAIL vdcc moved under 5 mV for the 49 to 51 % step: dead or railed loop
    let ok = 0
  end
  if v51 < 0.15 | v51 > hr | v49 < 0.15 | v49 > hr | v50 < 0.15 | v50 > hr
    echo dcc: FAIL vdcc within 150 mV of a rail
    let ok = 0
  end
  let vrail = v50
  if vddv - v50 < vrail
    let vrail = vddv - v50
  end
  echo vdcc_rail_margin_v = $&vrail
  if duties[0] < 48 | duties[0] > 52 | duties[1] < 48 | duties[1] > 52 | duties[2] < 48 | duties[2] > 52
    echo dcc: FAIL output duty outside 48..52 %
    let ok = 0
  end
  if ok = 1
    if dv > 0
      let os = 100*(vmax - v51)/dv
    else
      let os = 100*(vmin - v51)/dv
    end
    if os < 0
      let os = 0
    end
    echo overshoot_pct = $&os
  end
end
* --- settling from en: last time vdcc (read through the bench RC) is more than 5 mV from its
*     36-40 ns level, in 5..40 ns; vdcc is parked at 0 in sleep and the bench RC starts there, so the
*     crossing exists even though the buffer lifts vdcc near its working point at wake
if v50 > -50 & duties[0] > 0
  let vdev = abs(v(vdf) - v50)
  let ts = -1
  meas tran ts when vdev=0.005 cross=last from=5n to=40n
  if ts > 5n & ts < 39.9n
    let ts = (ts - 5n)*1e9
    echo settle_ns = $&ts
  else
    echo dcc: settling not measured: vdcc not within 5 mV of its 36-40 ns level in 5..40 ns
  end
end
* --- supply current at lock and in sleep; input capacitance
let ia = 1
let isl = 1
let ic = -1
let icn = -1
meas tran ia avg i(vdut) from=36n to=40n
meas tran isl avg i(vdut) from=3n to=4.8n
meas tran ic avg v(iabs) from=36n to=40n
meas tran icn avg v(iabn) from=36n to=40n
let vswv = v(vsw)[0]
if ia < 1
  let ia = -ia*1e6
  echo idd_ua = $&ia
end
if isl < 1
  let isl = -isl*1e6
  echo idd_sleep_ua = $&isl
end
if ic >= 0 & icn >= 0
  let cin = ic/(2*vswv*3.5e9)*1e15
  let cinn = icn/(2*vswv*3.5e9)*1e15
  echo cin_inp_ff = $&cin
  echo cin_inn_ff = $&cinn
end
.endc
.end
