pfdcp: detector and pump (pfd + cp + bias), vctrl forced: net pump charge per reference cycle against phase
* Ideal 50 MHz CMOS ref and fb into the pfd (50 ps edges, 50 % duty); fb's rising edge comes td after ref's
* (td > 0: the reference leads and the pump should raise vctrl). vctrl and C1's plate are one forced node;
* the pump's output is that source's current. The filter R (lpf) sits alone across 1 V for its kit value.
* Points: vctrl = 0.25, 0.375, 0.5, 0.625, 0.75 vdd x codes 4, 8, 15 (15 points).
* Prints:
*   spe_max_ps        largest |phase of zero net charge| over the 15 points. Each point: the charge of the
*                     first reference cycle after the operating point (from it, 2 ns before the ref edge, to
*                     19 ns after the edge) at td = 0, then at 60 ps on the side where a rising
*                     characteristic would cross (+60 ps when q(0) < 0), then -60 ps, then +-150 ps, each
*                     only while no crossing has been found; the crossing is interpolated on the segment
*                     whose ends differ in sign; with none inside +-150 ps it prints 150 (the sweep's
*                     edge, a failing value)
*   gain_sign         +1 when the charge rises with reference lead on every segment measured, else -1
*   dead_zone_ps      code 8, v50: the line through the charges at phi0 + 5 and + 10 ps and the line through
*                     phi0 - 5 and - 10 ps each cross zero; the span between the crossings is the phase the
*                     pump loses near lock (0 for a straight characteristic). A side whose slope is under 1/4
*                     of Icp prints 20 (the probes' span: no charge near lock)
*   mismatch_max_pct  200 |Iup - Idn| / (Iup + Idn), static currents with the pfd holding up or dn high
*   leak_max_na       |vctrl current| with cp_en = 0, code 15: pfd at rest (5 vctrl points), pfd holding up
*                     or dn (0.25 and 0.75 vdd). Each state is held by .ic: a dc sweep let the pfd's latches
*                     wander into states it cannot hold (up and dn both high) and read 4.7 uA at ff_cold
*   i_cp_ua           Icp at code 8, v50 (mean of the static up and dn currents); rfilt_kohm (kit value of
*                     lpf's R at the corner); icpr_vdd = Icp R / vdd
* Static states: .ic holds the pfd's flip-flop outputs (qu, qd) for the operating point, then releases them;
* with ref = fb = 0 both latched states are stable, so the first point of a 2 ps transient is the dc current.
* Charge: Cq integrates a copy of the vctrl current with the simulator's own integration rule (a trapezoid
* sum over saved points is off by up to ~0.7 fC wherever the simulator took backward-Euler steps, note 070);
* Rq gives qn a dc path (10 us), its loss added back as the integral of v(qn)/Rq (vector arithmetic, not meas,
* whose result lines would print as figures). One phase per transient: a cycle's charge leaks 4-13 % into
* the next (note 071). Between points only source values change (alter); a reset (re-parse, ~2.5 s) only
* where the .ic state changes. Run time: about 2 min of one core (signoff sim, tt, 2026-12-20).
.param su=0 sd=0
Vdd vdd 0 {vdd}
* bias block (pd = 0): nbias, pbias, ladder taps t0..t16, vlo, vhi
Vpd pd 0 0
XB pd nb pb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias
* pump code (set per point by alter) and enable
Vi3 i3 0 {vdd}
Vi2 i2 0 0
Vi1 i1 0 0
Vi0 i0 0 0
Ven en 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
Vfb fb 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
XP ref fb up upb dn dnb wide vdd 0 pfd
XCP up upb dn dnb i0 i1 i2 i3 en 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vlo vhi nb pb vc vc vclo vchi vdd 0 cp
* vctrl (and C1's plate) forced; its current is the pump's output
Vvc vc 0 {0.5*vdd}
Fq 0 qn Vvc 1
Cq qn 0 1p
Rq qn 0 1e7
* the pfd's flip-flop outputs for the operating point: su, sd = 1 hold up, dn high (0, 0 = at rest)
.ic v(xp.qu)={su*vdd} v(xp.xffu.qb)={(1-su)*vdd} v(xp.qd)={sd*vdd} v(xp.xffd.qb)={(1-sd)*vdd}
* the filter resistor from the kit at this corner: 1 V across lpf's R
XL rt rb 0 lpf
Vrt rt 0 1
Vrb rb 0 0
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 method=trap
.control
set num_threads=1
op
let vd = v(vdd)
set vdv = "$&vd"
let rf = 1/abs(i(Vrt))
set rfv = "$&rf"
set mm = 0
set lk = 0
set spe = 0
set gs = 1
set iul = ( )
* ---- static up current (and leakage with cp_en = 0, code 15 at the range ends) ----
alterparam su = 1
alterparam sd = 0
reset
foreach cd 4 8 15
  let b3 = floor($cd/8)
  let b2 = floor(($cd - 8*b3)/4)
  let b1 = floor(($cd - 8*b3 - 4*b2)/2)
  let b0 = $cd - 8*b3 - 4*b2 - 2*b1
  let v3 = b3*$vdv
  let v2 = b2*$vdv
  let v1 = b1*$vdv
  let v0 = b0*$vdv
  alter Vi3 dc = $&v3
  alter Vi2 dc = $&v2
  alter Vi1 dc = $&v1
  alter Vi0 dc = $&v0
  foreach vv 0.25 0.375 0.5 0.625 0.75
    let vc = $vv*$vdv
    alter Vvc dc = $&vc
    tran 1p 2p
    let iv = i(Vvc)[0]
    set iul = ( $iul "$&iv" )
    if $cd = 15
      if $vv ne 0.375
        if $vv ne 0.5
          if $vv ne 0.625
            alter Ven dc = 0
            tran 1p 2p
            let l = abs(i(Vvc)[0])*1e9
            if l > $lk
              set lk = "$&l"
            end
            alter Ven dc = $vdv
          end
        end
      end
    end
  end
end
echo "dbg iup $iul"
* ---- static down current (and leakage as above); mismatch against the up current of the same point ----
alterparam su = 0
alterparam sd = 1
reset
set ix = 0
foreach cd 4 8 15
  let b3 = floor($cd/8)
  let b2 = floor(($cd - 8*b3)/4)
  let b1 = floor(($cd - 8*b3 - 4*b2)/2)
  let b0 = $cd - 8*b3 - 4*b2 - 2*b1
  let v3 = b3*$vdv
  let v2 = b2*$vdv
  let v1 = b1*$vdv
  let v0 = b0*$vdv
  alter Vi3 dc = $&v3
  alter Vi2 dc = $&v2
  alter Vi1 dc = $&v1
  alter Vi0 dc = $&v0
  foreach vv 0.25 0.375 0.5 0.625 0.75
    let ixn = $ix + 1
    set ix = "$&ixn"
    let vc = $vv*$vdv
    alter Vvc dc = $&vc
    tran 1p 2p
    let idn = -i(Vvc)[0]
    let iup = $iul[$ix]
    let m = 200*abs(iup - idn)/(iup + idn)
    echo "dbg static code $cd vc $vv iup_ua $&iup idn_ua $&idn mismatch_pct $&m"
    if m > $mm
      set mm = "$&m"
    end
    if $cd = 8
      if $vv = 0.5
        let i8 = (iup + idn)/2
        set icp8 = "$&i8"
      end
    end
    if $cd = 15
      if $vv ne 0.375
        if $vv ne 0.5
          if $vv ne 0.625
            alter Ven dc = 0
            tran 1p 2p
            let l = abs(i(Vvc)[0])*1e9
            if l > $lk
              set lk = "$&l"
            end
            alter Ven dc = $vdv
          end
        end
      end
    end
  end
end
* ---- pfd at rest: leakage with cp_en = 0 (code 15), then the charge of one cycle ----
alterparam su = 0
alterparam sd = 0
reset
let icq = $icp8*1e3
set icpq = "$&icq"
foreach cd 4 8 15
  let b3 = floor($cd/8)
  let b2 = floor(($cd - 8*b3)/4)
  let b1 = floor(($cd - 8*b3 - 4*b2)/2)
  let b0 = $cd - 8*b3 - 4*b2 - 2*b1
  let v3 = b3*$vdv
  let v2 = b2*$vdv
  let v1 = b1*$vdv
  let v0 = b0*$vdv
  alter Vi3 dc = $&v3
  alter Vi2 dc = $&v2
  alter Vi1 dc = $&v1
  alter Vi0 dc = $&v0
  alter Ven dc = $vdv
  foreach vv 0.25 0.375 0.5 0.625 0.75
    let vc = $vv*$vdv
    alter Vvc dc = $&vc
    if $cd = 15
      * leakage with cp_en = 0, the pfd held at rest
      alter Ven dc = 0
      tran 1p 2p
      let l = abs(i(Vvc)[0])*1e9
      if l > $lk
        set lk = "$&l"
      end
      alter Ven dc = $vdv
    end
    * charge of one cycle (fC) at td = 0, then at 60 ps on the side where a rising characteristic crosses
    * (td = +60 ps when q(0) < 0), then at -60 ps on the other side, then at +-150 ps, each only if no
    * crossing has been found yet
    let tds = 2e-9
    alter @Vfb[pulse] = [ 0 $vdv $&tds 50p 50p 9.95n 20n ]
    tran 1n 21n 0 1n
    let vq = v(qn)
    let vi = integ(vq)
    let q = (1e-12*(vq[length(vq)-1] - vq[0]) + vi[length(vi)-1]/1e7)*1e15
    set q0 = "$&q"
    set z = 150
    set zf = 0
    set t1 = 60
    set t2 = -60
    if q > 0
      set t1 = -60
      set t2 = 60
    end
    foreach td $t1 $t2
      if $zf = 0
        let tds = ($td)*1e-12 + 2e-9
        alter @Vfb[pulse] = [ 0 $vdv $&tds 50p 50p 9.95n 20n ]
        tran 1n 21n 0 1n
        let vq = v(qn)
        let vi = integ(vq)
        let q = (1e-12*(vq[length(vq)-1] - vq[0]) + vi[length(vi)-1]/1e7)*1e15
        let sl = (q - ($q0))/($td)
        echo "dbg charge code $cd vc $vv q0_fC $q0 q_fC $&q at_ps $td slope_fC_per_ps $&sl icp8_fC_per_ps $icpq"
        if sl <= 0
          set gs = -1
        end
        if $td > 0
          set qp = "$&q"
        else
          set qm = "$&q"
        end
        if ($q0)*q <= 0
          let zz = ($td)*($q0)/(($q0) - q)
          set z = "$&zz"
          set zf = 1
        end
      end
    end
    if $zf = 0
      foreach td 150 -150
        let tds = ($td)*1e-12 + 2e-9
        alter @Vfb[pulse] = [ 0 $vdv $&tds 50p 50p 9.95n 20n ]
        tran 1n 21n 0 1n
        let vq = v(qn)
        let vi = integ(vq)
        let q = (1e-12*(vq[length(vq)-1] - vq[0]) + vi[length(vi)-1]/1e7)*1e15
        echo "dbg charge code $cd vc $vv q_fC $&q at_ps $td"
        if $td > 0
          if ($qp)*q <= 0
            let zz = 60 + 90*($qp)/(($qp) - q)
            set z = "$&zz"
          end
        else
          if ($qm)*q <= 0
            let zz = -60 - 90*($qm)/(($qm) - q)
            set z = "$&zz"
          end
        end
      end
    end
    echo "dbg crossing code $cd vc $vv phi0_ps $z"
    let za = abs($z)
    if za > $spe
      set spe = "$&za"
    end
    if $cd = 8
      if $vv = 0.5
        set phi0 = "$z"
      end
    end
  end
end
alter @Vfb[pulse] = [ 0 $vdv 2n 50p 50p 9.95n 20n ]
echo "spe_max_ps = $spe"
echo "gain_sign = $gs"
* ---- dead zone at code 8, v50: one cycle each at phi0 + 5, + 10, - 5, - 10 ps ----
alter Vi3 dc = $vdv
alter Vi2 dc = 0
alter Vi1 dc = 0
alter Vi0 dc = 0
let vc = 0.5*$vdv
alter Vvc dc = $&vc
set a = 5
set ql = ( )
foreach k 1 2 -1 -2
  let tds = (($phi0) + ($k)*($a))*1e-12 + 2e-9
  alter @Vfb[pulse] = [ 0 $vdv $&tds 50p 50p 9.95n 20n ]
  tran 0.5n 21n 0 0.5n
  let vq = v(qn)
  let vi = integ(vq)
  let q = (1e-12*(vq[length(vq)-1] - vq[0]) + vi[length(vi)-1]/1e7)*1e15
  set ql = ( $ql "$&q" )
end
let qr1 = $ql[1]
let qr2 = $ql[2]
let ql1 = $ql[3]
let ql2 = $ql[4]
let sr = (qr2 - qr1)/$a
let sl = (ql1 - ql2)/$a
let smin = 0.25*$icpq
if sr < smin
  let dz = 4*$a
else
  if sl < smin
    let dz = 4*$a
  else
    let xr = $a - qr1/sr
    let xl = -$a - ql1/sl
    let dz = xr - xl
    echo "dbg dead zone crossings of the two lines (ps from phi0) $&xr $&xl"
    if dz < 0
      let dz = 0
    end
  end
end
echo "dbg dead zone q_fC at phi0+5 $&qr1 +10 $&qr2 -5 $&ql1 -10 $&ql2 slopes_fC_per_ps $&sr $&sl"
echo "dead_zone_ps = $&dz"
let rk = $rfv/1000
let icpr = $icp8*$rfv/$vdv
let i8u = $icp8*1e6
echo "mismatch_max_pct = $mm"
echo "leak_max_na = $lk"
echo "i_cp_ua = $&i8u"
echo "rfilt_kohm = $&rk"
echo "icpr_vdd = $&icpr"
.endc
.end
