pump: pump currents by code, leakage and repeated pulses (pfd + cp + bias, lpf)
.param su=1 sd=0
Vdd vdd 0 {vdd}

* BIAS
Vpd pd 0 0
XB pd nb pb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias

* PUMP CODE AND ENABLE
Vi3 i3 0 {vdd}
Vi2 i2 0 0
Vi1 i1 0 0
Vi0 i0 0 0
Ven en 0 {vdd}

* CLOCKS
* ideal edges through 1 kOhm into two inverters (a pcount-like output stage): real edges and source
* impedance at the pfd; ref and fb drivers identical
.subckt clkdrv a y vdd vss
Rs a ai 1k
XM1 b ai vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM2 b ai vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XM3 y b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM4 y b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
Vref refs 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
Vfb fbs 0 PULSE(0 {vdd} 2n 50p 50p 9.95n 20n)
XDr refs ref vdd 0 clkdrv
* the repeated-pulse case's feedback (Vsel = 1): one phase a cycle, listed in its section below
Vfbw fbw 0 PWL(0 0
+ 2n 0 2.05n 1 12n 1 12.05n 0
+ 24n 0 24.05n 1 34n 1 34.05n 0
+ 44n 0 44.05n 1 54n 1 54.05n 0
+ 63n 0 63.05n 1 73n 1 73.05n 0
+ 82.5n 0 82.55n 1 92.5n 1 92.55n 0
+ 102.2n 0 102.25n 1 112.2n 1 112.25n 0
+ 122.1n 0 122.15n 1 132.1n 1 132.15n 0
+ 141.9n 0 141.95n 1 151.9n 1 151.95n 0
+ 161.8n 0 161.85n 1 171.8n 1 171.85n 0
+ 181.5n 0 181.55n 1 191.5n 1 191.55n 0
+ 201n 0 201.05n 1 211n 1 211.05n 0
+ 220n 0 220.05n 1 230n 1 230.05n 0
+ 240n 0 240.05n 1 250n 1 250.05n 0
+ 262.1n 0 262.15n 1 272.1n 1 272.15n 0)
Vsel sel 0 0
Bfb fbm 0 V = v(sel) > 0.5 ? {vdd}*v(fbw) : v(fbs)
XDf fbm fb vdd 0 clkdrv

* DETECTOR AND PUMP
XP ref fb up upb dn dnb wide vdd 0 pfd
XCP up upb dn dnb i0 i1 i2 i3 en 0 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 vlo vhi nb pb vp vzp vclo vchi vdd 0 cp

* VCTRL
* Vm and Vmz carry the pump's currents into vctrl and C1's plate; Vvc forces both through Rf and Rfz
* (1 mOhm), or, with Rf at 10 MOhm and Rfz open, leaves them to the filter XLf (repeated-pulse case)
Vm vp vc 0
Vmz vzp vcz 0
Rf vc vf 1e-3
Rfz vcz vf 1e-3
Vvc vf 0 {0.5*vdd}
XLf vc vcz 0 lpf

* CHARGE METER
* Cq integrates a copy of the pump current by the simulator's own rule; Rq's loss added back
Fq 0 qn Vm 1
Cq qn 0 1p
Rq qn 0 1e7

* pfd flip-flops held for the operating point: su, sd = 1 hold up, dn high
.ic v(xp.qu)={su*vdd} v(xp.xffu.qb)={(1-su)*vdd} v(xp.qd)={sd*vdd} v(xp.xffd.qb)={(1-sd)*vdd}

* pfd_wide's seen latch and sampling flop held as in lock (seen = 0, master = 0): both states hold at
* dc, and seen = 1 left the master to flip at the first reference edge (note 265)
.ic v(xp.seen)=0 v(xp.xsmp.m)=0

* FILTER R OF THE KIT
XL rt rb 0 lpf
Vrt rt 0 1
Vrb rb 0 0
* KLU; gmin stepping at once, in 30x steps: Newton from zero never converges on the pump (a point took
* 540 iterations at tt and 1470 at ff_cold, 450 and 620 with these; currents alike to 9 digits)
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=trap klu noopiter gminfactor=30
* the vectors the control section reads (again after each 'delete all', which drops them too)
.save v(vdd) i(Vrt) i(Vm) i(Vmz) v(qn) v(vc)
.control
set num_threads=1
set mm = 0
set lk = 0
set iul = ( )
set q15 = ( )

* ---- STATIC UP CURRENT, LEAKAGE WITH UP HELD ----
* each static point is a transient's first time point: the operating point with the flip-flops held
stop after 1
tran 1p 2p
let vd = v(vdd)
set vdv = "$&vd"
let rf = 1/abs(i(Vrt))
set rfv = "$&rf"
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
    let iv = i(Vm)
    set iul = ( $iul "$&iv" )
    if $cd = 15
      if $vv ne 0.375
        if $vv ne 0.5
          if $vv ne 0.625
            alter Ven dc = 0
            tran 1p 2p
            let l = abs(i(Vm) + i(Vmz))*1e9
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

