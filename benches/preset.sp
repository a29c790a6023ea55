preset: kagero-clk preset from C1 = 0 V, the ring's frequency over each count window against the tap's static one

* TIMING
* the sequencer's states, Tref 20 ns; pd falls and preset rises at tb0, C1 at 0 V
.param tref=20n tb0=1n
* BIAS: v50 (tap 16) 25 cycles; SEARCH from ts0: v50, 6 settle + 32 count (w50) + 3 sync
.param ts0={tb0+25*tref}
* TRIM from tt0: v25 (tap 0), 6 settle + 64 count (w25) + 3 sync, approached from above (R16)
.param tt0={ts0+41*tref}
* from tt1: v75 (tap 32), 6 settle + 64 count (w75) + 3 sync, approached from below
.param tt1={tt0+73*tref}
* from tt2: v50 (tap 16), 6 settle + 64 count (w50t), approached from above
.param tt2={tt1+73*tref}
.param tend={tt2+70*tref}
.csparam tref={tref}
.csparam ts0={ts0}
.csparam tt0={tt0}
.csparam tt1={tt1}
.csparam tt2={tt2}
.csparam tend={tend}

* static runs: stat = 1 drives c2d from an ideal source at vstat, the tap's dc value, with the preset
* off and every node at its operating point, as the oscillator bench measures the ring
.param stat=0 vstat=0.9

.option method=trap klu
* the nodes the measures read, no others (storing all 2358 unknowns: 8-20 % more CPU a run)
.save v(rp) v(rn) v(vctrl) v(t0) v(t8) v(t16)

* SUPPLIES
Vdd vdd 0 {vdd}

* BIAS
* in standby until tb0 (ladder open, taps at vss); static runs: awake from the start
Vpd pd 0 PWL(0 {vdd*(1-stat)} {tb0} {vdd*(1-stat)} {tb0+20p} 0)
Xbias pd nbias pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias

* PUMP
* detector at rest (up, dn low), pump off, code 8; only the preset path acts
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vi0 i0 0 0
Vi1 i1 0 0
Vi2 i2 0 0
Vi3 i3 0 {vdd}
Ven en 0 0
Vpr preset 0 PWL(0 0 {tb0} 0 {tb0+20p} {vdd*(1-stat)})
* tap select: 16 (010000) from tb0, 0 at tt0, 32 (100000) at tt1, 16 at tt2
Vs0 vs0 0 0
Vs1 vs1 0 0
Vs2 vs2 0 0
Vs3 vs3 0 0
Vs4 vs4 0 PWL(0 0 {tb0} 0 {tb0+20p} {vdd} {tt0} {vdd} {tt0+20p} 0 {tt2} 0 {tt2+20p} {vdd})
Vs5 vs5 0 PWL(0 0 {tt1} 0 {tt1+20p} {vdd} {tt2} {vdd} {tt2+20p} 0)
Xcp up upb dn dnb i0 i1 i2 i3 en preset vs0 vs1 vs2 vs3 vs4 vs5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 vlo vhi nbias pbias vctrl vcz vclo vchi vdd 0 cp

* FILTER
Xlpf vctrl vcz 0 lpf
.ic v(vctrl)=0 v(vcz)=0

