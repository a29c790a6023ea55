cosim_smoke: kagero_logic under d_cosim (Verilator), register writes and reads at 50 MHz
* run from the project root after 'make cosim' (make cosim-smoke)
* delays given explicitly (XSPICE defaults 1 ns): adc_bridge 10 ps, d_cosim 100 ps, dac_bridge 100 ps

.param vdd=1.8
Vdd vdd 0 {vdd}

* 50 MHz reference, rising edge (crossing vdd/2) at 10 ns + 20k ns
Vref ref 0 PULSE(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)
.model adc_clk adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=10p fall_delay=10p)
a_ref [ref] [ref_clk] adc_clk

* register port stimulus; fb_clk, pfd_wide, vc_lo, vc_hi held at 0
.model bus_src d_source(input_file="tests/cases/cosim_smoke.vec")
a_bus [rst_n reg_re reg_we wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 a3 a2 a1 a0 fb_clk pfd_wide vc_lo vc_hi] bus_src

* the logic: din[19:0] = {vc_hi, vc_lo, pfd_wide, fb_clk, reg_re, reg_we, reg_wdata[7:0],
* reg_addr[3:0], rst_n, ref_clk}; dout[29:0] = {div_hold, reg_rdata[7:0], lock, pd, vsel[5:0], preset,
* cp_en, msel[2:0], icp[3:0], band[3:0]}; d_cosim lists each vector MSB first (rtl/kagero_cosim.sv)
.model kagero_logic_model d_cosim(simulation="build/cosim/kagero_cosim.so" delay=100p)
a_logic [vc_hi vc_lo pfd_wide fb_clk reg_re reg_we wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 a3 a2 a1 a0 rst_n ref_clk]
+ [d_div_hold d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0 d_lock d_pd d_vs5 d_vs4 d_vs3 d_vs2 d_vs1 d_vs0
+  d_preset d_cp_en d_m2 d_m1 d_m0 d_icp3 d_icp2 d_icp1 d_icp0 d_b3 d_b2 d_b1 d_b0] kagero_logic_model

* digital to CMOS levels for the analog blocks
.model dac_cmos dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
a_ctl [d_b0 d_b1 d_b2 d_b3 d_icp0 d_icp1 d_icp2 d_icp3 d_m0 d_m1 d_m2 d_vs0 d_vs1 d_vs2 d_vs3 d_vs4
+      d_vs5 d_cp_en d_preset d_pd d_lock]
+     [b0 b1 b2 b3 icp0 icp1 icp2 icp3 m0 m1 m2 vs0 vs1 vs2 vs3 vs4 vs5 cp_en preset pd lock] dac_cmos
a_rd  [d_rd0 d_rd1 d_rd2 d_rd3 d_rd4 d_rd5 d_rd6 d_rd7] [rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7] dac_cmos

.control
set num_threads=1
tran 20p 540n

* decode at vdd/2
let vth  = 0.5 * v(vdd)[0]
let band = (v(b3) gt vth)*8 + (v(b2) gt vth)*4 + (v(b1) gt vth)*2 + (v(b0) gt vth)
let icp  = (v(icp3) gt vth)*8 + (v(icp2) gt vth)*4 + (v(icp1) gt vth)*2 + (v(icp0) gt vth)
let msel = (v(m2) gt vth)*4 + (v(m1) gt vth)*2 + (v(m0) gt vth)
let vsel = (v(vs5) gt vth)*32 + (v(vs4) gt vth)*16 + (v(vs3) gt vth)*8 + (v(vs2) gt vth)*4
+        + (v(vs1) gt vth)*2 + (v(vs0) gt vth)
let cpen = v(cp_en) gt vth
let pre  = v(preset) gt vth
let pdn  = v(pd) gt vth
let lck  = v(lock) gt vth
let rd   = (v(rd7) gt vth)*128 + (v(rd6) gt vth)*64 + (v(rd5) gt vth)*32 + (v(rd4) gt vth)*16
+        + (v(rd3) gt vth)*8 + (v(rd2) gt vth)*4 + (v(rd1) gt vth)*2 + (v(rd0) gt vth)

