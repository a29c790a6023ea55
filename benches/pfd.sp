pfd bench: reset pulse, output skews, dead zone, pfd_wide thresholds, supply current
.param tdel=0
.param tp=20n
Vdd vdd 0 {vdd}

* CLOCKS
* ideal edges through 1 kOhm into two inverters: real edges and source impedance at the pfd;
* fb = ref delayed by tdel
.subckt clkdrv a y vdd vss
Rs a ai 1k
XM1 b ai vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XM2 b ai vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XM3 y b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XM4 y b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
Vref refs 0 pulse(0 {vdd} 2n 50p 50p {tp/2-50p} {tp})
Vfb fbs 0 pulse(0 {vdd} {2n+tdel} 50p 50p {tp/2-50p} {tp})
* the drivers' own supply: i_pfd_ua is the detector's alone
Vdrv vdrv 0 {vdd}
XDr refs ref vdrv 0 clkdrv
XDf fbs fb vdrv 0 clkdrv

* DETECTOR
Xp ref fb up upb dn dnb wide vdd 0 pfd
* LOADS
* the pump's steering-switch gates (~5 fF) and wiring: estimate
Cu up 0 10f
Cub upb 0 10f
Cd dn 0 10f
Cdb dnb 0 10f
Cw wide 0 5f
.control
set num_threads=1
* ---- ZERO PHASE ERROR: CYCLES AT 62 AND 82 NS, EDGES AT VDD/2 ----
tran 5p 102n
let h = vecmax(v(vdd))/2
meas tran ur3 when v(up)=h rise=1 from=61n
meas tran uf3 when v(up)=h fall=1 from=61n
meas tran dr3 when v(dn)=h rise=1 from=61n
meas tran df3 when v(dn)=h fall=1 from=61n
meas tran tur when v(up)=h rise=1 from=81n
meas tran tdr when v(dn)=h rise=1 from=81n
meas tran tuf when v(up)=h fall=1 from=81n
meas tran tdf when v(dn)=h fall=1 from=81n
meas tran tubf when v(upb)=h fall=1 from=81n
meas tran tubr when v(upb)=h rise=1 from=81n
meas tran tdbf when v(dnb)=h fall=1 from=81n
meas tran tdbr when v(dnb)=h rise=1 from=81n
meas tran iavg avg i(Vdd) from=41n to=101n
let rp = uf3 - ur3
if (df3 - dr3) lt rp
  let rp = df3 - dr3
end
if (tuf - tur) lt rp
  let rp = tuf - tur
end
if (tdf - tdr) lt rp
  let rp = tdf - tdr
end
let rpps = rp*1e12
echo "reset_pulse_ps = $&rpps"
let sk = (tur - tdr)*1e12
echo "up_dn_skew_ps = $&sk"
let s1 = abs(tur - tubf)
let s2 = abs(tuf - tubr)
if s2 gt s1
  let s1 = s2
end
let s1 = s1*1e12
echo "up_upb_skew_ps = $&s1"
let s3 = abs(tdr - tdbf)
let s4 = abs(tdf - tdbr)
if s4 gt s3
  let s3 = s4
end
let s3 = s3*1e12
echo "dn_dnb_skew_ps = $&s3"
let ipfd = -iavg*1e6
echo "i_pfd_ua = $&ipfd"
* ---- +5 AND -5 PS: UP WIDTH MINUS DN WIDTH, CYCLE AT 42 NS ----
alterparam tdel=5p
reset
tran 5p 45n
let h = vecmax(v(vdd))/2
meas tran aur when v(up)=h rise=1 from=41n
meas tran auf when v(up)=h fall=1 from=41n
meas tran adr when v(dn)=h rise=1 from=41n
meas tran adf when v(dn)=h fall=1 from=41n
let dz1 = ((auf - aur) - (adf - adr))*1e12
echo "dz_5ps_ps = $&dz1"
alterparam tdel=-5p
reset
tran 5p 45n
let h = vecmax(v(vdd))/2
meas tran bur when v(up)=h rise=1 from=41n
meas tran buf when v(up)=h fall=1 from=41n
meas tran bdr when v(dn)=h rise=1 from=41n
meas tran bdf when v(dn)=h fall=1 from=41n
let dz2 = ((buf - bur) - (bdf - bdr))*1e12
echo "dz_m5ps_ps = $&dz2"
* ---- PFD_WIDE AT 0.3, 1 AND -1 NS: LEVEL BEFORE THE 5TH REFERENCE EDGE (82 NS) ----
alterparam tdel=0.3n
reset
tran 10p 85n
meas tran w03 find v(wide) at=81.5n
let wa = w03 gt vecmax(v(vdd))/2
echo "wide_at_0p3ns = $&wa"
alterparam tdel=1n
reset
tran 10p 85n
meas tran w10 find v(wide) at=81.5n
let wb = w10 gt vecmax(v(vdd))/2
echo "wide_at_1ns = $&wb"
alterparam tdel=-1n
reset
tran 10p 85n
meas tran wm10 find v(wide) at=81.5n
let wc = wm10 gt vecmax(v(vdd))/2
echo "wide_at_m1ns = $&wc"
.endc
.end
