pfd bench: reset pulse, output skews, dead zone, pfd_wide thresholds, supply current
* Ideal 50 MHz ref and fb pulses (50 ps edges, 50 % duty); fb = ref delayed by tdel.
* Prints: reset_pulse_ps  min width of up and dn at zero phase error (cycles at 62 and 82 ns, at vdd/2)
*         up_dn_skew_ps   rise of up minus rise of dn at zero phase error
*         up_upb_skew_ps, dn_dnb_skew_ps  |vdd/2 crossing of up(rise) minus upb(fall)|, and fall/rise,
*                         worst of the two edges
*         dz_5ps_ps, dz_m5ps_ps  (up width - dn width) at +5 ps and -5 ps phase error (ideal +-5)
*         wide_at_0p3ns, wide_at_1ns, wide_at_m1ns  pfd_wide (0/1) after 4 cycles at that phase
*                         error (m = fb leads)
*         i_pfd_ua        average supply current at zero phase error, 50 MHz
* Loads: 10 fF on each of up/upb/dn/dnb (estimate of the pump's switch gates and wiring, goes when
*        the pump's input capacitance is measured), 5 fF on pfd_wide.
.param tdel=0
.param tp=20n
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 2n 50p 50p {tp/2-50p} {tp})
Vfb fb 0 pulse(0 {vdd} {2n+tdel} 50p 50p {tp/2-50p} {tp})
Xp ref fb up upb dn dnb wide vdd 0 pfd
Cu up 0 10f
Cub upb 0 10f
Cd dn 0 10f
Cdb dnb 0 10f
Cw wide 0 5f
.control
set num_threads=1
* ---- zero phase error: cycles at 62 ns and 82 ns; edges timed at vdd/2 ----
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
* ---- +5 ps and -5 ps: up width minus dn width in the cycle at 42 ns ----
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
* ---- pfd_wide at 0.3 ns, 1 ns, -1 ns: level just before the 5th rising edge of ref (82 ns) ----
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
