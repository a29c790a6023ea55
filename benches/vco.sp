vco: kagero-clk oscillator, 16 bands x 9 control voltages

* KLU: 30 % faster than sparse, figures within 0.05 MHz
.option method=trap klu
.csparam vddp = {vdd}

* SUPPLIES
* ring and c2d on their own sources, for i_ring_ma and i_c2d_ma
Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Vc2d vddc 0 {vdd}

* BIAS, C2D AND RING
* bias awake; c2d's v50 from ladder tap t8
Vpd pd 0 0
Xbias pd nbias pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias

Xc2d vctrl t8 nbias ap an vddc 0 c2d
Xring ap an b0 b1 b2 b3 nbias rp rn vddr 0 ring_core

* LOAD ESTIMATE
* div2 and outbuf inputs, ~5 fF a side; goes when the bench holds them
Crp rp 0 5f
Crn rn 0 5f

* start-up kick off the balanced DC point
Ikick 0 rp PULSE(0 50u 0.1n 0.1n 0.1n 0.3n)

* BAND BITS
* each bit 0 or vdd, set by the control section (alter: a source's value needs no new netlist)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* STEP TIMING AND VCTRL
* (0.25 + j/16) vdd, j = 0..8, each step j from c_j: a settle (note 014), then a window for one period;
* the step times are set by the control section for each band (pb: nominal band period at v50, tt,
* 990 -> 290 MHz, linear in 1/f); a 0.1 ns ramp between steps. The points are altered into the source,
* not set by .param and reset: a reset expands the netlist again (0.38 s a band at tt, 2026-12-21)
Vctrl vctrl 0 PWL(0 0 1n 0)

.control
set num_threads=1
set us = _j
* band bits of band 0..15
compose bt0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose bt1 values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1
compose bt2 values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose bt3 values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1
let ft = vector(144)
* period guards g_j
* g_j: 1.1 x the longest period/pb over tt, ss_hot, ff_cold
compose gj values 1.79 1.73 1.64 1.54 1.44 1.35 1.25 1.16 1.07
* ring current, c2d current (mA), vdd
let res = vector(3)
* points missing inside their step
let nbad = 0
* bands run again: a window or the time step too short
let nre = 0
* periods of this band and of the band after (one step slower)
let tc = vector(9)
let tp = vector(9)
let pbn = 0
* only what the measures read
save v(rp) v(rn) i(vring) i(vc2d)
* slowest band first: each band's step and windows from the band after
foreach bb 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let x0 = bt0[$bb]
  let x1 = bt1[$bb]
  let x2 = bt2[$bb]
  let x3 = bt3[$bb]
  let pbv = 1e-9*(1/0.99 + $bb*(1/0.29 - 1/0.99)/15)
  let tstv = 2e-9 + 3*pbv
  * SETTLE
  * j >= 1: 2.5 ns + 1.5 pb after the step (note 014); 1.5 ns more at j = 1
  * (c2d's fast tail, ~0.8 ns) and j = 6..8 (its slow tail, ~6 ns: note 285);
  * j = 0 from the operating point: 1 ns + 1.5 pb
  let setv = 0*vector(9) + 2.5e-9 + 1.5*pbv
  let setv[0] = 1e-9 + 1.5*pbv
  let setv[1] = 4e-9 + 1.5*pbv
  let setv[6] = 4e-9 + 1.5*pbv
  let setv[7] = 4e-9 + 1.5*pbv
  let setv[8] = 4e-9 + 1.5*pbv
  * WINDOWS
  * one period, crossing 1 to crossing 3 of v(rp) - v(rn): 1.5 periods
  * static: at up to g_j pb
  * from band 14, j < 8: at 1.05 x the band after's period (a band is
  * never slower than the one after), at most static
  * j = 8 static: its 3rd crossing inside the run, no measure fails
  let wst = 1.5*gj*pbv
  let win = wst
  if vecmin(tp) > 0
    let m = 0
    while m < 8
      let win[m] = min(wst[m], 1.5*1.05*tp[m])
      let m = m + 1
    end
  end
  * TIME STEP
  * pb/105: 51-58 steps a cycle at the fastest point at ff_cold, 72-100 at tt
  * and ss_hot; from band 14 the larger of it and the band after's shortest
  * period over 55 x 1.03 x the law's band ratio (>= 50 steps a cycle with
  * one bank step stuck, figures within 0.08 %)
  let tmaxv = pbv/105
  if vecmin(tp) > 0
    let tmaxv = max(tmaxv, vecmin(tp)/(55*1.03*pbn/pbv))
  end
  let vbit = x0*vddp
  alter @Vb0[dc] = $&vbit
  let vbit = x1*vddp
  alter @Vb1[dc] = $&vbit
  let vbit = x2*vddp
  alter @Vb2[dc] = $&vbit
  let vbit = x3*vddp
  alter @Vb3[dc] = $&vbit
  * RUN
  * again with static windows after a missed point, or a shorter step
  * where a period came under 50 steps
  let pass = 0
  while pass < 3
    * step starts c_j
    let cj = vector(10)
    let cj[0] = tstv
    let m = 0
    while m < 9
      let wv = 0.1e-9 + setv[m] + win[m]
      let cj[m+1] = cj[m] + wv
      let m = m + 1
    end
    let tstopv = cj[9]
    * vctrl: (0.25 + j/16) vdd from c_j (j >= 1: a 0.1 ns ramp ending at c_j)
    let pw = vector(34)
    let pw[0] = 0
    let pw[1] = 0.25*vddp
    let m = 1
    while m < 9
      let pw[4*m-2] = cj[m] - 0.1e-9
      let pw[4*m-1] = (0.25 + (m - 1)/16)*vddp
      let pw[4*m] = cj[m]
      let pw[4*m+1] = (0.25 + m/16)*vddp
      let m = m + 1
    end
    alter @Vctrl[pwl] = pw
    tran $&tmaxv $&tstopv 0 $&tmaxv
    let nmiss = 0
    foreach jj 0 1 2 3 4 5 6 7 8
      let tdv = cj[$jj] + setv[$jj]
      let tev = cj[$jj+1]
      let ta = 0
      let tb = 0
      meas tran ta when v(rp)=v(rn) cross=1 td=$&tdv
      meas tran tb when v(rp)=v(rn) cross=3 td=$&tdv
      * a 3rd crossing past the step's end: slow ring
      if (ta > 0) & (tb > ta) & (tb < tev)
        let tc[$jj] = tb - ta
      else
        let tc[$jj] = 0
        let nmiss = nmiss + 1
      end
      if ($bb = 0) & ($jj = 4)
        meas tran iav avg i(vring) from=$&ta to=$&tb
        meas tran icv avg i(vc2d) from=$&ta to=$&tb
        let res[0] = -iav*1e3
        let res[1] = -icv*1e3
        let res[2] = vddp
      end
    end
    let pass = pass + 1
    let again = 0
    if (nmiss > 0) & (vecmax(wst - win) > 0)
      let win = wst
      let again = 1
    end
    if (nmiss = 0) & (vecmin(tc) < 50*tmaxv)
      let tmaxv = vecmin(tc)/55
      let again = 1
    end
    if again = 0
      break
    end
    let nre = nre + 1
  end
  foreach jj 0 1 2 3 4 5 6 7 8
    let fv = 0
    if tc[$jj] > 0
      let fv = 1/tc[$jj]/1e6
    else
      let nbad = nbad + 1
    end
    let ft[$bb*9+$jj] = fv
  end
  let tp = tc
  let pbn = pbv