* expected values 15 ns after the edges at 30, 90, 110, ... 510 ns (the .vec file's comments say
* what each edge samples): reset values in reset, pd high until the edge at 110 ns; the write at
* 90 ns is ignored (the reset synchroniser releases the registers at that edge); each write shows
* at its own edge; reads return what was written, saturated msel/vsel, STATUS.standby, restart not
* stored, 0 at 0x9.
compose tchk  values 45n 105n 125n 145n 165n 185n 205n 225n 245n 265n 285n 305n 325n 345n 365n 385n 405n 425n 445n 465n 485n 505n 525n
compose eband values 0 0 10 10 10 10 10 10 10 10 10 10 10 10 10 10 5 5 5 5 5 5 5
compose eicp  values 8 8 8 5 5 5 5 5 5 5 5 5 5 5 5 5 5 10 10 10 10 10 10
compose emsel values 4 4 4 4 2 2 2 2 2 2 2 2 4 4 4 4 4 4 4 4 4 4 4
compose evsel values 16 16 16 16 16 31 31 31 31 31 31 31 31 32 32 32 32 32 32 32 32 32 32
compose ecpen values 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose epre  values 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose epdn  values 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0 0 0 0
compose erd   values 0 0 0 0 0 0 0 0 10 53 53 4 4 4 32 32 32 32 10 4 4 0 4

let nfail = 0
let nchk = 0
let i = 0
while i lt length(tchk)
  let t = tchk[i]
  meas tran g_band find band at=$&t
  meas tran g_icp  find icp  at=$&t
  meas tran g_msel find msel at=$&t
  meas tran g_vsel find vsel at=$&t
  meas tran g_cpen find cpen at=$&t
  meas tran g_pre  find pre  at=$&t
  meas tran g_pdn  find pdn  at=$&t
  meas tran g_lck  find lck  at=$&t
  meas tran g_rd   find rd   at=$&t
  echo CHECK t=$&t band=$&g_band icp=$&g_icp msel=$&g_msel vsel=$&g_vsel cp_en=$&g_cpen preset=$&g_pre pd=$&g_pdn lock=$&g_lck rdata=$&g_rd
  let e = eband[i]
  if g_band ne e
    echo FAIL t=$&t band got $&g_band expected $&e
    let nfail = nfail + 1
  end
  let e = eicp[i]
  if g_icp ne e
    echo FAIL t=$&t icp got $&g_icp expected $&e
    let nfail = nfail + 1
  end
  let e = emsel[i]
  if g_msel ne e
    echo FAIL t=$&t msel got $&g_msel expected $&e
    let nfail = nfail + 1
  end
  let e = evsel[i]
  if g_vsel ne e
    echo FAIL t=$&t vsel got $&g_vsel expected $&e
    let nfail = nfail + 1
  end
  let e = ecpen[i]
  if g_cpen ne e
    echo FAIL t=$&t cp_en got $&g_cpen expected $&e
    let nfail = nfail + 1
  end
  let e = epre[i]
  if g_pre ne e
    echo FAIL t=$&t preset got $&g_pre expected $&e
    let nfail = nfail + 1
  end
  let e = epdn[i]
  if g_pdn ne e
    echo FAIL t=$&t pd got $&g_pdn expected $&e
    let nfail = nfail + 1
  end
  if g_lck ne 0
    echo FAIL t=$&t lock got $&g_lck expected 0
    let nfail = nfail + 1
  end
  let e = erd[i]
  if g_rd ne e
    echo FAIL t=$&t rdata got $&g_rd expected $&e
    let nfail = nfail + 1
  end
  let nchk = nchk + 9
  let i = i + 1
end

* latency: the first accepted write (BAND = 10, sampled at the edge at 110 ns, the 6th) to b1
meas tran t_edge when v(ref)=$&vth rise=6
meas tran t_b1   when v(b1)=$&vth rise=1
let lat_ns = (t_b1 - t_edge) * 1e9
echo write_edge_to_output_ns = $&lat_ns

echo cosim_smoke_checks = $&nchk
echo cosim_smoke_failures = $&nfail
if nfail gt 0
  quit 1
end
if nchk lt 207
  echo FAIL fewer checks than samples x fields
  quit 1
end
quit 0
.endc
.end