* ---- STATIC DOWN CURRENT, MISMATCH, LEAKAGE WITH DN HELD ----
alterparam su = 0
alterparam sd = 1
reset
stop after 1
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
    let idn = -i(Vm)
    let iup = $iul[$ix]
    let m = 200*abs(iup - idn)/abs(iup + idn)
    echo "dbg static code $cd vc $vv iup_ua $&iup idn_ua $&idn mismatch_pct $&m"
    if m > $mm
      set mm = "$&m"
    end
    if $vv = 0.5
      if $cd = 8
        let i8 = (iup + idn)/2
        set icp8 = "$&i8"
      end
      if $cd = 15
        set iu15 = "$&iup"
        set id15 = "$&idn"
      end
    end
    if $cd = 15
      if $vv ne 0.375
        if $vv ne 0.5
          if $vv ne 0.625
            alter Ven dc = 0
            tran 1p 2p
            let l = abs(i(Vm) + i(Vmz))*1e9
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

* ---- CHARGE OF ONE CYCLE AT ZERO PHASE, CODE 15; LEAKAGE AT REST ----
* each vctrl's first reference cycle after its own operating point (Q0 of the repeated-pulse case)
alterparam su = 0
alterparam sd = 0
reset
* whole transients from here: the stop dropped, the saved vectors given again
delete all
save v(vdd) i(Vrt) i(Vm) i(Vmz) v(qn) v(vc)
alter Vi3 dc = $vdv
alter Vi2 dc = $vdv
alter Vi1 dc = $vdv
alter Vi0 dc = $vdv
foreach vv 0.25 0.375 0.5 0.625 0.75
  let vc = $vv*$vdv
  alter Vvc dc = $&vc
  alter Ven dc = 0
  stop after 1
  tran 1p 2p
  delete all
  save v(vdd) i(Vrt) i(Vm) i(Vmz) v(qn) v(vc)
  let l = abs(i(Vm) + i(Vmz))*1e9
  if l > $lk
    set lk = "$&l"
  end
  alter Ven dc = $vdv
  tran 1n 10n 0 1n
  let vq = v(qn)
  let vi = integ(vq)
  let q = (1e-12*(vq[length(vq)-1] - vq[0]) + vi[length(vi)-1]/1e7)*1e15
  echo "dbg charge code 15 vc $vv q0_fC $&q"
  set q15 = ( $q15 "$&q" )
end

* ---- REPEATED PULSES WHILE VCTRL STEPS (R14): CODE 15, FROM V50, THE FILTER ON VCTRL ----
* phases 0, 2, 2, 1, 0.5, 0.2, 0.1, -0.1, -0.2, -0.5, -1, -2, -2, 0.1 ns, one a cycle (Vfbw); each
* cycle's charge, from 2.5 ns before its reference edge, against Q0 + Icp pe: Icp the static current of
* that sign (v50), Q0 the one-cycle charge at zero phase interpolated at the cycle's vctrl (both code
* 15); error in percent of Icp |pe|; the run ends after the last cycle's window (279.5 ns), steps of at
* most 1 ns (against 0.1 ns: each cycle's error within 0.36, the largest within 0.03; tt)
alter Vi3 dc = $vdv
alter Vi2 dc = $vdv
alter Vi1 dc = $vdv
alter Vi0 dc = $vdv
let vc = 0.5*$vdv
alter Vvc dc = $&vc
alter Rf = 1e7
alter Rfz = 1e12
alter Vsel dc = 1
tran 0.1n 281n 0 1n
linearize v(qn) v(vc)
let vq = v(qn)
let vi = integ(vq)
let qq = (1e-12*(vq - vq[0]) + vi/1e7)*1e15
let vcx = v(vc)
let q0v = vector(5)
let j = 0
foreach qv $q15
  let q0v[j] = $qv
  let j = j + 1
end
set se = 0
let k = 0
foreach pe 0 2 2 1 0.5 0.2 0.1 -0.1 -0.2 -0.5 -1 -2 -2 0.1
  if k > 0
    let i0 = (20*k - 0.5)*10
    let i1 = i0 + 200
    let qk = qq[i1] - qq[i0]
    let x = (vcx[i0]/$vdv - 0.25)/0.125
    let jj = floor(x)
    if jj < 0
      let jj = 0
    end
    if jj > 3
      let jj = 3
    end
    let q0k = q0v[jj] + (x - jj)*(q0v[jj + 1] - q0v[jj])
    let ik = $iu15
    if $pe < 0
      let ik = $id15
    end
    let qe = q0k + ik*($pe)*1e6
    let e = 100*abs(qk - qe)/abs(ik*($pe)*1e6)
    let vck = vcx[i0]
    echo "dbg repeated cycle $&k pe_ns $pe vctrl $&vck q_fC $&qk expected_fC $&qe err_pct $&e"
    if e > $se
      set se = "$&e"
    end
  end
  let k = k + 1
end
echo "step_charge_err_pct = $se"
let rk = $rfv/1000
let icpr = $icp8*$rfv/$vdv
let rho = icpr/8
let i8u = $icp8*1e6
echo "mismatch_max_pct = $mm"
echo "leak_max_na = $lk"
echo "i_cp_ua = $&i8u"
echo "rfilt_kohm = $&rk"
echo "icpr_vdd = $&icpr"
echo "rho = $&rho"
.endc
.end
