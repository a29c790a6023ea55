bias: kagero-clk bias block alone, unit currents, ladder taps, start-up and standby

Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
Xb pd nbias pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias
* LOAD ESTIMATE
* the consumers' mirror gates and wiring, goes when the top level is extracted: nbias 2 pF (~230 unit
* nfets of tails), pbias 1.2 pF (pump mirrors, the preset buffer's 21 units)
Cnb nbias 0 2p
Cpb pbias vdd 1.2p
* PROBES
* unit mirrors at 0.9 V drain
Xmn dmn nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5
Vmn vm dmn 0
Vdm vdm 0 {vdd}
Xmp dmp pbias vdm vdm sky130_fd_pr__pfet_01v8 W=2 L=0.5
Vmp dmp vmq 0
Vm9 vm 0 0.9
Vm9q vmq 0 0.9
* the same mirrors with drain at the diode's own voltage (copies by E-sources)
Xmn2 dmn2 nbias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5
Vmn2 en dmn2 0
En en 0 nbias 0 1
Xmp2 dmp2 pbias vdm vdm sky130_fd_pr__pfet_01v8 W=2 L=0.5
Vmp2 dmp2 ep 0
Ep ep 0 pbias 0 1
* the probes have their own supplies (vm, vdm, vmq), so i(Vdd) is the block alone

* POWER-UP COPIES
* from the all-off state: fast (100 ns) and slow (2 us) supply ramps
Vdd3 vdd3 0 pwl(0 0 2u {vdd})
Vpd3 pd3 0 0
Xb3 pd3 nb3 pb3 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 wlo whi vdd3 0 bias
Cnb3 nb3 0 2p
Cpb3 pb3 vdd3 1.2p
Vdd2 vdd2 0 pwl(0 0 100n {vdd})
Vpd2 pd2 0 0
Xb2 pd2 nb2 pb2 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 ulo uhi vdd2 0 bias
Cnb2 nb2 0 2p
Cpb2 pb2 vdd2 1.2p

.control
set num_threads=1
op
let vn = v(nbias)
let vp = v(pbias)
let inb = i(Vmn)*1e6
let ipb = i(Vmp)*1e6
echo "i_nbias_ua = $&inb"
echo "i_pbias_ua = $&ipb"
let idn = i(Vmn2)*1e6
let idp = i(Vmp2)*1e6
echo "i_diode_n_ua = $&idn"
echo "i_diode_p_ua = $&idp"
let ibias = -i(Vdd)*1e3
echo "i_bias_ma = $&ibias"
let ilad = (v(t8)-v(t7))/(v(vdd)/64)
let emax = 0
let ek = 0
let k = 0
let tk = v(t0)
foreach tap t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
  let ek = abs(v($tap) - (24 + k)/64*v(vdd))*1e3
  if ek gt emax
    let emax = ek
  end
  let k = k + 1
end
let e8 = (v(t8) - 32/64*v(vdd))*1e3
let elo = (v(vlo) - 19/64*v(vdd))*1e3
let ehi = (v(vhi) - 45/64*v(vdd))*1e3
if abs(elo) gt emax
  let emax = abs(elo)
end
if abs(ehi) gt emax
  let emax = abs(ehi)
end
echo "tap_err_max_mv = $&emax"
echo "t8_err_mv = $&e8"
echo "vlo_err_mv = $&elo"
echo "vhi_err_mv = $&ehi"
echo "vn_op = $&vn"
echo "vp_op = $&vp"
tran 0.2n 4u
meas tran i_stb_a avg i(Vdd) from=2.5u to=2.9u
let istb = -i_stb_a*1e6
echo "i_standby_ua = $&istb"
meas tran vnf find v(nbias) at=0.95u
meas tran vpf find v(pbias) at=0.95u
meas tran v0f find v(t0) at=0.95u
meas tran v16f find v(t16) at=0.95u
* settle: last time each signal is outside +-2 mV of its final value after release at 3.0005 us
let vndev = abs(v(nbias) - vnf)
let vpdev = abs(v(pbias) - vpf)
let v0dev = abs(v(t0) - v0f)
let v16dev = abs(v(t16) - v16f)
meas tran tn when vndev=2m fall=last from=3u to=4u
meas tran tp when vpdev=2m fall=last from=3u to=4u
meas tran t0s when v0dev=2m fall=last from=3u to=4u
meas tran t16s when v16dev=2m fall=last from=3u to=4u
let ts = tn
if tp gt ts
  let ts = tp
end
if t0s gt ts
  let ts = t0s
end
if t16s gt ts
  let ts = t16s
end
let tstart = (ts - 3.0005u)*1e9
echo "t_start_ns = $&tstart"
meas tran vn2f find v(nb2) at=0.95u
let vn2dev = abs(v(nb2) - vn2f)
meas tran tpu when vn2dev=2m fall=last from=0 to=0.95u
let tpow = (tpu - 100n)*1e9
echo "t_powerup_ns = $&tpow"
meas tran vn3f find v(nb3) at=3.9u
let vn3dev = abs(v(nb3) - vn3f)
let dpu = abs(vn3f - vnf)*1e3
echo "powerup_dv_mv = $&dpu"
.endc
.end
