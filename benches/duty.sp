duty: kagero-clk output duty cycle, outbuf on the ring into 100 fF, 400 and 800 MHz

* rshunt 1 TOhm (1 pA at 1 V): an operating point at ff_cold with the outbuf_skew fault (note 261)
.option method=trap klu rshunt=1e12
.csparam vddp = {vdd}

* SUPPLIES
* outbuf on its own supply, for ibuf
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}

* BIAS
Vpd pd 0 0
Xbias pd nbias pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias

* VCTRL
* va until tsg, then vb
.param va=0.9 vb=0.9 tsg=1
Vctrl vctrl 0 PWL(0 {va} {tsg} {va} {tsg+0.1n} {vb})
Xc2d vctrl t8 nbias ap an vdd 0 c2d

* RING
.param bit0=0 bit1=0 bit2=0 bit3=0
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
Vb3 b3 0 {bit3*vdd}
Xring ap an b0 b1 b2 b3 nbias rp rn vdd 0 ring_core
* start-up kick off the balanced DC point
Ikick 0 rp PULSE(0 50u 0.1n 0.1n 0.1n 0.3n)
* LOAD ESTIMATE
* div2's input pair, ~2 fF a side; goes when the bench holds div2
Cdp rp 0 2f
Cdn rn 0 2f

* OUTBUF INTO 100 fF
XDUT rpb rnb nbias clk_out vddb 0 outbuf
Cl clk_out 0 100f
* LOOP START
* duty runs only (pin = 1, rhv = 20k, tdg = 0); off in the ac and the searches
.param pin=0 rhv=1e12 tdg=1
* sa from vdd/2, held there 4 ns while the ring starts (else clk_out sits low ~1 ns and
* sa falls ~4 mV, note 286), then let go over ~9 ns: the hold's conductance, V(gsa) in S,
* falls e-fold in 0.3 ns to 20 mS, then in 1 ns (the ripple comes back over many periods)
.ic v(xdut.sa)={vdd/2}
Vsh sah 0 {vdd/2}
Vgsa gsa 0 PWL(0 1 4n 1 4.3n 0.37 4.6n 0.14 4.9n 0.05 5.2n 0.02 6.2n 7.4m 7.2n 2.7m 8.2n 1m
+ 9.2n 0.37m 10.2n 0.14m 11.2n 50u 12.2n 18u 13.2n 0) td={tdg}
Bsh 0 xdut.sa I = pin*v(gsa)*(v(sah) - v(xdut.sa))
* vref through 20 kOhm from 100 pF charged to its operating point: vref's mean is its
* operating point (to 1 uV), so no current at balance; ripple loaded 0.2 %; vref's 25 ns
* recovery from the loop's own start, which the duty then follows 9 times over
* (Rf*Cf/25 ns), becomes 5 ns
Chv hv 0 100p
Rhv hv xdut.vref {rhv}

* INPUT LINKS
* transients: on the ring through 1 Ohm (~2 fs with the 2 fF of input)
* ac: links open, on Vcp/Vcn at the ring's common mode, AC on rp
* (a second outbuf for the ac cost 24 % of every transient)
.param rl=1e12 rc=1
Rlp rp rpb {rl}
Rln rn rnb {rl}
Rcp rpa rpb {rc}
Rcn rna rnb {rc}
Vcp rpa 0 dc {vdd-0.23} ac 1
Vcn rna 0 dc {vdd-0.23}

.control
set num_threads=1
* band bits of band 0..15
compose bt0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose bt1 values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1
compose bt2 values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose bt3 values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1
compose ftg values 400e6 800e6
* results per target: 400, 800 MHz
let rband = vector(2)
let rvc = vector(2)
let rf = vector(2)
let rduty = vector(2)
let ribuf = vector(2)
* w: band, f at v25, f at v75, vc, f at vc, found, time, cin
let w = vector(8)
let vh = vddp / 2
let v25 = 0.25 * vddp
let v75 = 0.75 * vddp
* scalars made before the first analysis: seen from every plot
let ftv = 0
let bb = 0
let x0 = 0
let x1 = 0
let x2 = 0
let x3 = 0
let tsgv = 0
let tmx = 0
let tstop = 0
let ta = 0
let tb = 0
let tc = 0
let te = 0
let t1 = 0
let t2 = 0
let vp = 0
let pp = 0
let vq = 0
let pq = 0
let vcv = 0
let ncy = 0
let tst = 0
let sh = 0
let r0 = 0
let rr = 0
let k = 0
let kn = 0
let fk = 0
let rk = 0
let ib = 0
let eok = 0
let tchk = 0
let npt = 0
let tnow = 0
let nok = 0
let done = 0
let fcl = 0
let am = 0
let sm = 0
* targets without usable clk_out edges
let nodu = 0

