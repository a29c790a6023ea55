#!/usr/bin/env python3
"""The model bench: tables measured at the corner, then the trimmed loop, cold start and jitter."""
import csv
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
# the project root first: this script's own name would hide the package model/
sys.path[0] = ROOT

from model import sampled  # noqa: E402
from model import tables as mtables  # noqa: E402
from benches.nodesets import op_nodeset  # noqa: E402
from benches import ring_table  # noqa: E402

DIR, HEADER, NETLIST = (os.path.abspath(os.environ[k]) if os.environ.get(k) else ""
                        for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
CORNER = os.environ.get("SIGNOFF_CORNER", "")
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))
TEMP = float(os.environ.get("SIGNOFF_TEMP", "nan"))

TREF = 20e-9
RATIOS = (8, 10, 12, 14, 16)
# ring table points j: vctrl = (0.25 + j/16) VDD; the slopes at v25 and v75 need j = 1 and 7
RING_J = (0, 1, 2, 3, 4, 5, 6, 7, 8)
# pump table points: 0.25, 0.375, 0.5, 0.625, 0.75 VDD
CP_FRAC = (0.25, 0.375, 0.5, 0.625, 0.75)
# pump codes measured: each bit alone and all four; the other codes from their bits (pump_rows)
CP_CODES = (1, 2, 4, 8, 15)
T0 = time.time()


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def ngspice(name, text, may_fail=()):
    """Write DIR/name.sp, run it, return its log; a failed run ends the bench. A failed measure named in
    may_fail (one a deck's search expects, guarded in the deck) is not a failure."""
    path = os.path.join(DIR, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(DIR, f"{name}.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=DIR, stdout=f, stderr=subprocess.STDOUT)
    out = open(log, errors="replace").read()
    judged = "\n".join(x for x in out.splitlines()
                       if not any(re.search(rf"Error: measure\s+{m}\s", x) for m in may_fail))
    if r.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation interrupted|Timestep too small|"
                                      r"no convergence|doAnalyses: .*failed", judged, re.M | re.I):
        fail(f"ngspice failed on {name}.sp (see {log})")
    return out


def values(log, key):
    """Every 'key ... = number' line of a log, as {rest of name: value}."""
    d = {}
    for m in re.finditer(rf"^{key}(\S*)\s*=\s*(\S+)", log, re.M):
        d[m.group(1)] = float(m.group(2))
    return d


def ladder_nodeset(xb, taps=""):
    """.nodeset of the bias ladder, node k of 64 at k/64 VDD, its bottom at vss (doc/notes/007: the op at
    ff_cold)."""
    named = {19: taps + "vlo", 45: taps + "vhi"}
    named.update({24 + i: f"{taps}t{i}" for i in range(17)})
    nodes = [(xb + ".ltop", VDD)]
    nodes += [(named.get(k, f"{xb}.l{k}"), k / 64 * VDD) for k in range(1, 64)]
    return "\n".join(".nodeset " + " ".join(f"v({n})={v:.4f}" for n, v in nodes[i:i + 8])
                     for i in range(0, len(nodes), 8))


def head(title):
    return f"""{title}
.include {HEADER}
.include {NETLIST}
.include {ROOT}/blocks/kagero_top.spice
Vdd vdd 0 {{vdd}}
"""


TAPS = ring_table.TAPS


# ---------------------------------------------------------------------------------------------
# RING: f(band, vctrl)
# ---------------------------------------------------------------------------------------------
def measure_ring():
    """f(band, vctrl) at RING_J (benches/ring_table.py)."""
    log = ngspice("ring", ring_table.deck(head("model: ring f(band, vctrl)"), ladder_nodeset("xbias"), RING_J))
    try:
        return ring_table.measure(log, RING_J, VDD)
    except ValueError as e:
        fail(str(e))


# ---------------------------------------------------------------------------------------------
# PUMP, FILTER, PRESET BUFFER
# ---------------------------------------------------------------------------------------------
def pump_circuit():
    """bias + c2d + lpf + cp, up and dn from ideal sources, vctrl forced by Va and C1's plate tied to it
    through the 0 V source Vz; R from a second lpf with 1 V across."""
    return head("model: pump currents, leakage, preset buffer, filter") + f"""Vpd pd 0 0
Xbias pd nbias pbias {TAPS} vlo vhi vdd 0 bias
* the loads on vctrl as in kagero_top: c2d, the pump, the filter (the ring on ap/an moves c2d's input
* capacitance by well under 1 fF: left out)
Xc2d vctrl t8 nbias ap an vdd 0 c2d
Xlpf vctrl vcz 0 lpf
Xcp up upb dn dnb i0 i1 i2 i3 en pre vs0 vs1 vs2 vs3 vs4 vs5 {TAPS} vlo vhi
+ nbias pbias vctrl vcz vclo vchi vdd 0 cp
Va vctrl 0 DC {0.5 * VDD} AC 1
Vz vctrl vcz 0
* the filter resistor alone: 1 V across a second lpf
Xr rt rb 0 lpf
Vrt rt 0 1
Vrb rb 0 0
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
* code bits: code 8 (Vcd = -1) or CP_CODES[Vcd] (Vcd = 0..4: 1, 2, 4, 8, 15)
Vcd cd 0 -1
Bi0 i0 0 V = ((v(cd) > -0.5 && v(cd) < 0.5) || v(cd) > 3.5) ? {{vdd}} : 0
Bi1 i1 0 V = ((v(cd) > 0.5 && v(cd) < 1.5) || v(cd) > 3.5) ? {{vdd}} : 0
Bi2 i2 0 V = ((v(cd) > 1.5 && v(cd) < 2.5) || v(cd) > 3.5) ? {{vdd}} : 0
Bi3 i3 0 V = (v(cd) < -0.5 || v(cd) > 2.5) ? {{vdd}} : 0
Ven en 0 {{vdd}}
Vpre pre 0 0
Vs0 vs0 0 0
Vs1 vs1 0 0
Vs2 vs2 0 0
Vs3 vs3 0 0
Vs4 vs4 0 0
Vs5 vs5 0 0
"""


def pump_op_deck():
    """The pump deck's circuit at v50, pump on and idle: its operating point by gmin stepping, every node
    voltage printed for the second deck's .nodeset."""
    return pump_circuit() + f"""{ladder_nodeset("xbias")}
* gmin stepping at once, in 30x steps: Newton from zero does not converge on the pump (as in pfdcp)
.options reltol=1e-4 abstol=1e-13 klu noopiter gminfactor=30
.control
set num_threads=1
op
print all > pump_op.txt
.endc
.end
"""


def pump_deck(nodeset):
    """The pump circuit with .nodeset of every node at its v50 operating point (pump_op_deck): each static
    point is an operating point of its own that starts from there (tens of Newton iterations where gmin
    stepping took about 500 a point, and a dc sweep steps gmin at every point: doc/notes/311).
    C1 (i(Vz)) and C2 with every load on vctrl (i(Va) - i(Vz)) by ac at v50 and 2 MHz, pump on and idle.
    Static currents into vctrl (i(Va)) over CP_FRAC: idle, then up (up = 1) and down (dn = 1) for each
    code of CP_CODES (Vcd steps the code's index). Preset buffer (pump off): tap 32 against vctrl at v25
    and tap 0 against v75 (slew currents), +-5 mV about tap 32 (conductance). Leakage in standby: pd = 1,
    pump and preset off, v50."""
    vs = " ".join(f"{x * VDD:.6g}" for x in CP_FRAC)

    def sweep(key, ind=""):
        """One operating point a vctrl point of CP_FRAC, each printing tab_KEY<k> = i(Va)."""
        body = ["set k = 0", f"foreach va {vs}", "  alter Va dc = $va", "  op", "  let x = i(Va)",
                f'  echo "tab_{key}$k = $&x"', "  let kn = $k + 1", '  set k = "$&kn"', "end"]
        return "".join(ind + x + "\n" for x in body)

    updn = ""
    for st, (u, ub, d, db) in (("up", ("$&vd", 0, 0, "$&vd")), ("dn", (0, "$&vd", "$&vd", 0))):
        updn += f"""alter Vup dc = {u}
alter Vupb dc = {ub}
alter Vdn dc = {d}
alter Vdnb dc = {db}
set ic = 0
foreach cd {" ".join(str(c) for c in CP_CODES)}
  alter Vcd dc = $ic
{sweep(st + "$cd$us", "  ")}  let icn = $ic + 1
  set ic = "$&icn"
end
"""
    return pump_circuit() + f"""{nodeset}
* Newton first: every point starts from the v50 operating point; gmin stepping in 30x steps if it fails
.options reltol=1e-4 abstol=1e-13 klu gminfactor=30
* what the deck reads, no other vector in the 61 operating points' plots
.save i(Va) i(Vz) i(Vrt) v(t0) v(t16) v(vlo) v(vhi)
.control
set num_threads=1
set us = _j
let vd = {VDD}
* ---- R, C1, C2 with the loads on vctrl (ac at v50, pump on and idle) ----
op
let rr = 1/abs(i(Vrt))
echo "tab_R = $&rr"
let t0v = v(t0)
let t16v = v(t16)
let vlov = v(vlo)
let vhiv = v(vhi)
set t0s = "$&t0v"
set t16s = "$&t16v"
echo "tab_v25 = $&t0v"
echo "tab_v75 = $&t16v"
echo "tab_vlo = $&vlov"
echo "tab_vhi = $&vhiv"
ac lin 1 2e6 2e6
let w = 2*pi*2e6
let c1 = abs(imag(i(Vz)))/w
let ct = abs(imag(i(Va)))/w
let c2 = ct - c1
echo "tab_C1 = $&c1"
echo "tab_C2 = $&c2"
* ---- leakage, pump on and idle ----
{sweep("idle_")}* ---- up and down currents of every code ----
{updn}alter Vcd dc = -1
* ---- preset buffer: pump off; tap 32 against vctrl at v25, tap 0 against v75; conductance at the tap ----
alter Vup dc = 0
alter Vupb dc = $&vd
alter Vdn dc = 0
alter Vdnb dc = $&vd
alter Ven dc = 0
alter Vpre dc = $&vd
alter Vs5 dc = $&vd
alter Va dc = $t0s
op
let x = i(Va)
echo "tab_pre_src = $&x"
let va1 = $t16s - 0.005
alter Va dc = $&va1
op
let ia = i(Va)
set ias = "$&ia"
let va1 = $t16s + 0.005
alter Va dc = $&va1
op
let gp = abs(i(Va) - $ias)/0.01
echo "tab_g_preset = $&gp"
alter Vs5 dc = 0
alter Va dc = $t16s
op
let x = i(Va)
echo "tab_pre_snk = $&x"
* ---- leakage in standby: pump off, preset off, bias off (pd = 1) ----
alter Vpre dc = 0
alter Vpd dc = $&vd
let vm = 0.5*vd
alter Va dc = $&vm
op
let x = i(Va)
echo "tab_leak = $&x"
.endc
.end
"""


def measure_pump():
    deck = pump_op_deck()
    ngspice("pump_op", deck)
    if not os.path.exists(os.path.join(DIR, "pump_op.txt")):
        fail("the pump's operating point deck wrote no pump_op.txt")
    log = ngspice("pump", pump_deck(op_nodeset(os.path.join(DIR, "pump_op.txt"), deck, fail)))
    t = values(log, "tab_")
    need = ["R", "C1", "C2", "v25", "v75", "vlo", "vhi", "pre_src", "pre_snk", "g_preset", "leak"]
    for k in need:
        if k not in t:
            fail(f"pump deck printed no tab_{k}")
    idle = np.array([t[f"idle_{k}"] for k in range(len(CP_FRAC))])
    meas = {}
    for st, sign in (("up", 1), ("dn", -1)):
        for c in CP_CODES:
            if f"{st}{c}_j0" not in t:
                fail(f"pump deck printed no {st} current for code {c}")
            meas[st, c] = sign * (np.array([t[f"{st}{c}_j{k}"] for k in range(len(CP_FRAC))]) - idle)
    return t, idle, pump_rows(meas, "up"), pump_rows(meas, "dn")


def pump_rows(meas, st):
    """Rows of codes 0..15 from the measured codes 1, 2, 4, 8, 15:
        I(c) = sum of its bits' I + (I(15) - sum of the four bits) (popcount(c) - 1) / 3,
    the measured interaction of code 15 shared by the number of bits on (exact at the measured codes)."""
    bits = [meas[st, 1 << b] for b in range(4)]
    extra = meas[st, 15] - sum(bits)
    rows = []
    for c in range(16):
        on = [b for b in range(4) if c >> b & 1]
        if not on:
            rows.append(np.zeros(len(CP_FRAC)))
        else:
            rows.append(sum(bits[b] for b in on) + extra * (len(on) - 1) / 3)
    return [list(r) for r in rows]


# ---------------------------------------------------------------------------------------------
# DETECTOR: reset pulse
# ---------------------------------------------------------------------------------------------
def pfd_deck():
    """ref and fb together at 50 MHz, the pump at code 8 with vctrl forced at v50: the narrower of the up
    and dn pulses in the second cycle at vdd/2, and the charge into vctrl over that cycle (20-40 ns)."""
    return head("model: detector reset pulse") + f"""Vpd pd 0 0
Xbias pd nbias pbias {TAPS} vlo vhi vdd 0 bias
Vref ref 0 PULSE(0 {{vdd}} 2n 50p 50p 9.95n 20n)
Vfb fb 0 PULSE(0 {{vdd}} 2n 50p 50p 9.95n 20n)
Xp ref fb up upb dn dnb wide vdd 0 pfd
Xcp up upb dn dnb 0 0 0 i3 vdd 0 0 0 0 0 0 0 {TAPS} vlo vhi nbias pbias vc vc vclo vchi vdd 0 cp
Vi3 i3 0 {{vdd}}
Vvc vc 0 {0.5 * VDD}
* charge into vctrl: Cq integrates a copy of the pump's current; Rq gives qn a dc path (10 us), its
* loss over the cycle added back as the integral of v(qn) / Rq
Fq 0 qn Vvc 1
Cq qn 0 1p
Rq qn 0 1e7
{ladder_nodeset("xbias")}
* the pulses and the charge are all the deck reads
.save v(up) v(dn) v(qn)
.control
set num_threads=1
tran 5p 41n 0 20p
meas tran qa find v(qn) at=20n
meas tran qb find v(qn) at=40n
meas tran qi integ v(qn) from=20n to=40n
let q = 1e-12*(qb - qa) + qi/1e7
echo "tab_q_cycle = $&q"
let h = {VDD / 2}
meas tran ur when v(up)=h rise=1 from=21n
meas tran uf when v(up)=h fall=1 from=21n
meas tran dr when v(dn)=h rise=1 from=21n
meas tran df when v(dn)=h fall=1 from=21n
let w = uf - ur
if (df - dr) < w
  let w = df - dr
end
echo "tab_t_rst = $&w"
.endc
.end
"""


def measure_pfd():
    t = values(ngspice("pfd", pfd_deck()), "tab_")
    if "t_rst" not in t or not (20e-12 < t["t_rst"] < 2e-9):
        fail(f"pfd deck: no reset pulse measured ({t.get('t_rst')})")
    if "q_cycle" not in t:
        fail("pfd deck: no charge measured")
    return t["t_rst"], t["q_cycle"]



# ---------------------------------------------------------------------------------------------
# PRESET WINDOWS (R16)
# ---------------------------------------------------------------------------------------------
def measure_preset():
    """The preset deck's window errors at this corner: every 'err_NAME_pct = x' line it prints (NAME =
    v50 the search window; v25, v75, v50t the trim windows), as relative errors."""
    src = os.path.join(ROOT, "benches/preset.sp")
    if not os.path.exists(src):
        fail("benches/preset.sp is missing")
    lines = open(src).read().splitlines()
    text = f"{lines[0]}\n.include {HEADER}\n.include {NETLIST}\n" + "\n".join(lines[1:]) + "\n"
    text = text.replace("$ROOT", ROOT)
    # the preset bench's may_fail in signoff/kagero.toml: the window search's probe past a window's end
    log = ngspice("preset", text, may_fail=("tb",))
    err = {m.group(1): float(m.group(2)) / 100
           for m in re.finditer(r"^err_(\w+)_pct\s*=\s*(\S+)", log, re.M)}
    missing = [k for k in ("v25", "v75", "v50t") if k not in err]
    if missing:
        fail(f"the preset deck printed no window error for {', '.join(missing)} (err_NAME_pct = x)")
    return err


def measure_tables(with_preset=True):
    """Every table of model.tables at this corner, written to DIR/tables.json. Without the preset deck
    (tables for the logic bench, whose sampled loop slews and settles the preset itself) preset_err
    is empty."""
    band_v, f = measure_ring()
    t, idle, up, dn = measure_pump()
    t_rst, q_cycle = measure_pfd()
    preset_err = measure_preset() if with_preset else {}
    cp_v = [x * VDD for x in CP_FRAC]
    tab = mtables.Tables(
        corner=CORNER, vdd=VDD, temp=TEMP, band_v=band_v, f_out=f.tolist(),
        cp_v=cp_v, icp_up=up, icp_dn=dn, leak=t["leak"],
        R=t["R"], C1=t["C1"], C2=t["C2"], t_rst=t_rst,
        v25=t["v25"], v75=t["v75"], vlo=t["vlo"], vhi=t["vhi"],
        i_preset=min(abs(t["pre_src"]), abs(t["pre_snk"])), preset_err=preset_err,
        g_preset=t["g_preset"], leak_on=float(idle[len(CP_FRAC) // 2]),
        q_rst=q_cycle - (up[8][2] - dn[8][2]) * t_rst - float(idle[2]) * TREF,
        generated=f"measured by benches/model.py (measure_tables{'' if with_preset else ', no preset deck'}) "
                  f"at {CORNER}, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}")
    tab.save(os.path.join(DIR, "tables.json"))
    return tab


# ---------------------------------------------------------------------------------------------
# BANDWIDTH AND PEAKING AFTER TRIM
# ---------------------------------------------------------------------------------------------
def lock_voltage(tab, band, f_t):
    """vctrl with f(band, vctrl) = f_t inside the table (bisection; 1/f falls monotonically in vctrl)."""
    from scipy.optimize import brentq
    return brentq(lambda v: float(tab.f(band, v)) - f_t, tab.band_v[0], tab.band_v[-1], xtol=1e-7)


def trim_cases(tab):
    """Every (N, band, lock point) the trim must serve, with the count spreads of R15.
    Bands: those whose middle half holds N / Tref. Lock points: the target itself, and the target moved
    to either middle-half edge by scaling the band's curve, s = f_t / f(band, v_edge) (a corner or layout
    that shifts the band): counts c = 16 Tref s f(band, v) at v25, v50, v75 (both fb edges over 64 cycles
    at N = 8), times (1 + the preset window's error) when the preset deck gave one; Kvco = s Kvco(band,
    v_lock). Spreads: counts as rounded; c25 - 1, c75 + 1 (Delta 2 high) then the code one step low;
    c25 + 1, c75 - 1 (Delta 2 low) then the code one step high."""
    e25 = tab.preset_err.get("v25", 0.0)
    e50 = tab.preset_err.get("v50t", 0.0)
    e75 = tab.preset_err.get("v75", 0.0)
    v50 = 0.5 * (tab.v25 + tab.v75)
    rows = []
    for N in RATIOS:
        f_t = N / TREF
        bands = [b for b in range(16) if tab.f(b, tab.v25) <= f_t <= tab.f(b, tab.v75)]
        if not bands:
            rows.append(dict(N=N, band=None))
            continue
        for b in bands:
            for where in ("target", "v25", "v75"):
                if where == "target":
                    s, v = 1.0, lock_voltage(tab, b, f_t)
                else:
                    v = tab.v25 if where == "v25" else tab.v75
                    s = f_t / float(tab.f(b, v))
                x25 = 16 * TREF * s * float(tab.f(b, tab.v25)) * (1 + e25)
                x50 = 16 * TREF * s * float(tab.f(b, v50)) * (1 + e50)
                x75 = 16 * TREF * s * float(tab.f(b, tab.v75)) * (1 + e75)
                c25, c50, c75 = int(round(x25)), int(round(x50)), int(round(x75))
                kv = s * float(tab.kvco(b, v))
                for spread, d25, d75, dcode in (("nominal", 0, 0, 0), ("delta+2;code-1", -1, 1, -1),
                                                ("delta-2;code+1", 1, -1, 1)):
                    rows.append(dict(N=N, band=b, where=where, spread=spread, v=v, kvco=kv,
                                     c25=c25 + d25, c50=c50, c75=c75 + d75, ct=16 * N, dcode=dcode))
    return rows


def rtl_trim(rows):
    """Codes of the RTL's trim law (tests/logic/run_model_cases.py --trim-law) for every row."""
    path = os.path.join(DIR, "trim_cases.csv")
    with open(path, "w") as f:
        f.write("# N, c25, c50, c75, ct\n")
        for r in rows:
            if r["band"] is not None:
                f.write(f"{r['N']},{r['c25']},{r['c50']},{r['c75']},{r['ct']}\n")
    out = run_cmd(["python3", "tests/logic/run_model_cases.py", "--trim-law", path,
                   "--out", os.path.join(DIR, "trim_law")], "trim law")
    codes = {}
    for m in re.finditer(r"^N=(\d+) c25=(\d+) c50=(\d+) c75=(\d+) ct=(\d+) code=(\d+)", out, re.M):
        codes[tuple(int(m.group(k)) for k in range(1, 6))] = int(m.group(6))
    for r in rows:
        if r["band"] is None:
            continue
        key = (r["N"], r["c25"], r["c50"], r["c75"], r["ct"])
        if key not in codes:
            fail("the RTL's trim law printed no code for N={} c25={} c50={} c75={} ct={}".format(*key))
        r["code"] = min(15, max(1, codes[key] + r["dcode"]))
    return rows


def run_cmd(cmd, what):
    r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(DIR, what.replace(" ", "_") + ".log"), "w") as f:
        f.write(r.stdout)
    if r.returncode != 0:
        fail(f"{what} failed (exit {r.returncode}): {r.stdout.strip().splitlines()[-1:] if r.stdout else ''}")
    return r.stdout


def bandwidths(tab, rows):
    """bw and peaking of every row: the z-domain loop at Icp = (Iup + Idn)/2 of the row's code at its lock
    voltage, its Kvco, the table's R, C1, C2 and reset pulse."""
    from model import zdomain
    worst = dict(bw_min=math.inf, bw_max=-math.inf, peak=-math.inf)
    with open(os.path.join(DIR, "bandwidth.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["N", "band", "lock", "spread", "c25", "c50", "c75", "ct", "code", "vctrl_v", "kvco_mhz_v",
                    "icp_ua", "fc_mhz", "bw_mhz", "peak_db"])
        for r in rows:
            if r["band"] is None:
                # a failing value for every row, not a missing one
                print(f"model: no band's middle half holds {r['N'] * 50} MHz")
                worst["bw_min"], worst["bw_max"], worst["peak"] = 0.0, 99e6, 99.0
                continue
            iu, idn = tab.icp(r["code"], r["v"])
            p = zdomain.LoopParams(N=r["N"], Icp=0.5 * (iu + idn), R=tab.R, C1=tab.C1, C2=tab.C2,
                                   Kvco=r["kvco"], Tref=TREF, t_rst=tab.t_rst)
            bw, pk = zdomain.bandwidth_hz(p), zdomain.peaking_db(p)
            if not math.isfinite(bw):
                fail(f"no -3 dB point for N={r['N']} band {r['band']} {r['where']} {r['spread']}")
            worst["bw_min"] = min(worst["bw_min"], bw)
            worst["bw_max"] = max(worst["bw_max"], bw)
            worst["peak"] = max(worst["peak"], pk)
            w.writerow([r["N"], r["band"], r["where"], r["spread"], r["c25"], r["c50"], r["c75"], r["ct"], r["code"],
                        f"{r['v']:.4f}", f"{r['kvco'] / 1e6:.1f}", f"{p.Icp * 1e6:.2f}",
                        f"{zdomain.crossover_hz(p) / 1e6:.3f}", f"{bw / 1e6:.3f}", f"{pk:.3f}"])
    return worst


# ---------------------------------------------------------------------------------------------
# COLD START (the RTL around the sampled loop) AND JITTER
# ---------------------------------------------------------------------------------------------
def cold_starts():
    out = run_cmd(["python3", "tests/logic/run_model_cases.py", "--tables", os.path.join(DIR, "tables.json"),
                   "--out", os.path.join(DIR, "cold_start")], "cold start")
    res = {}
    for key in ("cold_start_max_us", "outside_middle_count"):
        m = re.search(rf"^{key}\s*=\s*(\S+)", out, re.M)
        if not m:
            fail(f"tests/logic/run_model_cases.py printed no {key}")
        res[key] = float(m.group(1))
    res["locks"] = {int(m.group(1)): (int(m.group(2)), int(m.group(3)), float(m.group(4)))
                    for m in re.finditer(r"^N=(\d+) band=(\d+) code=(\d+) c25=\d+ c75=\d+ vctrl=(\S+)", out, re.M)}
    if 16 not in res["locks"]:
        fail("tests/logic/run_model_cases.py printed no line for N = 16")
    res["band16"], res["code16"], res["v16"] = res["locks"][16]
    return res, out


def relocks():
    """Standby exits and an in-band ratio change at N = 16 (tests/logic/run_model_cases.py --relock)."""
    out = run_cmd(["python3", "tests/logic/run_model_cases.py", "--tables", os.path.join(DIR, "tables.json"),
                   "--relock", "--out", os.path.join(DIR, "relock")], "relock")
    m = re.search(r"^relock_max_us\s*=\s*(\S+)", out, re.M)
    if not m:
        fail("tests/logic/run_model_cases.py --relock printed no relock_max_us")
    return float(m.group(1))


def jitter(tab, band, code, vctrl):
    """JITTER's sources at 800 MHz in the band, at the control voltage and the pump code of the N = 16
    lock, shaped by the z-domain loop of that lock."""
    import importlib.util
    from model import zdomain
    src = os.path.join(ROOT, "benches/jitter_meas.py")
    if not os.path.exists(src) or not os.path.exists(os.path.join(ROOT, "model/noise.py")):
        fail("benches/jitter_meas.py or model/noise.py is missing: no jitter figure")
    spec = importlib.util.spec_from_file_location("jitter_meas", src)
    jm = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(jm)
    from model import noise
    try:
        # the loop (R, C1, C2, the pump's duty t_rst in noise.pump_psd) is the tables': no decks of its own
        sources = jm.measure(os.path.join(DIR, "jitter"), HEADER, NETLIST, VDD, band, vctrl, code,
                             loop_values=False)
    except RuntimeError as e:
        fail(f"the jitter sources could not be measured: {e}")
    iu, idn = tab.icp(code, vctrl)
    p = zdomain.LoopParams(N=16, Icp=0.5 * (iu + idn), R=tab.R, C1=tab.C1, C2=tab.C2,
                           Kvco=float(tab.kvco(band, vctrl)), Tref=TREF, t_rst=tab.t_rst)
    rms, parts = noise.jitter_ps(sources, p)
    bad = [k for k, v in parts.items() if not math.isfinite(v)]
    if not math.isfinite(rms) or bad:
        fail(f"the jitter is not a number (jitter_ps {rms}; sources {', '.join(bad)})")
    return rms, parts, sources.get("sim_s", float("nan"))


def main():
    """Tables, then bw_min_mhz, bw_max_mhz, peak_max_db (trim law and z-domain), cold_start_max_us,
    outside_middle_count and relock_max_us (the RTL around the sampled loop), spur_dbc (the sampled loop
    locked at each ratio), jitter_ps; any failed simulation or missing figure exits 1.
    KAGERO_MODEL_TABLES_ONLY=1 stops after the tables (make tables)."""
    for var, val in (("SIGNOFF_DIR", DIR), ("SIGNOFF_HEADER", HEADER), ("SIGNOFF_NETLIST", NETLIST)):
        if not val:
            fail(f"{var} is not set: run me through signoff (signoff sim signoff/kagero.toml model)")
    with open(os.path.join(DIR, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    only = os.environ.get("KAGERO_MODEL_TABLES_ONLY") == "1"
    tab = measure_tables(with_preset=not only)
    print(f"t_tables_s = {time.time() - T0:.1f}")
    print(f"rho = {tab.rho(1):.5f}")
    print(f"c2_pf = {tab.C2 * 1e12:.4f}")
    print(f"c1_pf = {tab.C1 * 1e12:.3f}")
    print(f"r_kohm = {tab.R / 1e3:.3f}")
    print(f"t_rst_ps = {tab.t_rst * 1e12:.1f}")
    print(f"i_preset_ua = {tab.i_preset * 1e6:.1f}")
    print(f"leak_pa = {tab.leak * 1e12:.2f}")
    print(f"q_rst_fc = {tab.q_rst * 1e15:.3f}")
    if only:
        return

    rows = rtl_trim(trim_cases(tab))
    worst = bandwidths(tab, rows)
    print(f"trim_cases = {sum(1 for r in rows if r['band'] is not None)}")
    print(f"bw_min_mhz = {worst['bw_min'] / 1e6:.3f}")
    print(f"bw_max_mhz = {worst['bw_max'] / 1e6:.3f}")
    print(f"peak_max_db = {worst['peak']:.3f}")
    t1 = time.time()
    cs, _ = cold_starts()
    print(f"t_cold_start_s = {time.time() - t1:.1f}")
    print(f"cold_start_max_us = {cs['cold_start_max_us']:.2f}")
    print(f"outside_middle_count = {int(cs['outside_middle_count'])}")
    print(f"relock_max_us = {relocks():.2f}")
    spurs = []
    for N, (band, code, v) in sorted(cs["locks"].items()):
        if tab.v25 - 0.1 < v < tab.v75 + 0.1:
            sp, spe = sampled.spur_dbc(tab, N, band, code, v)
            spurs.append(sp)
            print(f"spur_n{N}_dbc = {sp:.2f}")
            print(f"spe_n{N}_ps = {spe * 1e12:.2f}")
    print(f"spur_dbc = {max(spurs) if spurs else 0.0:.2f}")
    rms, parts, sim_s = jitter(tab, cs["band16"], cs["code16"], cs["v16"])
    for k, v in parts.items():
        print(f"jitter_{k}_ps = {v:.3f}")
    print(f"t_jitter_s = {sim_s:.1f}")
    print(f"jitter_ps = {rms:.3f}")
    print(f"t_total_s = {time.time() - T0:.1f}")


if __name__ == "__main__":
    main()

