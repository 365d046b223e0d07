* dcc_wake: the wake of two dcc_buf, as the ring presents it (review findings F5, R6; the carrier's wake)
* Source: a ring-like pair P/N (P = ph_r[k], N = ph_r[k+4]) that behaves as the ring does around a burst:
*   en = 0: the bank holds vring at VSS (long sleep) or lets it decay (tau 12 ns, a short sleep);
*   en = 1: vring rises to vsw (tau 0.5 ns); the ring stays parked (P = 0, N = vring: outp at 0, outn at
*   vring) until run, trun after en, then runs at 3.5 GHz, 50 % crossing duty, about 40 ps edges, from
*   its parked state (P low, N high: no step at run). Each pin through 2 kohm (a ring stage's output).
* Buffer A takes (inp = P, inn = N) as xdcc0..3 do; buffer B the pair swapped, as xdcc4..7.
* Each out drives one phsel input (two sg13g2_inv_2); en comes through an sg13g2_buf_1.
* Sequence: sleep from rest (the long sleep) to 5 ns; burst 1, 5 to 55 ns; sleep of four reference periods
* (9.143 ns); burst 2, 64.143 to 104.143 ns.
* Figures, per buffer (a, b) and burst (1: after the long sleep, 2: after the short one):
*   wake_<x><n>_ns   from en to the end of the last output pulse whose duty is outside 48..52 % or whose
*                    centre is more than 1 deg from its final place (the mean of the burst's last 8 periods)
*   minw_<x><n>_pct  the narrowest high or low pulse of out, in % of a period, from en + 3 ns on
*   duty_<x><n>_pct  the final duty (last 8 periods); phase_<x><n>_deg the final centre against the pair's
* and wake_ns (the worst of the four) and minw_pct (the narrowest of the four).
* The sequence times are fixed; vsw (ring swing), trun (release after en, 2.3 to 4.6 ns by R6), taur and tauf may
* be set with signoff --at.
* A burst where out misses a period after en + 3 ns prints no figure for it and says so.
.option method=trap
.param vlo={vdd > 1.25 ? 0.6 : (vdd > 1.15 ? 0.75 : 0.9)}
.param vsw={vlo} fin=3.5e9 kedge=2.5 trun=2.5n
.param ten1=5n toff1=55n ten2=64.143n
.param taur=0.5n tauf=12n
vdd vdd 0 {vdd}
vdut vddd 0 {vdd}
* vring as the bank sets it; v2 is what the short sleep leaves
.param v2={vsw*exp(-(ten2 - toff1)/tauf)}
bvr vr 0 v = time < {ten1} ? 0 : (time < {toff1} ? {vsw}*(1 - exp(-(time - {ten1})/{taur})) :
+ (time < {ten2} ? {vsw}*exp(-(time - {toff1})/{tauf}) : {vsw} - ({vsw} - {v2})*exp(-(time - {ten2})/{taur})))
* run: 40 ps edges, trun after each en edge, down with en
vrun run 0 pwl(0 0 {ten1+trun} 0 {ten1+trun+40p} 1 {toff1} 1 {toff1+40p} 0 {ten2+trun} 0 {ten2+trun+40p} 1)
* phase origin of each burst at its run edge; the sine starts at its trough (P at 0, N at vring)
bts ts 0 v = time < {toff1} ? {ten1+trun} : {ten2+trun}
bx x 0 v = tanh({kedge}*sin(2*pi*{fin}*(time - v(ts)) - pi/2))
bsp sp 0 v = v(run)*v(vr)/2*(1 + v(x))
bsn sn 0 v = v(run)*v(vr)/2*(1 - v(x)) + (1 - v(run))*v(vr)
rsp sp p 2k
rsn sn n 2k
* trun for the control section (the phase origin of each burst)
vtrun trn 0 {trun}
ven enr 0 pwl(0 0 {ten1} 0 {ten1+50p} {vdd} {toff1} {vdd} {toff1+50p} 0 {ten2} 0 {ten2+50p} {vdd})
xben en enr vdd 0 sg13g2_buf_1
xa vddd 0 en p n outa dcc_buf
xb vddd 0 en n p outb dcc_buf
xla1 la1 outa vdd 0 sg13g2_inv_2
xla2 la2 outa vdd 0 sg13g2_inv_2
xlb1 lb1 outb vdd 0 sg13g2_inv_2
xlb2 lb2 outb vdd 0 sg13g2_inv_2
.control
set num_threads=1
save v(outa) v(outb) v(xa.vdcc) v(xb.vdcc) v(vdd) v(p) v(n) v(run) v(trn)
tran 5p 104.2n
let vh = v(vdd)[0]/2
let tp = 1/3.5e9
let ten = vector(2)
let tend = vector(2)
let trs = vector(2)
let ten[0] = 5n
let ten[1] = 64.143n
let tend[0] = 55n
let tend[1] = 104.143n
let trs[0] = 5n + v(trn)[0]
let trs[1] = 64.143n + v(trn)[0]
let wworst = -1
let mworst = 100
let allok = 1
let bu = 0
while bu < 2
  let xb = 0
  while xb < 2
    if xb = 0
      set onode = outa
      set oname = a
      if bu = 0
        set nw = wake_a1_ns
        set nm = minw_a1_pct
        set nd = duty_a1_pct
        set np = phase_a1_deg
      else
        set nw = wake_a2_ns
        set nm = minw_a2_pct
        set nd = duty_a2_pct
        set np = phase_a2_deg
      end
      * buffer A's high pulse is centred where P is high: T/2 after each rising crossing of the sine
      let tc0 = trs[bu] + tp/2
    else
      set onode = outb
      set oname = b
      if bu = 0
        set nw = wake_b1_ns
        set nm = minw_b1_pct
        set nd = duty_b1_pct
        set np = phase_b1_deg
      else
        set nw = wake_b2_ns
        set nm = minw_b2_pct
        set nd = duty_b2_pct
        set np = phase_b2_deg
      end
      let tc0 = trs[bu]
    end
    let bn = bu + 1
    * --- final place: last 8 periods of the burst
    let tw = tend[bu] - 9*tp
    let hsum = 0
    let csum = 0
    let cref = -999
    let k = 0
    let fok = 1
    while k < 8
      let tr = -1
      let tf = -1
      meas tran tr when v($onode)=$&vh rise=1 td=$&tw
      meas tran tf when v($onode)=$&vh fall=1 td=$&tr
      if tr < 0 | tf < 0
        let fok = 0
        let k = 8
      else
        let hsum = hsum + (tf - tr)/tp
        let c = ((tr + tf)/2 - tc0)/tp*360
        let c = c - 360*floor(c/360)
        if cref < -900
          let cref = c
        end
        let dc = c - cref
        let dc = dc - 360*floor((dc + 180)/360)
        let csum = csum + dc
        let tw = tf
        let k = k + 1
      end
    end
    if fok = 0
      echo dcc_wake: buffer $oname burst $&bn: out does not toggle at the end of the burst, no figures
      let allok = 0
    else
      let dfin = 100*hsum/8
      let cfin = cref + csum/8
      let cfin = cfin - 360*floor(cfin/360)
      echo $nd = $&dfin
      echo $np = $&cfin
      * --- every pulse from en on
      let tw = ten[bu]
      let tlast = ten[bu]
      let minw = 100
      let tprev = -1
      let ok = 1
      let go = 1
      while go = 1
        let tr = -1
        let tf = -1
        meas tran tr when v($onode)=$&vh rise=1 td=$&tw
        if tr > 0
          meas tran tf when v($onode)=$&vh fall=1 td=$&tr
        end
        if tr < 0 | tf < 0
          let go = 0
        else
          if tf > tend[bu] - 9*tp
            let go = 0
          else
            let wh = 100*(tf - tr)/tp
            let c = ((tr + tf)/2 - tc0)/tp*360
            let dc = c - cfin
            let dc = dc - 360*floor((dc + 180)/360)
            if wh < 48 | wh > 52 | abs(dc) > 1
              let tlast = tf
            end
            if tr > ten[bu] + 3n
              if wh < minw
                let minw = wh
              end
              * the low pulse before this one, and a missed period
              if tprev > 0
                let wl = 100*(tr - tprev)/tp
                if wl < minw
                  let minw = wl
                end
              end
              if tr - tw > 1.5*tp & tw > ten[bu] + 3n
                let ok = 0
              end
            end
            let tprev = tf
            let tw = tf
          end
        end
      end
      if ok = 0
        echo dcc_wake: buffer $oname burst $&bn: out misses a period after en + 3 ns
        let allok = 0
      end
      let wn = (tlast - ten[bu])*1e9
      echo $nw = $&wn
      echo $nm = $&minw
      if wn > wworst
        let wworst = wn
      end
      if minw < mworst
        let mworst = minw
      end
    end
    let xb = xb + 1
  end
  let bu = bu + 1
end
if allok = 1
  echo wake_ns = $&wworst
  echo minw_pct = $&mworst
else
  echo dcc_wake: no wake_ns or minw_pct: a buffer missed periods or stopped (see above)
end
.endc
.end
