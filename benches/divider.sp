divider: kagero-clk feedback dividers, div2 + pcount at M = 4..8 with the ring at its highest frequency
* ring_core in band 0 (no bank caps, fastest) with vctrl forced to 0.75 vdd (top of the control range,
* alpha 0.1), c2d and bias as built; div2 takes rp/rn, pcount divides c2 by M = 4 + m.
* A first short run measures the ring period; then one transient per M (m set by alterparam + reset),
* sized to 8 checked fb periods after 2 settling ones. Each fb period (rising edge to rising edge at
* vdd/2) is compared with 2 M ring periods, the ring period being the mean over the same run's window;
* a period off by more than one ring period, or a missing edge, is a wrong period.
* Prints: div_errors (wrong fb periods over all M), ratio_m4..ratio_m8 (mean fb period / ring period,
*         2 M when right), fring_mhz, idd_div2_ua and idd_pcount_ua (over the M = 8 window).
* The outbuf's input is not on rp/rn here: the ring runs a little faster than in the whole IP (harsher).

.option method=trap

Vdd vdd 0 {vdd}
Vss vss 0 0
* bias awake; c2d takes v50 = t8
Vpd pd 0 0
Xbias pd nbias pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd vss bias
Vctrl vctrl 0 {0.75*vdd}
Xc2d vctrl t8 nbias ap an vdd vss c2d
* band 0: all bank bits low
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xring ap an b0 b1 b2 b3 nbias rp rn vdd vss ring_core
* start-up kick: 50 uA for 0.3 ns into rp takes the ring off its balanced DC point
Ikick 0 rp PULSE(0 50u 0.1n 0.1n 0.1n 0.3n)

* the dividers on their own supplies, for their currents
Vd2 vd2 0 {vdd}
Vpc vpc 0 {vdd}
Xd2 rp rn nbias c2 vd2 vss div2
.param mv0=0 mv1=0 mv2=0
Vm0 m0 0 {mv0*vdd}
Vm1 m1 0 {mv1*vdd}
Vm2 m2 0 {mv2*vdd}
Xpc c2 m0 m1 m2 fb vpc vss pcount
* fb load: PFD and logic inputs plus wire (estimate, ~20 fF; goes when the top level is drawn)
Cfb fb 0 20f
* the operating point: the ring rests balanced (rp = rn), which leaves div2's clock mid-rail and the
* flip-flops' state open; ngspice's op then hung at ff_cold, m = 2 (note 041). The states are held low
* while the op is found and released at t = 0 (the first two fb periods are not checked anyway).
.ic v(xd2.c1)=0 v(xd2.q)=0 v(xpc.ck)=0 v(xpc.qd0)=0 v(xpc.qd1)=0 v(xpc.qd2)=0

.control
set num_threads=1
* vectors live in one plot each (every tran makes a new one): what must last goes in set variables
* first a short run to measure the ring period, so that each M run is sized in ring periods
tran 5p 14n
meas tran vdv find v(vdd) at=1n
let vh = vdv/2
set vhalf = "$&vh"
meas tran tra when v(rp)=v(rn) rise=5
meas tran trb when v(rp)=v(rn) rise=15
let tr0v = (trb - tra)/10
set tr0 = "$&tr0v"
set errs = 0
set kper = 8
set m = 4
while $m <= 8
  let mm = $m - 4
  let b0 = mm - 2*floor(mm/2)
  let b1 = floor(mm/2) - 2*floor(mm/4)
  let b2 = floor(mm/4)
  alterparam mv0 = $&b0
  alterparam mv1 = $&b1
  alterparam mv2 = $&b2
  reset
  let tstop = ($kper + 3.5)*2*$m*$tr0
  let tmax = $tr0/50
  tran $&tmax $&tstop 0 $&tmax
  * ring period over the checked window, as a mean over many periods
  let nr = floor(($kper + 1)*2*$m)
  meas tran ra when v(rp)=v(rn) rise=4
  meas tran rb when v(rp)=v(rn) rise=$&nr
  let tr = (rb - ra)/(nr - 4)
  * each fb period against 2 M ring periods; a missing edge counts as a wrong period
  let nerr = 0
  let k = 2
  let tfirst = -1
  let tprev = -1
  let np = 0
  while k <= $kper + 2
    let te = -1
    meas tran te when v(fb)=$vhalf rise=$&k
    if te < 0
      let nerr = nerr + 1
    else
      if tprev > 0
        if abs((te - tprev) - 2*$m*tr) > tr
          let nerr = nerr + 1
        end
        let np = np + 1
      else
        let tfirst = te
      end
      let tprev = te
    end
    let k = k + 1
  end
  * mean measured fb period in ring periods (0 when fewer than two edges came)
  let ratio = 0
  if np > 0
    let ratio = (tprev - tfirst)/np/tr
  end
  echo "ratio_m$m = $&ratio"
  let etot = $errs + nerr
  set errs = "$&etot"
  if $m = 8
    meas tran i_d2 avg i(vd2) from=$&ra to=$&rb
    meas tran i_pc avg i(vpc) from=$&ra to=$&rb
    let idd_div2_ua = -i_d2*1e6
    let idd_pcount_ua = -i_pc*1e6
    echo "idd_div2_ua = $&idd_div2_ua"
    echo "idd_pcount_ua = $&idd_pcount_ua"
    * the ring's frequency over the M = 8 window (settled)
    let fr = 1e-6/tr
    echo "fring_mhz = $&fr"
  end
  let mn = $m + 1
  set m = "$&mn"
end
echo "div_errors = $errs"
.endc
.end
