"""The ring's f(band, vctrl) deck that the model and loop benches share: every band, vctrl forced at the
given points j (vctrl = (0.25 + j/16) VDD)."""
import re

import numpy as np

TAPS = "t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16"


def deck(head, nodeset, points, tmax=None):
    """The deck after head (title, includes, Vdd) with the ladder's .nodeset: per band one transient, vctrl
    stepping through points; each step's frequency from one period after a settle of 2.5 ns + 1.5 pb (one period reads within 0.02 % of two at tt, 2026-12-21). pb = the band's
    nominal period at v50 (990 -> 290 MHz, linear in 1/f); step m lasts 2.6 ns + (1.5 + 2 g_m) pb.
    Band 0 takes g_m = 1.1 x the longest period / pb seen at its point over the corners (the vco bench's
    guards) and a step of pb / 105; every later band takes g_m = 1.1 x the period / pb its neighbour just
    measured (adjacent bands differ by under 1 %: tt and ff_cold, 2026-12-21), and a step of 1/52 of the
    shortest such period (>= 50 a cycle), or tmax where given."""
    gj = {0: 1.79, 1: 1.73, 2: 1.64, 3: 1.54, 4: 1.44, 5: 1.35, 6: 1.25, 7: 1.16, 8: 1.07}
    n = len(points)
    cs = [".param c0={2n+3*pb}"]
    for m, j in enumerate(points):
        cs.append(f".param c{m + 1}={{c{m}+2.6n+(1.5+2*g{m})*pb}}")
    pwl = [f"0 {{{0.25 + points[0] / 16:.4f}*vdd}}"]
    for m in range(1, n):
        v0, v1 = 0.25 + points[m - 1] / 16, 0.25 + points[m] / 16
        pwl.append(f"{{c{m}-0.1n}} {{{v0:.4f}*vdd}} {{c{m}}} {{{v1:.4f}*vdd}}")
    gs = " ".join(f"{gj[j]:.2f}" for j in points)
    gp = " ".join(f"g{m}={gj[j]:.2f}" for m, j in enumerate(points))
    js = " ".join(str(j) for j in points)
    alters = "\n".join(f"  let gx = gv[{m}]\n  alterparam g{m} = $&gx" for m in range(n))
    return head + f"""* the ring as kagero_osc holds it: bias awake, c2d on v50 = t8, div2 and the output buffer into 100 fF on
* rp/rn. div2 held (hold = vdd): its input stage loads the ring as when it runs (within 0.007 % at tt), and
* with it running the operating point at sf_cold fell through to a transient op (2026-12-21)
Vpd pd 0 0
Xbias pd nbias pbias {TAPS} vlo vhi vdd 0 bias
Xc2d vctrl t8 nbias ap an vdd 0 c2d
Xring ap an b0 b1 b2 b3 nbias rp rn vdd 0 ring_core
Xdiv2 rp rn nbias vdd c2 vdd 0 div2
Cc2 c2 0 5f
Xoutbuf rp rn nbias clk_out vdd 0 outbuf
Cout clk_out 0 100f
* start-up kick off the balanced dc point
Ikick 0 rp PULSE(0 50u 0.1n 0.1n 0.1n 0.3n)
.param bit0=0 bit1=0 bit2=0 bit3=0 pb=1n {gp}
Vb0 b0 0 {{bit0*vdd}}
Vb1 b1 0 {{bit1*vdd}}
Vb2 b2 0 {{bit2*vdd}}
Vb3 b3 0 {{bit3*vdd}}
* step m starts at c_m
{chr(10).join(cs)}
Vctrl vctrl 0 PWL({" ".join(pwl)})
{nodeset}
* rshunt: 1 pA at 1 V from every node, for the operating point (as the loop bench, doc/notes/006)
.option method=trap klu rshunt=1e12
* the crossings are all the deck reads
.save v(rp) v(rn)
.control
set num_threads=1
set us = _j
compose jv values {js}
compose gv values {gs}
let rmin = 1/1.05
foreach bb 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x3 = floor($bb/8)
  let x2 = floor(($bb - 8*x3)/4)
  let x1 = floor(($bb - 8*x3 - 4*x2)/2)
  let x0 = $bb - 8*x3 - 4*x2 - 2*x1
  let pbv = 1e-9*(1/0.99 + $bb*(1/0.29 - 1/0.99)/15)
  let setv = 2.5e-9 + 1.5*pbv
  let cj = vector({n + 1})
  let cj[0] = 2e-9 + 3*pbv
  let m = 0
  while m < {n}
    let cj[m+1] = cj[m] + 2.6e-9 + (1.5 + 2*gv[m])*pbv
    let m = m + 1
  end
  let tstopv = cj[{n}]
  let tmaxv = {"rmin*pbv/52" if tmax is None else f"{tmax:.4e}"}
  alterparam bit0 = $&x0
  alterparam bit1 = $&x1
  alterparam bit2 = $&x2
  alterparam bit3 = $&x3
  alterparam pb = $&pbv
{alters}
  reset
  tran $&tmaxv $&tstopv 0 $&tmaxv
  let rmin = 10
  let m = 0
  while m < {n}
    let tdv = cj[m] + setv
    let tev = cj[m+1]
    let ta = 0
    let tb = 0
    meas tran ta when v(rp)=v(rn) rise=1 td=$&tdv
    meas tran tb when v(rp)=v(rn) rise=2 td=$&tdv
    let fo = 0
    if (ta > 0) & (tb > ta) & (tb < tev)
      let fo = 1/(tb - ta)
      let r = (tb - ta)/pbv
      let gv[m] = 1.1*r
      if r < rmin
        let rmin = r
      end
    end
    let jj = jv[m]
    echo "ringf_b$bb$us$&jj = $&fo"
    let m = m + 1
  end
end
.endc
.end
"""


def measure(log, points, vdd):
    """(band_v, f[band][point]) from the deck's log; ValueError names the first point with no frequency."""
    v = {m.group(1): float(m.group(2)) for m in re.finditer(r"^ringf_(\S*)\s*=\s*(\S+)", log, re.M)}
    f = np.zeros((16, len(points)))
    for b in range(16):
        for i, j in enumerate(points):
            key = f"b{b}_j{j}"
            if key not in v:
                raise ValueError(f"ring deck printed no frequency for band {b}, point {j}")
            if v[key] <= 0:
                raise ValueError(f"ring: band {b} at {0.25 + j / 16:.4f} VDD gave no two periods in its step")
            f[b, i] = v[key]
    return [(0.25 + j / 16) * vdd for j in points], f