end
* TABLE
foreach bb 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach jj 0 1 2 3 4 5 6 7 8
    let fv = ft[$bb*9+$jj]
    echo "f_b$bb$us$jj = $&fv"
  end
end

let iring = res[0]
let ic2d = res[1]
let vddv = res[2]
* FIGURES
* point (b, j) at index 9b + j
let f_low_mhz = ft[15*9+0]
let f_high_mhz = ft[0*9+8]
let mid_low_mhz = ft[15*9+2]
let mid_high_mhz = ft[0*9+6]
let overlap_min_pct = 1e3
let mid_overlap_min_pct = 1e3
let band_step_min_pct = 1e3
let fbest = 1e9
let kvco_800_mhz_v = 0
let band_800 = -1
let v800_vdd = 0
let k = 0
while k < 15
  * overlap as a share of the faster band's range
  let fa = vector(9)
  let fs = vector(9)
  let m = 0
  while m < 9
    let fa[m] = ft[9*k+m]
    let fs[m] = ft[9*(k+1)+m]
    let m = m + 1
  end
  let ov = (vecmax(fs) - vecmin(fa))/(vecmax(fa) - vecmin(fa))*100
  if ov < overlap_min_pct
    let overlap_min_pct = ov
  end
  let fam = vector(5)
  let fsm = vector(5)
  let m = 0
  while m < 5
    let fam[m] = ft[9*k+2+m]
    let fsm[m] = ft[9*(k+1)+2+m]
    let m = m + 1
  end
  let ovm = (vecmax(fsm) - vecmin(fam))/(vecmax(fam) - vecmin(fam))*100
  if ovm < mid_overlap_min_pct
    let mid_overlap_min_pct = ovm
  end
  let st = (ft[9*k+4] - ft[9*(k+1)+4])/ft[9*k+4]*100
  if st < band_step_min_pct
    let band_step_min_pct = st
  end
  let k = k + 1
end
* 800 MHz: band nearest v50, gain and control voltage
let k = 0
while k < 16
  if (ft[9*k+2] <= 800) & (ft[9*k+6] >= 800)
    let dv = abs(ft[9*k+4] - 800)
    if dv < fbest
      let fbest = dv
      let band_800 = k
      let m = 2
      while m < 6
        if (ft[9*k+m] <= 800) & (ft[9*k+m+1] >= 800)
          let kvco_800_mhz_v = (ft[9*k+m+1] - ft[9*k+m])/(0.0625*vddv)
          let v800_vdd = 0.25 + 0.0625*(m + (800 - ft[9*k+m])/(ft[9*k+m+1] - ft[9*k+m]))
        end
        let m = m + 1
      end
    end
  end
  let k = k + 1
end
* an unmeasured point fails every row
if nbad > 0
  let f_low_mhz = 1e4
  let f_high_mhz = 0
  let mid_low_mhz = 1e4
  let mid_high_mhz = 0
  let overlap_min_pct = -100
  let mid_overlap_min_pct = -100
  let band_step_min_pct = -100
end
echo "bad_points = $&nbad"
echo "band_reruns = $&nre"
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "mid_low_mhz = $&mid_low_mhz"
echo "mid_high_mhz = $&mid_high_mhz"
echo "mid_overlap_min_pct = $&mid_overlap_min_pct"
echo "band_step_min_pct = $&band_step_min_pct"
echo "band_800 = $&band_800"
echo "kvco_800_mhz_v = $&kvco_800_mhz_v"
echo "v800_vdd = $&v800_vdd"
echo "i_ring_ma = $&iring"
echo "i_c2d_ma = $&ic2d"
.endc
.end
