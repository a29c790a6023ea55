divider: kagero-clk feedback dividers, M = 4..8, ring at its top, released from div_hold

* KLU: the operating point held by div_hold converges (note 041)
.option method=trap klu
.csparam vddp = {vdd}

* SUPPLIES
* the dividers on their own sources, for idd_div2_ua and idd_pcount_ua
Vdd vdd 0 {vdd}
Vss vss 0 0
Vd2 vd2 0 {vdd}
Vpc vpc 0 {vdd}

* BIAS, C2D AND RING
* band 0 (no bank caps) at vctrl = 0.75 vdd (alpha 0.1): the ring's top; no outbuf load on rp/rn,
* so the ring runs a little faster than in the IP (harsher)
Vpd pd 0 0
Xbias pd nbias pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd vss bias
Vctrl vctrl 0 {0.75*vdd}
Xc2d vctrl t8 nbias ap an vdd vss c2d
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xring ap an b0 b1 b2 b3 nbias rp rn vdd vss ring_core
* start-up kick off the balanced DC point
Ikick 0 rp PULSE(0 50u 0.1n 0.1n 0.1n 0.3n)

* DIVIDERS
* held from t = 0 (the operating point then has a defined divider state, note 041) and released at
* trel, once the ring runs; each M run moves trel by a fifth of a ring period (release phase swept)
.param trel=3n
* the release time is altered into the source for each M run (a reset would expand the netlist again)
Vhold hold 0 PWL(0 {vdd} {trel} {vdd} {trel+20p} 0)
Xd2 rp rn nbias hold c2 vd2 vss div2
* M - 4 in binary, each bit 0 or vdd, set by the control section
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Xpc c2 m0 m1 m2 hold fb vpc vss pcount
* LOAD ESTIMATE
* PFD and logic inputs plus wire, ~20 fF; goes when the top level is drawn
Cfb fb 0 20f

.control
set num_threads=1
* only what the measures read
save v(rp) v(rn) v(c2) v(fb) i(vd2) i(vpc)
* ring period from a short run, to size each M run in ring periods
* 10 ps: 55 steps a cycle at the fastest ring (ff_cold, 1.8 GHz)
* rises 3 to 13: 1.8 ns to spare at ss_hot (KLU starts the ring a period later)
tran 10p 14n
let vdv = vddp
let vh = vdv/2
set vhalf = "$&vh"
meas tran tra when v(rp)=v(rn) rise=3
meas tran trb when v(rp)=v(rn) rise=13
let tr0v = (trb - tra)/10
set tr0 = "$&tr0v"
set errs = 0
* 3 checked periods: each starts from the same loaded count
set kper = 3
set fmin = 1
set fmax = 0
set m = 4
while $m <= 8
  let mm = $m - 4
  let b0 = mm - 2*floor(mm/2)
  let b1 = floor(mm/2) - 2*floor(mm/4)
  let b2 = floor(mm/4)
  let vbit = b0*vddp
  alter @Vm0[dc] = $&vbit
  let vbit = b1*vddp
  alter @Vm1[dc] = $&vbit
  let vbit = b2*vddp
  alter @Vm2[dc] = $&vbit
  let trv = 3e-9 + mm/5*$tr0
  set trel = "$&trv"
  let trf = trv + 20e-12
  let vhv = vddp
  alter @Vhold[pwl] = [ 0 $&vhv $&trv $&vhv $&trf 0 ]
  * kper + 1 fb edges: the first within a ring period and 1 ns of the release,
  * then kper periods of 2 M ring periods, and 2 ring periods to spare
  let tstop = $trel + 1e-9 + ($kper*2*$m + 3)*$tr0
  let tmax = $tr0/50
  tran $&tmax $&tstop 0 $&tmax
  * RING PERIOD
  * mean over the checked window
  let nr = floor($trel/$tr0 + $kper*2*$m)
  meas tran ra when v(rp)=v(rn) rise=4
  meas tran rb when v(rp)=v(rn) rise=$&nr
  let tr = (rb - ra)/(nr - 4)
  * HOLD AND FIRST EDGE
  * c2 and fb low while held; the first fb edge within one ring period plus the dividers' delay
  * (1 ns) of the release (50 %), else a wrong period
  let nerr = 0
  meas tran c2hold max v(c2) from=0 to=$trel
  meas tran fbhold max v(fb) from=0 to=$trel
  if c2hold > $vhalf
    let nerr = nerr + 1
  end
  if fbhold > $vhalf
    let nerr = nerr + 1
  end
  let te = -1
  meas tran te when v(fb)=$vhalf rise=1
  let t1 = te
  let tfirst = t1 - $trel - 1e-11
  if tfirst > tr + 1e-9
    let nerr = nerr + 1
  end
  let tf = tfirst*1e9
  echo "hold_first_ns_m$m = $&tf"
  if tf < $fmin
    set fmin = "$&tf"
  end
  if tf > $fmax
    set fmax = "$&tf"
  end
  * PERIODS
  * each fb period against 2 M ring periods; a missing edge counts as a wrong period
  let k = 2
  let tprev = t1
  let np = 0
  while k <= $kper + 1
    let te = -1
    meas tran te when v(fb)=$vhalf rise=$&k
    if te < 0
      let nerr = nerr + 1
    else
      if abs((te - tprev) - 2*$m*tr) > tr
        let nerr = nerr + 1
      end
      let np = np + 1
      let tprev = te
    end
    let k = k + 1
  end
  * mean fb period in ring periods (0 when fewer than two edges came)
  let ratio = 0
  if np > 0
    let ratio = (tprev - t1)/np/tr
  end
  echo "ratio_m$m = $&ratio"
  let etot = $errs + nerr
  set errs = "$&etot"
  if $m = 8
    * supply currents over whole fb periods, else over the ring window
    let tia = ra
    let tib = rb
    if np > 0
      let tia = t1
      let tib = tprev
    end
    meas tran i_d2 avg i(vd2) from=$&tia to=$&tib
    meas tran i_pc avg i(vpc) from=$&tia to=$&tib
    let idd_div2_ua = -i_d2*1e6
    let idd_pcount_ua = -i_pc*1e6
    echo "idd_div2_ua = $&idd_div2_ua"
    echo "idd_pcount_ua = $&idd_pcount_ua"
    let fr = 1e-6/tr
    echo "fring_mhz = $&fr"
  end
  let mn = $m + 1
  set m = "$&mn"
end
echo "hold_first_min_ns = $fmin"
echo "hold_first_max_ns = $fmax"
echo "div_errors = $errs"
.endc
.end
