pfdcp: detector and pump, vctrl forced, net pump charge per reference cycle against phase
* Figures: spe_max_ps, gain_sign, dead_zone_ps, mismatch_max_pct, leak_max_na, icpr_vdd.
* STAND-IN: the pfd is not built yet; up/upb/dn/dnb come from ideal pulses that act as a tri-state PFD
* (up from the ref edge, dn from the fb edge, both reset 200 ps after the later one).
.param ph=0 vcf=0.5 c3=1 c2=0 c1=0 c0=0 en=1 st=0 us=0 ds=0
.param tr=5n trst=200p tedge=30p per=20n
.param tf={tr+ph}
.param tend={max(tr,tf)+trst}
Vdd vdd 0 {vdd}
* bias block (pd = 0): nbias, pbias, ladder taps t0..t16, vlo, vhi
Vpd pd 0 0
XB pd nb pb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias
* codes and controls
Vi3 i3 0 {c3*vdd}
Vi2 i2 0 {c2*vdd}
Vi1 i1 0 {c1*vdd}
Vi0 i0 0 {c0*vdd}
Ven en 0 {en*vdd}
* PFD stand-in: st = 1 holds up at us and dn at ds (static states for currents and leakage)
Vup up 0 PULSE({(1-st)*0+st*us*vdd} {(1-st)*vdd+st*us*vdd} {tr} {tedge} {tedge} {tend-tr-tedge} {per})
Vupb upb 0 PULSE({(1-st)*vdd+st*(1-us)*vdd} {st*(1-us)*vdd} {tr} {tedge} {tedge} {tend-tr-tedge} {per})
Vdn dn 0 PULSE({st*ds*vdd} {(1-st)*vdd+st*ds*vdd} {tf} {tedge} {tedge} {tend-tf-tedge} {per})
Vdnb dnb 0 PULSE({(1-st)*vdd+st*(1-ds)*vdd} {st*(1-ds)*vdd} {tf} {tedge} {tedge} {tend-tf-tedge} {per})
XCP up upb dn dnb i0 i1 i2 i3 en 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi nb pb vc vc vclo vchi vdd 0 cp
* vctrl (and C1's plate) forced; its current is the pump's output
Vvc vc 0 {vcf*vdd}
* the filter resistor from the kit at this corner: 1 V across lpf's R
XL rt rb 0 lpf
Vrt rt 0 1
Vrb rb 0 0
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 method=trap
.control
set num_threads=1
* --- static currents: up, down and disabled leakage at 5 vctrl points, codes 4, 8, 15 ---
* (ngspice: each op makes a new plot, so running values live in shell variables)
set mm = 0
set lk = 0
set icp8 = 0
alterparam st=1
foreach cd 4 8 15
  let b3 = floor($cd/8)
  let b2 = floor(($cd - 8*b3)/4)
  let b1 = floor(($cd - 8*b3 - 4*b2)/2)
  let b0 = $cd - 8*b3 - 4*b2 - 2*b1
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  foreach vv 0.25 0.375 0.5 0.625 0.75
    alterparam vcf = $vv
    alterparam en = 1
    alterparam us = 1
    alterparam ds = 0
    reset
    op
    let iupv = i(Vvc)
    set iup = "$&iupv"
    alterparam us = 0
    alterparam ds = 1
    reset
    op
    let idn = -i(Vvc)
    let m = 200*abs($iup - idn)/($iup + idn)
    let idu = idn*1e6
    echo "dbg code $cd vc $vv iup $iup idn_ua $&idu m $&m"
    if m > $mm
      set mm = "$&m"
    end
    if $cd = 8
      if $vv = 0.5
        let i8 = ($iup + idn)/2
        set icp8 = "$&i8"
      end
    end
    alterparam en = 0
    alterparam us = 0
    alterparam ds = 0
    reset
    op
    let l = abs(i(Vvc))*1e9
    if l > $lk
      set lk = "$&l"
    end
    alterparam us = 1
    alterparam ds = 1
    reset
    op
    let l = abs(i(Vvc))*1e9
    if l > $lk
      set lk = "$&l"
    end
  end
end
* --- net charge per reference cycle against phase (ph > 0: reference leads) ---
* Edges at 2 and 22 ns, charge over the second cycle (20..40 ns: the first differs by ~0.14 fC from
* the operating point's start; cycles 2..10 agree within 0.01 fC, tt code 4). Q at zero phase, then at 200 ps on the side where the crossing must lie; the
* crossing is interpolated on that segment; none inside +-200 ps prints 200 (the sweep's edge).
alterparam st=0
alterparam en=1
alterparam tr=2n
set spe = 0
set gs = 1
foreach cd 4 8 15
  let b3 = floor($cd/8)
  let b2 = floor(($cd - 8*b3)/4)
  let b1 = floor(($cd - 8*b3 - 4*b2)/2)
  let b0 = $cd - 8*b3 - 4*b2 - 2*b1
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  foreach vv 0.25 0.375 0.5 0.625 0.75
    alterparam vcf = $vv
    alterparam ph = 0
    reset
    tran 1p 40n 20n 20p
    let qi = integ(i(Vvc))
    let q0 = qi[length(qi)-1]*1e15
    set q0 = "$&q0"
    set pps = 200
    if q0 > 0
      set pps = -200
    end
    let ppq = $pps*1e-12
    alterparam ph = $&ppq
    reset
    tran 1p 40n 20n 20p
    let qi = integ(i(Vvc))
    let q1 = qi[length(qi)-1]*1e15
    let s = (q1 - $q0)/$pps
    if s < 0
      set gs = -1
    end
    let z = -$q0/s
    let za = abs(z)
    if za > 200
      let za = 200
    end
    echo "dbg code $cd vc $vv q0_fC $q0 q1_fC $&q1 at $pps slope_uA $&s phi0_ps $&z"
    if za > $spe
      set spe = "$&za"
    end
    if $cd = 8
      if $vv = 0.5
        set phi0 = "$&z"
        set s8 = "$&s"
      end
    end
  end
end
echo "spe_max_ps = $spe"
echo "gain_sign = $gs"
* --- dead zone at code 8, v50: phase lost against the line through the crossing, at phi0 +-1, +-3 ps ---
alterparam c3 = 1
alterparam c2 = 0
alterparam c1 = 0
alterparam c0 = 0
alterparam vcf = 0.5
set dz = 0
foreach dd -3 -1 1 3
  let pq = ($phi0 + $dd)*1e-12
  alterparam ph = $&pq
  reset
  tran 1p 40n 20n 20p
  let qi = integ(i(Vvc))
  let qf = qi[length(qi)-1]*1e15
  let dev = 2*abs($dd - qf/$s8)
  echo "dbg dz $dd q_fC $&qf dev $&dev"
  if dev > $dz
    set dz = "$&dev"
  end
end
echo "dead_zone_ps = $dz"
* kit resistor value of the filter R at this corner
op
let rf = 1/abs(i(Vrt))
let rk = rf/1000
let icpr = $icp8*rf/v(vdd)
let i8u = $icp8*1e6
echo "mismatch_max_pct = $mm"
echo "leak_max_na = $lk"
echo "icp8_ua = $&i8u"
echo "rfilt_kohm = $&rk"
echo "icpr_vdd = $&icpr"
.endc
.end