* C2D AND RING
* c2d's input: vctrl (stat = 0) or the ideal source (stat = 1), 1 Ohm / 1 TOhm either way
Rdyn vctrl vci {1 + stat*1e12}
Vst vst 0 {vstat}
Rsta vst vci {1 + (1-stat)*1e12}
Xc2d vci t8 nbias ap an vdd 0 c2d
* band 15: the slowest (fewest steps a run), every bank switch on; a window's relative error is set by
* vctrl's error and alpha's slope, the same in every band (band 1 reads a history of its own: note 162)
.param bd=15
Vb0 b0 0 {vdd*(bd - 2*floor(bd/2))}
Vb1 b1 0 {vdd*(floor(bd/2) - 2*floor(bd/4))}
Vb2 b2 0 {vdd*(floor(bd/4) - 2*floor(bd/8))}
Vb3 b3 0 {vdd*floor(bd/8)}
Xring ap an b0 b1 b2 b3 nbias rp rn vdd 0 ring_core
* LOAD ESTIMATE
* div2 and outbuf inputs, ~5 fF a side; goes when the bench holds them
Crp rp 0 5f
Crn rn 0 5f
* start-up kick off the balanced DC point, once the bias is up (200 ns after pd's release)
Ikick 0 rp PULSE(0 50u {0.1n + (1-stat)*200n} 0.1n 0.1n 0.3n)

.control
set num_threads=1
* STATIC FREQUENCIES
* each tap's dc value from a short run; the ring held at it, mean over 25 periods after 30 ns
alterparam stat = 1
reset
tran 0.1n 2n
meas tran vd0 find v(t0) at=1n
meas tran vd8 find v(t8) at=1n
meas tran vd16 find v(t16) at=1n
set vs0 = "$&vd0"
set vs8 = "$&vd8"
set vs16 = "$&vd16"
* time step: 16 a period at v75, the fastest, in every run here, so that the integration's own
* frequency error is the same in the static and the preset runs (20 steps: window errors within
* 0.005 %, tt and ff_cold; 10 steps: 0.11 % off at v25, tt)
alterparam vstat = $vs16
reset
tran 20p 80n
meas tran fa when v(rp)=v(rn) rise=5
meas tran fb when v(rp)=v(rn) rise=15
let tmax = (fb - fa)/10/16
set tmax = "$&tmax"
foreach w 0 1 2
  if $w = 0
    set tap = v25
    alterparam vstat = $vs0
    set span = 1.6
  end
  if $w = 1
    set tap = v50
    alterparam vstat = $vs8
    set span = 1.4
  end
  if $w = 2
    set tap = v75
    alterparam vstat = $vs16
    set span = 1.2
  end
  reset
  * 28 periods of v75 times span: v25's and v50's at most 1.49 and 1.26 of v75's (ss, 1.71 V, -40 C)
  let tstop = 30e-9 + 28*($tmax*16)*$span
  tran $tmax $&tstop 0 $tmax
  meas tran sa when v(rp)=v(rn) rise=1 td=30n
  meas tran sb when v(rp)=v(rn) rise=26 td=30n
  let fs = 25/(sb - sa)
  set fs_{$tap} = "$&fs"
  let fmhz = fs/1e6
  echo "fstat_{$tap}_mhz = $&fmhz"
end
* PRESET RUN
* one cycle past the last window, for the search's probe of the period past its end
alterparam stat = 0
reset
let tstop = tend + tref
tran $tmax $&tstop 0 $tmax
* WINDOWS
* mean frequency over K whole periods from the first rise inside the window, K the largest that ends
* inside it (corrected from the static frequency at most four times)
set errmax = 0
foreach w 0 1 2 3
  if $w = 0
    set tap = v50
    set fst = $fs_v50
    let ws = ts0 + 6*tref
    let we = ts0 + 38*tref
  end
  if $w = 1
    set tap = v25
    set fst = $fs_v25
    let ws = tt0 + 6*tref
    let we = tt0 + 70*tref
  end
  if $w = 2
    set tap = v75
    set fst = $fs_v75
    let ws = tt1 + 6*tref
    let we = tt1 + 70*tref
  end
  if $w = 3
    set tap = v50t
    set fst = $fs_v50
    let ws = tt2 + 6*tref
    let we = tt2 + 70*tref
  end
  meas tran ta when v(rp)=v(rn) rise=1 td=$&ws
  let kp = floor((we - ta)*$fst)
  let j = 0
  while j < 4
    let kr = kp + 1
    let tb = 1
    meas tran tb when v(rp)=v(rn) rise=$&kr td=$&ws
    if tb > we
      * tb stays 1 where the rise is past the run's end
      if tb > 0.5
        let kp = kp - 2
      else
        let kp = kp - floor((tb - we)*$fst) - 1
      end
      let j = j + 1
    else
      let j = 4
    end
  end
  let fw = kp/(tb - ta)
  let err = 100*(fw/$fst - 1)
  echo "err_{$tap}_pct = $&err"
  set e_{$tap} = "$&err"
  let ea = abs(err)
  if ea > $errmax
    set errmax = "$&ea"
  end
end
echo "freq_err_pct = $errmax"
* TRIM
* the trim law with the lock point at v50 (ct = c50, where its curvature term is zero):
* code ~ c25 c75 / (c75 - c25), the counts in proportion to the frequencies
let f25s = $fs_v25
let f75s = $fs_v75
let f25w = f25s*(1 + $e_v25/100)
let f75w = f75s*(1 + $e_v75/100)
let cs = f25s*f75s/(f75s - f25s)
let cw = f25w*f75w/(f75w - f25w)
let cerr = 100*(cw/cs - 1)
echo "code_err_pct = $&cerr"
let terr = abs($e_v25)
if abs($e_v75) > terr
  let terr = abs($e_v75)
end
if abs($e_v50t) > terr
  let terr = abs($e_v50t)
end
echo "trim_err_max_pct = $&terr"
* SLEW
* vctrl's steepest rise from v25 to v75
let dvc = deriv(v(vctrl))
let t1 = tt1
let t2 = tt1 + 6*tref
meas tran slew max dvc from=$&t1 to=$&t2
let slew_v_us = slew*1e-6
echo "slew_v_us = $&slew_v_us"
.endc
.end
