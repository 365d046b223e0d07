* dcc: duty-cycle-correction loop of one dcc_buf (review finding R9: stability, range, settling)
* Source: a ring-like pair inp/inn swinging 0..vsw, 3.5 GHz, about 40 ps 10-90 % edges (tanh of a sine),
* each through 2 kohm (a ring stage's output resistance); the input duty is set by the sine's offset,
* so it is the duty of the pair's crossings. The pair is parked at 0 in sleep, like the ring, and runs from en.
* The run is made twice in one session, at the low and at the high end of the ring's swing at this corner:
*   fast corners (1.32 V): 0.60 and 0.75 V; typical (1.2 V): 0.75 and 0.95 V; slow corners (1.08 V): 0.90 V
*   and the supply (the ring's swing at its carrier code, widened on both sides).
* Load: out drives one phsel input of two sg13g2_inv_2 gates (7.4 um of gate, the reworked selector). en comes through an sg13g2_buf_1.
* Sequence: sleep to 5 ns; wake at 50 % input duty; 49 % at 40 ns; 51 % at 60 ns (the stability step);
* 40 % at 80 ns, 60 % at 100 ns (correction range); end 120 ns.
* Figures (name = value): overshoot_pct, the worse of the two swings, is printed only if both runs pass.
* A run fails, and the bench prints no overshoot_pct but the reason, if the output stops toggling in a
* measurement window, if vdcc moves under 5 mV for the 49 to 51 % step, if vdcc ends within 150 mV of a
* rail, or if the output duty leaves 48..52 % at 50, 49 or 51 % input.
* vdcc is read through a one-period RC (bench side, does not load the loop) so that the 3.5 GHz ripple does
* not count as overshoot. The buffer has its own supply source (idd_ua, idd_sleep_ua).
.option method=trap
.param vlo={vdd > 1.25 ? 0.6 : (vdd > 1.15 ? 0.75 : 0.9)}
.param vhi={vdd > 1.25 ? 0.75 : (vdd > 1.15 ? 0.95 : vdd)}
.param vsw={vlo} fin=3.5e9 kedge=2.5
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
* input duty D: sine offset s = cos(pi D) (a sine is above s for a fraction 0.5 - asin(s)/pi)
vduty dset 0 pwl(0 0.50 40n 0.50 40.01n 0.49 60n 0.49 60.01n 0.51 80n 0.51 80.01n 0.40 100n 0.40 100.01n 0.60)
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
xload2 outl2 out vdd 0 sg13g2_inv_2
bvdp vdp 0 v = v(xdut.vdcc)
rvdf vdp vdf 1k
cvdf vdf 0 0.3p
* |i(inp)|, |i(inn)| for the input capacitance: C = avg|i| / (2 vsw fin)
vswp vswn 0 {vsw}
babs iabs 0 v = abs(i(vmp))
babn iabn 0 v = abs(i(vmn))
.control
set num_threads=1
save v(out) v(vdf) v(xdut.vdcc) i(vdut) v(iabs) v(iabn) v(vdd) v(vswn)
let vddv = 0
let osw = vector(2)
let okv = vector(2)
let rn = 0
while rn < 2
  if rn = 1
    * second run: the high end of the swing
    let vhiv = 0.75
    if vddv > 1.25
      let vhiv = 0.75
    else
      if vddv > 1.15
        let vhiv = 0.95
      else
        let vhiv = vddv
      end
    end
    alterparam vsw = $&vhiv
    reset
  end
  tran 5p 120n
  let vddv = v(vdd)[0]
  let vh = vddv/2
  let vswv = v(vswn)[0]
  if rn = 0
    echo dcc: run 1, low end of the swing, vsw = $&vswv V
  else
    echo dcc: run 2, high end of the swing, vsw = $&vswv V
  end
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
    echo duty_60_pct = $&dd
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
  let os = -1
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
    if abs(dv) >= 0.005
      if dv > 0
        let os = 100*(vmax - v51)/dv
      else
        let os = 100*(vmin - v51)/dv
      end
      if os < 0
        let os = 0
      end
    end
  end
  * --- DC loop gain from the correction range: a 20 % input step (40 -> 60 %) moves the output by
  *     20 % / (1 + loop gain), if vdcc stays off the rails at both ends
  if duties[3] > 0 & duties[4] > 0 & v40 > 0.05 & v60 < vddv - 0.05 & v40 > -50 & v60 > -50
    let ddo = duties[4] - duties[3]
    if ddo > 0.01
      let lg = 20/ddo - 1
      echo loop_gain = $&lg
    else
      echo dcc: loop gain not measured: output duty moved under 0.01 % for the 40 to 60 % step
    end
  else
    echo dcc: loop gain not measured: vdcc at a rail or no output at 40 or 60 %
  end
  * --- settling from en: the end of the last 8-period window after 6 ns whose output duty is more than
  *     1 % off its 32 ns value (1 % of duty moves a rising edge by 0.5 % of a period, 1.8 degrees)
  if duties[0] > 0
    let tw = 6n
    let tlast = -1
    let wok = 1
    while tw < 31n
      let ta = -1
      let tb = -1
      meas tran ta when v(out)=$&vh rise=1 td=$&tw
      meas tran tb when v(out)=$&vh rise=9 td=$&tw
      if ta > 0 & tb > 0 & tb - ta < 2.5n
        let hsum = 0
        let k = 1
        while k <= 8
          let tr = -1
          let tf = -1
          meas tran tr when v(out)=$&vh rise=$&k td=$&tw
          meas tran tf when v(out)=$&vh fall=1 td=$&tr
          let hsum = hsum + tf - tr
          let k = k + 1
        end
        let dw = 100*hsum/(tb - ta)
        if abs(dw - duties[0]) > 1
          let tlast = tb
        end
      else
        let tlast = tw + 2.3n
      end
      let tw = tw + 2.3n
    end
    if tlast > 0
      let ts = (tlast - 5n)*1e9
    else
      let ts = 1
    end
    echo settle_ns = $&ts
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
  let osw[rn] = os
  let okv[rn] = ok
  if ok = 1
    echo overshoot_run_pct = $&os
  else
    echo dcc: run failed, no overshoot figure for this swing
  end
  let rn = rn + 1
end
if okv[0] = 1 & okv[1] = 1
  let osm = osw[0]
  if osw[1] > osm
    let osm = osw[1]
  end
  echo overshoot_pct = $&osm
else
  echo dcc: FAIL at one end of the swing, no overshoot_pct
end
.endc
.end