* only what the measures read
save v(rp) v(rn) v(clk_out) v(xdut.sa) i(vdb) i(vcp)
* INPUT CAPACITANCE
ac lin 1 1e9 1e9
let w[7] = -imag(i(vcp)) / (2*pi*1e9) * 1e15
* links closed for the transients
alterparam rl = 1
alterparam rc = 1e12

foreach kk 0 1
  let ftv = ftg[$kk]
  * first guess: band centres 990 -> 290 MHz, linear in 1/f
  let w[0] = floor(0.5 + 15*(1/ftv - 1/990e6)/(1/290e6 - 1/990e6))
  if w[0] lt 0
    let w[0] = 0
  end
  if w[0] gt 15
    let w[0] = 15
  end
  let w[5] = 0
  alterparam pin = 0
  alterparam rhv = 1e12
  alterparam tdg = 1
  * BAND SEARCH
  * at most 6 bands; vctrl at 0.25 then 0.75 vdd
  repeat 6
    let bb = w[0]
    let x0 = bt0[bb]
    let x1 = bt1[bb]
    let x2 = bt2[bb]
    let x3 = bt3[bb]
    alterparam bit0 = $&x0
    alterparam bit1 = $&x1
    alterparam bit2 = $&x2
    alterparam bit3 = $&x3
    * each end: 1 ns + 4 periods of a ring 1.8x slower
    let tsgv = 1e-9 + 4*1.8/ftv
    let tmx = 1/(1.8*ftv)/50
    let tstop = 2*tsgv
    alterparam va = $&v25
    alterparam vb = $&v75
    alterparam tsg = $&tsgv
    reset
    tran $&tmx $&tstop 0 $&tmx
    let ta = 0
    let tb = 0
    let tc = 0
    let te = 0
    * one period at each end, crossing 1 to 3
    let t1 = 1e-9 + 2*1.8/ftv
    let t2 = tsgv + 0.5e-9 + 2*1.8/ftv
    meas tran ta when v(rp)=v(rn) cross=1 td=$&t1 > /dev/null
    meas tran tb when v(rp)=v(rn) cross=3 td=$&t1 > /dev/null
    meas tran tc when v(rp)=v(rn) cross=1 td=$&t2 > /dev/null
    meas tran te when v(rp)=v(rn) cross=3 td=$&t2 > /dev/null
    let w[1] = 0
    let w[2] = 0
    if (ta gt 0) & (tb gt ta) & (tb lt tsgv)
      let w[1] = 1/(tb - ta)
    end
    if (tc gt 0) & (te gt tc)
      let w[2] = 1/(te - tc)
    end
    if (w[1] gt 0) & (ftv lt w[1]) & (w[0] lt 15)
      let w[0] = w[0] + 1
    else
      if (w[2] gt 0) & (ftv gt w[2]) & (w[0] gt 0)
        let w[0] = w[0] - 1
      else
        let w[5] = 1
        break
      end
    end
  end
  * VCTRL SEARCH
  * 1/f interpolated between the ends, then up to 3 refinements to 0.5 %,
  * each interpolated inside the bracket of the points measured so far
  let vp = v25
  let pp = 1/w[1]
  let vq = v75
  let pq = 1/w[2]
  let w[3] = vp + (1/ftv - pp)*(vq - vp)/(pq - pp)
  repeat 3
    let vcv = w[3]
    alterparam va = $&vcv
    alterparam vb = $&vcv
    let tsgv = 1
    alterparam tsg = $&tsgv
    let tmx = 1/(1.5*ftv)/50
    let tstop = 1e-9 + 4/ftv
    reset
    tran $&tmx $&tstop 0 $&tmx
    let ta = 0
    let tb = 0
    * one period, crossing 1 to 3
    let t1 = 1e-9 + 2/ftv
    meas tran ta when v(rp)=v(rn) cross=1 td=$&t1 > /dev/null
    meas tran tb when v(rp)=v(rn) cross=3 td=$&t1 > /dev/null
    let w[4] = 0
    if (ta gt 0) & (tb gt ta)
      let w[4] = 1/(tb - ta)
    end
    if abs(w[4]/ftv - 1) lt 0.005
      break
    end
    if w[4] gt 0
      if w[4] lt ftv
        let vp = w[3]
        let pp = 1/w[4]
      else
        let vq = w[3]
        let pq = 1/w[4]
      end
      let w[3] = vp + (1/ftv - pp)*(vq - vp)/(pq - pp)
    end
  end
  * DUTY RUN
  * sa and vref held at the start (LOOP START); the loop then runs until the current into
  * its averaging node, avg(clk_out) - avg(sa) over the last 6 periods, is within 0.003 %
  * of vdd in two checks 2.5 ns apart (duty within ~0.003 % of its balance; checked from
  * 30 ns, the loop's tau ~12 ns, note 320), else to 100 ns; the window is those 6 periods
  * 150 steps a cycle: duty within 0.012 % of 200 steps' (tt 800 MHz, ss_hot 400 MHz); it
  * moves up to 0.02 % with a 0.03 % change of frequency, settled or not (note 321)
  let vcv = w[3]
  alterparam va = $&vcv
  alterparam vb = $&vcv
  alterparam pin = 1
  alterparam rhv = 20k
  alterparam tdg = 0
  let ncy = 6
  let tst = 100e-9
  let tmx = 1/ftv/150
  let tstop = tst + (ncy + 2)/ftv
  let tchk = 30e-9
  let nok = 0
  let done = 0
  reset
  let npt = floor(tchk/tmx)
  stop after $&npt
  tran $&tmx $&tstop 0 $&tmx
  while done eq 0
    let tnow = time[length(time)-1]
    if tnow gt tstop - 2*tmx
      let done = 1
    else
      let tc = 0
      let te = 0
      meas tran tc when v(clk_out)=vh rise=last > /dev/null
      let t1 = tc - (ncy + 0.5)/ftv
      if t1 gt 0
        meas tran te when v(clk_out)=vh rise=1 td=$&t1 > /dev/null
      end
      let fcl = 1
      if (te gt 0) & (tc gt te)
        * integrals interpolated at the rises (meas avg drops the part steps at its ends)
        let ic = integ(v(clk_out) - v(xdut.sa))
        meas tran am find ic at=$&te > /dev/null
        meas tran sm find ic at=$&tc > /dev/null
        let fcl = abs(sm - am)/(tc - te)/vddp
      end
      if fcl lt 3e-5
        let nok = nok + 1
      else
        let nok = 0
      end
      if nok ge 2
        let tst = te - 0.25/ftv
        let done = 1
      else
        * next check 2.5 ns on (each pause costs ~15 ms of CPU); a stop at a count of
        * points sets no breakpoint, a stop at a time does (note 322)
        delete all
        let npt = length(time) + floor(2.5e-9/tmx)
        stop after $&npt
        resume
      end
    end
  end
  delete all
  let sh = 0
  let r0 = 0
  meas tran r0 when v(clk_out)=vh rise=1 td=$&tst > /dev/null
  let rr = r0
  * each edge later than the one before, else no duty at this target
  let eok = r0 gt tst
  let k = 0
  while k lt ncy
    let k = k + 1
    let fk = 0
    let rk = 0
    meas tran fk when v(clk_out)=vh fall=$&k td=$&r0 > /dev/null
    let kn = k + 1
    meas tran rk when v(clk_out)=vh rise=$&kn td=$&tst > /dev/null
    if (fk le rr) | (rk le fk)
      let eok = 0
    end
    let sh = sh + fk - rr
    let rr = rk
  end
  if eok
    let iq = integ(i(vdb))
    meas tran am find iq at=$&r0 > /dev/null
    meas tran sm find iq at=$&rr > /dev/null
    let ib = (sm - am)/(rr - r0)
    let rf[$kk] = ncy/(rr - r0)/1e6
    let rduty[$kk] = 100*sh/(rr - r0)
    let ribuf[$kk] = -1e3*ib
  else
    let rf[$kk] = 0
    let rduty[$kk] = 0
    let ribuf[$kk] = 0
    let nodu = nodu + 1
  end
  let rband[$kk] = w[0]
  let rvc[$kk] = w[3]/vddp
end

let cin_ff = w[7]
let f400_mhz = rf[0]
let f800_mhz = rf[1]
let band_400 = rband[0]
let band_800 = rband[1]
let vc400_vdd = rvc[0]
let vc800_vdd = rvc[1]
let duty_400_pct = rduty[0]
let duty_800_pct = rduty[1]
let duty_min_pct = min(rduty[0], rduty[1])
let duty_max_pct = max(rduty[0], rduty[1])
* a target without usable clk_out edges fails both duty rows
if nodu gt 0
  let duty_min_pct = 0
  let duty_max_pct = 100
end
let ibuf_400_ma = ribuf[0]
let ibuf_800_ma = ribuf[1]
echo "no_edges = $&nodu"
echo "cin_ff = $&cin_ff"
echo "f400_mhz = $&f400_mhz"
echo "f800_mhz = $&f800_mhz"
echo "band_400 = $&band_400"
echo "band_800 = $&band_800"
echo "vc400_vdd = $&vc400_vdd"
echo "vc800_vdd = $&vc800_vdd"
echo "duty_400_pct = $&duty_400_pct"
echo "duty_800_pct = $&duty_800_pct"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "ibuf_400_ma = $&ibuf_400_ma"
echo "ibuf_800_ma = $&ibuf_800_ma"
.endc
.end
