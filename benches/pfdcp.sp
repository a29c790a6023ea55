pfdcp: detector and pump (pfd + cp + bias), net charge per reference cycle
Vdd vdd 0 {vdd}

* BIAS
Vpd pd 0 0
XB pd nb pb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias

* PUMP CODE AND ENABLE
* each bit a fraction of vdd (gain 0 or 1), set by the control section; code 4 first
Ei3 i3 0 vdd 0 0
Ei2 i2 0 vdd 0 1
Ei1 i1 0 vdd 0 0
Ei0 i0 0 vdd 0 0
Ven en 0 {vdd}

* CLOCKS
* ideal edges through 1 kOhm into two inverters (a pcount-like output stage): real edges and source
* impedance at the pfd; ref and fb drivers identical; unit pulses scaled to vdd, fb's delay set by
* the control section
.subckt clkdrv a y vdd vss
Rs a ai 1k
XM1 b ai vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM2 b ai vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XM3 y b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM4 y b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
Vrefu refu 0 PULSE(0 1 2n 50p 50p 9.95n 20n)
Vfbu fbu 0 PULSE(0 1 2n 50p 50p 9.95n 20n)
Eref refs 0 refu 0 {vdd}
Efb fbs 0 fbu 0 {vdd}
XDr refs ref vdd 0 clkdrv
XDf fbs fb vdd 0 clkdrv

* DETECTOR AND PUMP
XP ref fb up upb dn dnb wide vdd 0 pfd
XCP up upb dn dnb i0 i1 i2 i3 en 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vlo vhi nb pb vp vzp vclo vchi vdd 0 cp

* VCTRL
* Vm and Vmz carry the pump's currents into vctrl and C1's plate; Evc forces both (a fraction of vdd)
Vm vp vf 0
Vmz vzp vf 0
Evc vf 0 vdd 0 0.25

* CHARGE METER
* Cq integrates a copy of the pump current by the simulator's own rule; Rq's loss added back
Fq 0 qn Vm 1
Cq qn 0 1p
Rq qn 0 1e7

* MISMATCH SWITCH
* the kit's switch (1 in a mismatch sample): a sample prints the static phase error and gain sign only
Vmm mm 0 {MC_MM_SWITCH}

* pfd flip-flops low for each operating point
.ic v(xp.qu)=0 v(xp.xffu.qb)={vdd} v(xp.qd)=0 v(xp.xffd.qb)={vdd}

* pfd_wide's seen latch and sampling flop held as in lock (seen = 0, master = 0): both states hold at
* dc, and seen = 1 left the master to flip at the first reference edge (note 265)
.ic v(xp.seen)=0 v(xp.xsmp.m)=0

* KLU; gmin stepping at once, in 30x steps: Newton from zero never converges on the pump (a point took
* 540 iterations at tt and 1470 at ff_cold, 450 and 620 with these; currents alike to 9 digits)
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=trap klu noopiter gminfactor=30
.save i(Vm) v(qn) v(mm)
.control
set num_threads=1
set spe = 0
set gs = 1
set smp = 0

* ---- CHARGE OF ONE CYCLE AGAINST PHASE ----
* each phase is the first reference cycle after its own operating point (a cycle's charge reaches
* into the next: a second cycle 20 ns on moved code 4, V25 by 0.035 fC, 5 ps; note 275); td = 0,
* then 60 ps on the side where a rising characteristic crosses, then the other side (corners only:
* the gain sign), then 150 ps on the crossing side, each only while no crossing is found and the
* charge has not fallen with the phase (gain_sign = -1); no crossing within 150 ps prints 150
set ph0 = 0
foreach cd 4 8 15
  let b3 = floor($cd/8)
  let b2 = floor(($cd - 8*b3)/4)
  let b1 = floor(($cd - 8*b3 - 4*b2)/2)
  let b0 = $cd - 8*b3 - 4*b2 - 2*b1
  alter @Ei3[gain] = $&b3
  alter @Ei2[gain] = $&b2
  alter @Ei1[gain] = $&b1
  alter @Ei0[gain] = $&b0
  foreach vv 0.25 0.375 0.5 0.625 0.75
    alter @Evc[gain] = $vv
    alter @Vfbu[pulse] = [ 0 1 2n 50p 50p 9.95n 20n ]
    tran 1n 10n 0 1n
    let mmv = v(mm)[0]
    if mmv > 0.5
      set smp = 1
    end
    let vq = v(qn)
    let vi = integ(vq)
    let q = (1e-12*(vq[length(vq)-1] - vq[0]) + vi[length(vi)-1]/1e7)*1e15
    set q0 = "$&q"
    set z = 150
    set zf = 0
    set fall = 0
    set t1 = 60
    set t2 = -60
    if q > 0
      set t1 = -60
      set t2 = 60
    end
    set tl = ( $t1 )
    if $smp = 0
      set tl = ( $t1 $t2 )
    end
    foreach td $tl
      if $zf + $fall = 0
        let tds = ($td)*1e-12 + 2e-9
        alter @Vfbu[pulse] = [ 0 1 $&tds 50p 50p 9.95n 20n ]
        tran 1n 10n 0 1n
        let vq = v(qn)
        let vi = integ(vq)
        let q = (1e-12*(vq[length(vq)-1] - vq[0]) + vi[length(vi)-1]/1e7)*1e15
        let sl = (q - ($q0))/($td)
        echo "dbg charge code $cd vc $vv q0_fC $q0 q_fC $&q at_ps $td slope_fC_per_ps $&sl"
        if sl <= 0
          set gs = -1
          set fall = 1
        end
        if $td = $t1
          set q1 = "$&q"
        end
        if $fall = 0
          if ($q0)*q <= 0
            let zz = ($td)*($q0)/(($q0) - q)
            set z = "$&zz"
            set zf = 1
          end
        end
      end
    end
    if $zf + $fall = 0
      let tdv = 2.5*$t1
      set t3 = "$&tdv"
      let tds = tdv*1e-12 + 2e-9
      alter @Vfbu[pulse] = [ 0 1 $&tds 50p 50p 9.95n 20n ]
      tran 1n 10n 0 1n
      let vq = v(qn)
      let vi = integ(vq)
      let q = (1e-12*(vq[length(vq)-1] - vq[0]) + vi[length(vi)-1]/1e7)*1e15
      echo "dbg charge code $cd vc $vv q_fC $&q at_ps $t3"
      if ($q1)*q <= 0
        let zz = ($t1) + 1.5*($t1)*($q1)/(($q1) - q)
        set z = "$&zz"
      end
    end
    echo "dbg crossing code $cd vc $vv phi0_ps $z"
    let za = abs($z)
    if za > $spe
      set spe = "$&za"
    end
    if $cd = 8
      if $vv = 0.5
        set ph0 = "$z"
      end
    end
  end
