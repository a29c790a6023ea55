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
XCP up upb dn dnb i0 i1 i2 i3 en 0 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 vlo vhi nb pb vp vzp vclo vchi vdd 0 cp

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

* START FOR NEWTON
* the operating point at tt, code 8, 0.5 vdd (2026-12-21): from it an operating point takes 170-870 iterations
* on average over a corner run, against 710-3320 by gmin stepping from zero (note 300)
* ladder, node k at k/64 vdd
.nodeset v(xb.ltop)={vdd} v(xb.l1)={1*vdd/64} v(xb.l2)={2*vdd/64} v(xb.l3)={3*vdd/64} v(xb.l4)={4*vdd/64}
.nodeset v(xb.l5)={5*vdd/64} v(xb.l6)={6*vdd/64} v(xb.l7)={7*vdd/64} v(xb.l8)={8*vdd/64} v(xb.l9)={9*vdd/64}
.nodeset v(xb.l10)={10*vdd/64} v(xb.l11)={11*vdd/64} v(xb.l12)={12*vdd/64} v(xb.l13)={13*vdd/64}
.nodeset v(xb.l14)={14*vdd/64} v(xb.l15)={15*vdd/64} v(xb.l16)={16*vdd/64} v(xb.l17)={17*vdd/64}
.nodeset v(xb.l18)={18*vdd/64} v(vlo)={19*vdd/64} v(xb.l20)={20*vdd/64} v(xb.l21)={21*vdd/64}
.nodeset v(xb.l22)={22*vdd/64} v(xb.l23)={23*vdd/64} v(t0)={24*vdd/64} v(t1)={25*vdd/64} v(t2)={26*vdd/64}
.nodeset v(t3)={27*vdd/64} v(t4)={28*vdd/64} v(t5)={29*vdd/64} v(t6)={30*vdd/64} v(t7)={31*vdd/64}
.nodeset v(t8)={32*vdd/64} v(t9)={33*vdd/64} v(t10)={34*vdd/64} v(t11)={35*vdd/64} v(t12)={36*vdd/64}
.nodeset v(t13)={37*vdd/64} v(t14)={38*vdd/64} v(t15)={39*vdd/64} v(t16)={40*vdd/64} v(xb.l41)={41*vdd/64}
.nodeset v(xb.l42)={42*vdd/64} v(xb.l43)={43*vdd/64} v(xb.l44)={44*vdd/64} v(vhi)={45*vdd/64}
.nodeset v(xb.l46)={46*vdd/64} v(xb.l47)={47*vdd/64} v(xb.l48)={48*vdd/64} v(xb.l49)={49*vdd/64}
.nodeset v(xb.l50)={50*vdd/64} v(xb.l51)={51*vdd/64} v(xb.l52)={52*vdd/64} v(xb.l53)={53*vdd/64}
.nodeset v(xb.l54)={54*vdd/64} v(xb.l55)={55*vdd/64} v(xb.l56)={56*vdd/64} v(xb.l57)={57*vdd/64}
.nodeset v(xb.l58)={58*vdd/64} v(xb.l59)={59*vdd/64} v(xb.l60)={60*vdd/64} v(xb.l61)={61*vdd/64}
.nodeset v(xb.l62)={62*vdd/64} v(xb.l63)={63*vdd/64}
* bias core
.nodeset v(xb.n1)=0.78626 v(xb.n2)=0.53947 v(xb.ns)=0.090608 v(xb.s)=0.013911 v(xb.pdb)={vdd} v(xb.pdi)=0
.nodeset v(xb.nbf)=1.0987 v(xb.nbd)=0.83551 v(nb)=0.83551 v(xb.byp)=0 v(xb.xt1)={vdd} v(xb.xt)={vdd}
.nodeset v(xb.pbf)=0.57529 v(pb)=0.59148
* detector and clock drivers
.nodeset v(xdr.ai)=0 v(xdr.b)={vdd} v(ref)=0 v(xdf.ai)=0 v(xdf.b)={vdd} v(fb)=0 v(xp.refb)={vdd} v(xp.refi)=0
.nodeset v(xp.fbb)={vdd} v(xp.fbi)=0 v(xp.refw)=0 v(xp.fbw)=0 v(xp.xffu.clkb)={vdd} v(xp.xffu.s)={vdd}
.nodeset v(xp.rst)=0 v(xp.xffu.xs.m)={vdd} v(xp.xffu.m)={vdd} v(xp.xffu.mb)=0 v(xp.xffu.xm1.m)={vdd}
.nodeset v(xp.xffu.xm2.m)=1.652 v(xp.xffu.s2)=0 v(xp.xffu.xs2.m1)=0.39111 v(xp.xffu.xs2.m2)=0.34583
.nodeset v(xp.xffu.xq1.m)={vdd} v(xp.xffu.xq2.m)={vdd} v(xp.xffd.clkb)={vdd} v(xp.xffd.s)={vdd}
.nodeset v(xp.xffd.xs.m)={vdd} v(xp.xffd.m)={vdd} v(xp.xffd.mb)=0 v(xp.xffd.xm1.m)={vdd}
.nodeset v(xp.xffd.xm2.m)=1.652 v(xp.xffd.s2)=0 v(xp.xffd.xs2.m1)=0.39111 v(xp.xffd.xs2.m2)=0.34583
.nodeset v(xp.xffd.xq1.m)={vdd} v(xp.xffd.xq2.m)={vdd} v(xp.rb0)={vdd} v(xp.xna.m)=0.0096332
.nodeset v(xp.xnb.m)=0.0096332 v(xp.xsu.na)={vdd} v(up)=0 v(xp.xsu.nb)=0 v(upb)={vdd} v(xp.xsd.na)={vdd}
.nodeset v(dn)=0 v(xp.xsd.nb)=0 v(dnb)={vdd} v(xp.a1)=0 v(xp.xa1.m)=0.36122 v(xp.a2)=0 v(xp.xa2.m)=0.36122
.nodeset v(xp.xb)={vdd} v(xp.xx.m)={vdd} v(xp.x)=0 v(xp.c)={vdd} v(xp.w)=0 v(xp.clr)=0 v(xp.seenb)={vdd}
.nodeset v(xp.xl1.m)={vdd} v(xp.xl2.m)={vdd} v(xp.refwb)={vdd} v(xp.xsmp.mb)={vdd} v(xp.xsmp.mf)=0
.nodeset v(xp.xsmp.s)={vdd} v(xp.wq)=0 v(xp.xsmp.sf)={vdd} v(xp.wqb)={vdd} v(wide)=0 v(xp.k1)={vdd} v(xp.k2)=0
.nodeset v(xp.k3)={vdd} v(xp.k4)=0 v(xp.k5)={vdd} v(xp.k6)=0 v(xp.k7)={vdd} v(xp.k8)=0 v(xp.k9)={vdd}
.nodeset v(xp.xc11.m)={vdd}
* pump: Ru string from t0 down, midpoints m_k at (49 + 2k)/128 vdd, tap tree at its select-0 taps,
* enables at vctrl (0.5 vdd)
.nodeset v(xcp.m0)={49*vdd/128} v(xcp.m1)={51*vdd/128} v(xcp.m2)={53*vdd/128} v(xcp.m3)={55*vdd/128}
.nodeset v(xcp.m4)={57*vdd/128} v(xcp.m5)={59*vdd/128} v(xcp.m6)={61*vdd/128} v(xcp.m7)={63*vdd/128}
.nodeset v(xcp.m8)={65*vdd/128} v(xcp.m9)={67*vdd/128} v(xcp.m10)={69*vdd/128} v(xcp.m11)={71*vdd/128}
.nodeset v(xcp.m12)={73*vdd/128} v(xcp.m13)={75*vdd/128} v(xcp.m14)={77*vdd/128} v(xcp.m15)={79*vdd/128}
.nodeset v(xcp.e0)={24*vdd/64} v(xcp.e1)={25*vdd/64} v(xcp.e2)={26*vdd/64} v(xcp.e3)={27*vdd/64}
.nodeset v(xcp.e4)={28*vdd/64} v(xcp.e5)={29*vdd/64} v(xcp.e6)={30*vdd/64} v(xcp.e7)={31*vdd/64}
.nodeset v(xcp.e8)={32*vdd/64} v(xcp.e9)={33*vdd/64} v(xcp.e10)={34*vdd/64} v(xcp.e11)={35*vdd/64}
.nodeset v(xcp.e12)={36*vdd/64} v(xcp.e13)={37*vdd/64} v(xcp.e14)={38*vdd/64} v(xcp.e15)={39*vdd/64}
.nodeset v(xcp.x)={24*vdd/64} v(xcp.ru1)={480*vdd/1344} v(xcp.ru2)={456*vdd/1344} v(xcp.ru3)={432*vdd/1344}
.nodeset v(xcp.ru4)={408*vdd/1344} v(xcp.ru5)={384*vdd/1344} v(xcp.ru6)={360*vdd/1344}
.nodeset v(xcp.ru7)={336*vdd/1344} v(xcp.ru8)={312*vdd/1344} v(xcp.ru9)={288*vdd/1344}
.nodeset v(xcp.ru10)={264*vdd/1344} v(xcp.ru11)={240*vdd/1344} v(xcp.ru12)={216*vdd/1344}
.nodeset v(xcp.ru13)={192*vdd/1344} v(xcp.ru14)={168*vdd/1344} v(xcp.ru15)={144*vdd/1344}
.nodeset v(xcp.ru16)={120*vdd/1344} v(xcp.ru17)={96*vdd/1344} v(xcp.ru18)={72*vdd/1344}
.nodeset v(xcp.ru19)={48*vdd/1344} v(xcp.ru20)={24*vdd/1344} v(xcp.a0)={24*vdd/64} v(xcp.a1)={26*vdd/64}
.nodeset v(xcp.a2)={28*vdd/64} v(xcp.a3)={30*vdd/64} v(xcp.a4)={32*vdd/64} v(xcp.a5)={34*vdd/64}
.nodeset v(xcp.a6)={36*vdd/64} v(xcp.a7)={38*vdd/64} v(xcp.b0)={24*vdd/64} v(xcp.b1)={28*vdd/64}
.nodeset v(xcp.b2)={32*vdd/64} v(xcp.b3)={36*vdd/64} v(xcp.c0)={24*vdd/64} v(xcp.c1)={32*vdd/64}
.nodeset v(xcp.d0)={24*vdd/64} v(xcp.tsel)={24*vdd/64} v(xcp.pe)={vdd/2} v(xcp.ne)={vdd/2}
* pump: the rest
.nodeset v(xcp.rs)=1.7935 v(xcp.rc)=1.5414 v(xcp.pr)=0.73683 v(xcp.pcas)=0.45214 v(xcp.xaref.o1)=0.78623
.nodeset v(xcp.xaref.tp)=1.4056 v(xcp.czr)=0.67364 v(xcp.czr1)=0.67364 v(xcp.ncas)=0.9866 v(xcp.cs0)=1.7935
.nodeset v(xcp.cc)=1.5415 v(xcp.ng)=0.68392 v(xcp.gs)=0.24414 v(xcp.gb)=0.0034791 v(xcp.icpb0)={vdd}
.nodeset v(xcp.icpb1)={vdd} v(xcp.icpb2)={vdd} v(xcp.icpb3)=0 v(xcp.enb)=0 v(xcp.sp0)=1.5549 v(xcp.cs)=1.5549
.nodeset v(xcp.sp1)=1.5549 v(xcp.sp2)=1.5549 v(xcp.sp3)=1.7936 v(xcp.ps)=1.0519 v(xcp.pd2)=0.96818
.nodeset v(xcp.d)=0.90017 v(xcp.sn0)=0.27032 v(xcp.cn)=0.27033 v(xcp.sn1)=0.27032 v(xcp.sn2)=0.27032
.nodeset v(xcp.sn3)=0.0034953 v(xcp.ns)=0.8176 v(xcp.nd2)=0.8534 v(xcp.xadn.o1)=1.0313 v(xcp.xadn.tn)=0.26067
.nodeset v(xcp.xadp.o1)=0.82459 v(xcp.xadp.tp)=1.595 v(xcp.vsb0)={vdd} v(xcp.vsb1)={vdd} v(xcp.vsb2)={vdd}
.nodeset v(xcp.vsb3)={vdd} v(xcp.vsb4)={vdd} v(xcp.vsb5)={vdd} v(xcp.presetb)={vdd} v(xcp.nbl)=0 v(xcp.slp)=1.1793
.nodeset v(xcp.f1)=1.6122 v(xcp.tnp)=0.77171 v(xcp.f2)=1.2325 v(xcp.po)=0.89683 v(xcp.g1)=0 v(xcp.tpp)=0.78409
.nodeset v(xcp.g2)=0.34936 v(xcp.tpps)=1.1659 v(xcp.vfp)={vdd} v(xcp.x1)=0 v(xcp.vcp)=1.7885
.nodeset v(xcp.vcn)=0.22656 v(xcp.sbn)=1.1964 v(xcp.h1)=0.69893 v(xcp.thn)=0.1657 v(xcp.h2)=0.17599
.nodeset v(xcp.h3)=1.7318 v(vchi)=0 v(xcp.l1)=0.82765 v(xcp.tpl)=1.241 v(xcp.l2)=0 v(xcp.l3)={vdd} v(vclo)=0

* KLU; Newton first, from the start above; where it fails, gmin stepping in 100x steps (10x left ss_hot
* points to source stepping, whose 1 TOhm on every node stays for the next Newton operating points: note 301)
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=trap klu gminfactor=100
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