end
echo "spe_max_ps = $spe"
echo "gain_sign = $gs"
if $smp = 0

* ---- DEAD ZONE: CODE 8, V50, ONE CYCLE EACH AT PHI0 + 5, + 10, - 5, - 10 PS ----
* the lines through each side's two charges cross zero; their span is the phase the pump loses
* near lock; a side whose slope is under 1/4 of Icp prints 20 (no charge near lock)
alter @Ei3[gain] = 1
alter @Ei2[gain] = 0
alter @Ei1[gain] = 0
alter @Ei0[gain] = 0
alter @Evc[gain] = 0.5
set a = 5
set ql = ( )
foreach k 1 2 -1 -2
  let tds = (($ph0) + ($k)*($a))*1e-12 + 2e-9
  alter @Vrefu[pulse] = [ 0 1 2n 50p 50p 9.95n 20n ]
  alter @Vfbu[pulse] = [ 0 1 $&tds 50p 50p 9.95n 20n ]
  if $k = -2
    stop when time = 10n
    tran 0.5n 60n 0 0.5n
  else
    tran 0.5n 10n 0 0.5n
  end
  let vq = v(qn)
  let vi = integ(vq)
  let q = (1e-12*(vq[length(vq)-1] - vq[0]) + vi[length(vi)-1]/1e7)*1e15
  set ql = ( $ql "$&q" )
end

* ---- ICP: CODE 8, V50, UP THEN DOWN HELD ----
* the last cycle run on: ref alone at 22 ns holds up, fb at 32 ns resets, fb alone at 42 ns holds down;
* each current the meter's charge over the held window's last 4 ns (trap rings on the forced node)
alter @Vrefu[pulse] = [ 0 1 22n 50p 50p 9.95n 2 ]
alter @Vfbu[pulse] = [ 0 1 32n 50p 50p 4.95n 10n ]
set qh = ( )
foreach th 26n 30n 46n 50n
  stop when time = $th
  resume
  let vq = v(qn)
  let vi = integ(vq)
  let q = 1e-12*vq[length(vq)-1] + vi[length(vi)-1]/1e7
  set qh = ( $qh "$&q" )
end
let iu = ($qh[2] - $qh[1])/4e-9
let idn = ($qh[3] - $qh[4])/4e-9
let icp8 = (iu + idn)/2
let icpq = icp8*1e3
let qr1 = $ql[1]
let qr2 = $ql[2]
let ql1 = $ql[3]
let ql2 = $ql[4]
let sr = (qr2 - qr1)/$a
let sl = (ql1 - ql2)/$a
let smin = 0.25*icpq
if sr < smin
  let dz = 4*$a
else
  if sl < smin
    let dz = 4*$a
  else
    let xr = $a - qr1/sr
    let xl = -$a - ql1/sl
    let dz = xr - xl
    if dz < 0
      let dz = 0
    end
  end
end
echo "dbg dead zone q_fC at phi0+5 $&qr1 +10 $&qr2 -5 $&ql1 -10 $&ql2 slopes_fC_per_ps $&sr $&sl"
echo "dbg icp8 up_a $&iu dn_a $&idn icp8_fC_per_ps $&icpq"
echo "dead_zone_ps = $&dz"
end
.endc
.end
