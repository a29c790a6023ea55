#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

# RING NODES: stage outputs (p, n) and the nodes inside the stages, in the ring_core instance Xring
STAGES = [("mux", "xring.mp", "xring.mn"), ("c1", "rp", "rn"), ("c2", "xring.c2p", "xring.c2n"),
          ("c3", "xring.c3p", "xring.c3n"), ("c4", "xring.c4p", "xring.c4n")]
INNER = ["xring.x1.tail", "xring.x2.tail", "xring.x3.tail", "xring.x4.tail",
         "xring.xmux.sf", "xring.xmux.ss", "xring.xmux.st"]
OUT_P = [p for _, p, _ in STAGES]
OUT_N = [q for _, _, q in STAGES]
NODES = [n for _, p, q in STAGES for n in (p, q)] + INNER

# ISF TRANSIENTS
NPH = 8             # ISF and snapshot grid, points a cycle: Gamma_rms within 2 % of a 16-point grid's (tt)
Q_KICK = 0.5e-15    # charge a kick, 2 % of C_node x swing (~25 fC): 0.5-4 ps; 0.25 fC gives the ISF within 2 %
W_KICK = 20e-12     # triangle base, 1.6 % of a cycle
M_KICK = 3          # cycles from kick to kick
G_KICK = 1.5        # cycles left out after a kick (the amplitude recovers within one)
T_SETTLE = 20e-9    # start-up and settling of c2d and the ring
STEPS = 100         # trap steps a cycle, the unkicked run too (doc/notes/280)
T_NOM = 1 / 800e6   # the cycle the step is set from
N_TRAN = 2          # kick transients of 35 kicks, one after another (one ngspice at a time a run folder)

# NOISE GRID
F_NOISE = "dec 10 1e3 1e9"
F_TOP = 100e6       # highest offset reported


def _fail(msg):
    raise RuntimeError(f"jitter_meas: {msg}")


def _run(workdir, name, text):
    """Write NAME.sp, run ngspice on it to the end, return its log; an error in the log fails."""
    workdir = os.path.abspath(workdir)
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(workdir, name + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=log, stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(workdir, name + ".log"), errors="replace").read()
    bad = re.search(r"^\s*(Error|ERROR)\b.*|simulation interrupted|Timestep too small|no simulations run",
                    text, re.M)
    if rc != 0 or bad:
        _fail(f"ngspice failed on {name}.sp ({bad.group(0).strip() if bad else 'exit ' + str(rc)})")
    return text


def _workdir(workdir):
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def _table(path):
    names = open(path).readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


def _raw_ascii(path):
    """Vectors of an ASCII rawfile (ngspice 'write' with filetype=ascii); complex values give |.|."""
    lines = open(path).read().splitlines()
    i = 0
    nvar = npts = 0
    names = []
    while i < len(lines):
        s = lines[i]
        if s.startswith("No. Variables:"):
            nvar = int(s.split(":")[1])
        elif s.startswith("No. Points:"):
            npts = int(s.split(":")[1])
        elif s.startswith("Variables:"):
            for k in range(nvar):
                names.append(lines[i + 1 + k].split()[1])
            i += nvar
        elif s.startswith("Values:"):
            i += 1
            break
        i += 1
    tok = " ".join(lines[i:]).split()
    vals = np.zeros((npts, nvar))
    pos = 0
    for r in range(npts):
        pos += 1                                   # point index
        for c in range(nvar):
            t = tok[pos]
            if "," in t:
                a, b = t.split(",")
                vals[r, c] = math.hypot(float(a), float(b))
            else:
                vals[r, c] = float(t)
            pos += 1
    return {n: vals[:, k] for k, n in enumerate(names)}


def _ladder_nodeset(vdd):
    """.nodeset of the bias ladder, node k at k/64 VDD (ff_cold's operating point, doc/notes/007)."""
    named = {19: "vlo", 45: "vhi"}
    named.update({24 + i: f"t{i}" for i in range(17)})
    nodes = [("xbias.ltop", vdd)]
    nodes += [(named.get(k, f"xbias.l{k}"), k / 64 * vdd) for k in range(1, 64)]
    return "\n".join(".nodeset " + " ".join(f"v({n})={v:.4f}" for n, v in nodes[i:i + 8])
                     for i in range(0, len(nodes), 8))


def _bits(band):
    return [(band >> k) & 1 for k in range(4)]


def _osc(header, netlist, vdd, band, vctrl):
    """Bias, c2d and ring_core at a band and a forced vctrl, as the vco bench holds them."""
    b = _bits(band)
    return f"""* kagero-clk ring at a forced vctrl
.include {header}
.include {netlist}
.options method=trap reltol=1e-4
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd nbias pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias
Vvc vctrl 0 {vctrl:.6f}
Xc2d vctrl t8 nbias ap an vdd 0 c2d
Xring ap an b0 b1 b2 b3 nbias rp rn vdd 0 ring_core
* LOAD ESTIMATE: div2 and outbuf inputs, 5 fF a side, as the vco bench
Crp rp 0 5f
Crn rn 0 5f
Vb0 b0 0 {b[0] * vdd}
Vb1 b1 0 {b[1] * vdd}
Vb2 b2 0 {b[2] * vdd}
Vb3 b3 0 {b[3] * vdd}
* start-up kick off the balanced point
Ikick 0 rp PULSE(0 50u 0.1n 0.1n 0.1n 0.3n)
{_ladder_nodeset(vdd)}
"""


def _edges(t, v):
    """Zero crossings of v: (times, +1 rising / -1 falling)."""
    s = np.sign(v)
    i = np.where(s[:-1] * s[1:] < 0)[0]
    te = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return te, np.where(v[i + 1] > v[i], 1, -1)


# ---------------------------------------------------------------------------------------------
# ISF
# ---------------------------------------------------------------------------------------------
def _prerun(osc, t_stop):
    """The unkicked ring: period T, a rising edge of rp - rn (phase 0) and the node voltages."""
    save = " ".join(f"v({n})" for n in NODES + ["nbias", "ap", "an"])
    text = osc + f"""
.save {save}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {T_NOM / STEPS:.4e} {t_stop:.4e} 0 {T_NOM / STEPS:.4e}
wrdata pre.txt {save}
quit 0
.endc
.end
"""
    return text


def _period(d, t_from):
    te, sg = _edges(d["time"], d["v(rp)"] - d["v(rn)"])
    r = te[(sg > 0) & (te > t_from)]
    if len(r) < 6:
        _fail(f"the ring gave {len(r)} rising edges after {t_from * 1e9:.0f} ns")
    k = np.arange(len(r))
    T, t0 = np.polyfit(k, r, 1)
    return T, r


def _kick_deck(osc, T, plan, t_stop, out):
    """Kicks: plan = [(node, t_centre)]; a triangle of charge Q_KICK into the node."""
    ipk = 2 * Q_KICK / W_KICK
    by = {}
    for node, tc in plan:
        by.setdefault(node, []).append(tc)
    src = []
    for j, (node, tcs) in enumerate(sorted(by.items())):
        pts = ["0 0"]
        for tc in sorted(tcs):
            pts += [f"{tc - W_KICK / 2:.6e} 0", f"{tc:.6e} {ipk:.4e}", f"{tc + W_KICK / 2:.6e} 0"]
        src.append(f"Iq{j} 0 {node} PWL({' '.join(pts)})")
    step = T / STEPS
    return osc + "* CHARGE KICKS\n" + "\n".join(src) + f"""
.save v(rp) v(rn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4e} {t_stop:.4e} 0 {step:.4e}
wrdata {out} v(rp) v(rn)
quit 0
.endc
.end
"""


def _fit_kicks(t, v, kicks, T):
    """Edge train of rp - rn against the unkicked train extrapolated through the run:
        e_i = a + i T/2 + b [falling] + sum_q c_q x_i^q + sum over kicks before edge i of D_k
    x_i in -1..1 over the run, q = 2..5: the slow settling of bias and c2d (0.01 ps a cycle at ss_hot) that
    would otherwise bias D_k; edges within G_KICK cycles after a kick are left out. Returns D_k (s), each
    kick's phase (rad, 0 = rising edge of rp - rn), the period and the fit's rms residual (s)."""
    te, sg = _edges(t, v)
    te, sg = te[te > T_SETTLE - 4 * T], sg[te > T_SETTLE - 4 * T]
    tk = np.array([tc for _, tc in kicks])
    i0 = np.round((te - te[0]) / (T / 2)).astype(int)
    keep = np.ones(len(te), bool)
    for tc in tk:
        keep &= ~((te > tc - W_KICK) & (te < tc + G_KICK * T))
    x = 2 * i0[keep] / i0.max() - 1
    cols = [np.ones(keep.sum()), i0[keep] / 2, (sg[keep] < 0).astype(float)] + [x ** q for q in range(2, 6)]
    n0 = len(cols)
    A = np.column_stack(cols + [(te[keep] > tc).astype(float) for tc in tk])
    sol, *_ = np.linalg.lstsq(A, te[keep], rcond=None)
    rms = float(np.sqrt(np.mean((A @ sol - te[keep]) ** 2)))
    D = sol[n0:]
    # the unkicked train at any edge index i (rising edges carry no b)
    xs = lambda i: 2 * i / i0.max() - 1
    train = lambda i: sol[0] + sol[1] * i / 2 + sum(sol[1 + q] * xs(i) ** q for q in range(2, 6))
    i_r = i0[np.argmax(sg > 0)]
    ph = []
    for k, tc in enumerate(tk):
        # the rising edge before the kick, from the fitted train, and the local period
        n = i_r + 2 * int(np.floor((tc - train(i_r)) / T))
        t_rise = train(n) + D[:k].sum()
        Tl = train(n + 2) - train(n)
        ph.append(2 * math.pi * (((tc - t_rise) / Tl) % 1.0))
    return D, np.array(ph), sol[1], rms


def isf(workdir, osc):
    """h_node(x) = dphi / dq (rad/C) of every ring node on a grid of NPH phases a cycle, from N_TRAN transients
    of about 35 kicks each, one kick every M_KICK cycles.

    Half-wave symmetry (the cycle's second half is its first with p and n swapped) gives the n outputs from
    the p outputs, h_n(x) = h_p(x + pi), and the inner nodes, which p and n share, h(x + pi) = h(x): so p
    outputs are kicked at NPH phases, inner nodes at NPH/2, and one n output a transient checks the symmetry."""
    t_pre = T_SETTLE + 6e-9
    _run(workdir, "pre", _prerun(osc, t_pre))
    d = _table(os.path.join(workdir, "pre.txt"))
    T, rises = _period(d, T_SETTLE - 10e-9)
    t_ref = rises[rises < T_SETTLE][-1]
    # (node, grid index) to kick, interleaved over the transients so consecutive kicks differ in node
    todo = [(n, j) for j in range(NPH) for n in OUT_P] + [(n, j) for j in range(NPH // 2) for n in INNER]
    todo = [todo[(11 * i) % len(todo)] for i in range(len(todo))]
    chk = [(OUT_N[(2 * r + 1) % len(OUT_N)], (5 * r + 3) % NPH) for r in range(N_TRAN)]
    plans = []
    for r in range(N_TRAN):
        kicks = todo[r::N_TRAN] + [chk[r]]
        t0 = t_ref + 2 * T
        plans.append([(n, t0 + (i * M_KICK + j / NPH) * T, j) for i, (n, j) in enumerate(kicks)])
    h = {n: np.full(NPH, np.nan) for n in NODES}
    checks, fit_rms = [], []
    for r in range(N_TRAN):
        t_stop = plans[r][-1][1] + (M_KICK + 1) * T
        _run(workdir, f"kick{r}", _kick_deck(osc, T, [(n, t) for n, t, _ in plans[r]], t_stop, f"kick{r}.txt"))
        k = _table(os.path.join(workdir, f"kick{r}.txt"))
        D, ph, Tf, rms = _fit_kicks(k["time"], k["v(rp)"] - k["v(rn)"], [(n, t) for n, t, _ in plans[r]], T)
        fit_rms.append(rms)
        for (node, _, j), Dk, x in zip(plans[r], D, ph):
            if abs((x - 2 * math.pi * j / NPH + math.pi) % (2 * math.pi) - math.pi) > 0.1:
                _fail(f"kick on {node} landed at {x:.2f} rad, planned {2 * math.pi * j / NPH:.2f}")
            hv = -2 * math.pi * Dk / Tf / Q_KICK
            if node in OUT_N:
                checks.append((node, j, hv))
            else:
                h[node][j] = hv
    for n in INNER:
        h[n][NPH // 2:] = h[n][:NPH // 2]
    for pn, nn in zip(OUT_P, OUT_N):
        h[nn] = np.roll(h[pn], -NPH // 2)
    for n in NODES:
        if np.isnan(h[n]).any():
            _fail(f"ISF of {n} misses phases {np.where(np.isnan(h[n]))[0].tolist()}")
    hmax = max(abs(h[n]).max() for n in NODES)
    sym = max(abs(hv - h[n][j]) / hmax for n, j, hv in checks)
    # a kick train that no smooth trend and steps explain, or a broken symmetry, is no ISF
    if max(fit_rms) > 5e-15 or sym > 0.1:
        _fail(f"ISF not trusted: edge-train residual {max(fit_rms) * 1e15:.1f} fs, symmetry error {sym:.1%}")
    return {"T": T, "t_ref": t_ref, "h": h, "sym_err": sym, "fit_rms_s": max(fit_rms), "pre": d}


# ---------------------------------------------------------------------------------------------
# RING NOISE AT THE CYCLE'S BIAS POINTS
# ---------------------------------------------------------------------------------------------
def _snap_deck(header, netlist, vdd, band, body, extra=""):
    """The ring alone with every ring node held by a source (its Norton current sensed) and nbias, ap, an
    held: out = sum over nodes h_node(x) i_node, in rad/s."""
    b = _bits(band)
    force = []
    for k, n in enumerate(NODES):
        force.append(f"Vf{k} {n} 0 1.5")
    # out = sum_k g_k i(Vf_k), a chain of H sources
    chain = ["Hs0 o0 0 Vf0 1"] + [f"Hs{k} o{k} o{k - 1} Vf{k} 1" for k in range(1, len(NODES))]
    return f"""* kagero-clk ring at a point of its cycle
.include {header}
.include {netlist}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
Vdd vdd 0 {vdd}
Vnb nbias 0 0.8 ac 1
Vap ap 0 1.0
Van an 0 1.0
Xring ap an b0 b1 b2 b3 nbias rp rn vdd 0 ring_core
Vb0 b0 0 {b[0] * vdd}
Vb1 b1 0 {b[1] * vdd}
Vb2 b2 0 {b[2] * vdd}
Vb3 b3 0 {b[3] * vdd}
{chain[0]}
""" + "\n".join(force + chain[1:]) + f"""
{extra}
.control
set num_threads=1
set filetype=ascii
{body}
quit 0
.endc
.end
"""


def _snap_set(vsnap, hx):
    lines = []
    for k, n in enumerate(NODES):
        lines.append(f"alter vf{k} dc = {vsnap[n]:.6f}")
        lines.append(f"alter hs{k} gain = {hx[n]:.6e}")
    for src, n in (("vnb", "nbias"), ("vap", "ap"), ("van", "an")):
        lines.append(f"alter {src} dc = {vsnap[n]:.6f}")
    return "\n".join(lines)


def _snapshots(res):
    """Node voltages and ISF weights at the NPH phases of one cycle of the unkicked run."""
    d, T, t_ref = res["pre"], res["T"], res["t_ref"]
    out = []
    for j in range(NPH):
        ts = t_ref + j * T / NPH
        v = {n: float(np.interp(ts, d["time"], d[f"v({n})"])) for n in NODES + ["nbias", "ap", "an"]}
        hx = {n: float(res["h"][n][j]) for n in NODES}
        out.append((v, hx))
    return out


def _device_groups(vec):
    """Noise contributions by device and kind: {device: {'white': names, 'flicker': names}}; ngspice names a
    fet's 'onoise.m.DEV.KIND' and a resistor's 'onoise_r.DEV_KIND'."""
    g = {}
    for v in vec:
        m = re.match(r"onoise\.(m\..*\.msky130_fd_pr__\w+)\.(\w+)$", v) or \
            re.match(r"onoise_(r\..+)_(1overf|thermal)$", v)
        if not m:
            continue
        e = g.setdefault(m.group(1), {"white": [], "flicker": []})
        e["flicker" if m.group(2) == "1overf" else "white"].append(v)
    return g


def _terminals(log):
    """Device terminals from ngspice's 'listing expand': {name: (node, node)}, drain and source of a fet, the
    two ends of a resistor."""
    t = {}
    for m in re.finditer(r"^\s*\d+ : (m\.\S+) (\S+) \S+ (\S+) \S+ |^\s*\d+ : (r\.\S+) (\S+) (\S+) ", log, re.M):
        if m.group(1):
            t[m.group(1)] = (m.group(2), m.group(3))
        else:
            t[m.group(4)] = (m.group(5), m.group(6))
    return t


def ring_noise(workdir, header, netlist, vdd, band, res):
    """Free-running phase noise of the ring from .noise at NPH points of its cycle (Hajimiri's method with
    the ISF weights inside the noise analysis).

    With out(x) = sum_node h_node(x) i_node (rad/s) at a cycle point x, and for each device d its white and
    flicker parts S_d,w(x), S_d,1/f(x, f) of out's noise (one-sided, (rad/s)^2/Hz):
        S_phi(f) = [ sum_d < S_d,w(x) >  +  sum_d < s_d(x) sqrt(S_d,1/f(x, f)) >^2 ] / (2 pi f)^2
        L(f)     = S_phi(f) / 2
    < > is the mean over the cycle; the white part adds over all harmonics (Gamma_rms), the flicker part only
    through the cycle mean of the effective ISF (c0). s_d(x) is the sign of d(out)/d(I_d) at x, I_d the
    device's own current (drain to source), from an operating point with 1 uA added beside it. White parts
    are read at the grid point nearest the oscillation frequency. Every ring node is held at its value at x
    (outputs and the nodes inside the stages), so each device's noise reaches the nodes it touches, weighted
    by their ISF."""
    snaps = _snapshots(res)
    T = res["T"]
    body = ["listing expand"]
    for j, (v, hx) in enumerate(snaps):
        body += [_snap_set(v, hx), f"noise v(o{len(NODES) - 1}) vnb {F_NOISE} 1",
                 "setplot previous", f"write snap{j}.raw", "setplot const"]
    term = _terminals(_run(workdir, "snapA", _snap_deck(header, netlist, vdd, band, "\n".join(body))))
    raws = [_raw_ascii(os.path.join(workdir, f"snap{j}.raw")) for j in range(NPH)]
    f = raws[0]["frequency"]
    groups = _device_groups(raws[0].keys())
    if not groups:
        _fail("the ring's noise analysis named no device contribution")
    jw = int(np.argmin(abs(np.log(f) - math.log(1 / T))))
    # ngspice's BSIM4 thermal noise of an on switch at Vds = 0 can come out NaN (bank switches at ff_cold);
    # those switches carry 0.1-0.2 % of the white noise where it is finite (tt, sf_cold, fs_cold), so a NaN
    # of a bank switch is left out and listed; a NaN anywhere else stops the bench
    left_out = set()
    for r in raws:
        for dev, g in groups.items():
            for v in g["white"] + g["flicker"]:
                if not np.all(np.isfinite(r[v])):
                    if not re.search(r"\.xb\w+\.xs\d", dev):
                        _fail(f"the noise of {dev} is not a number")
                    left_out.add(dev)
                    r[v] = np.nan_to_num(r[v], nan=0.0, posinf=0.0, neginf=0.0)
    white = {dev: np.array([sum(r[v][jw] ** 2 for v in g["white"]) for r in raws]) for dev, g in groups.items()}
    flick = {dev: np.array([sum(r[v] ** 2 for v in g["flicker"]) for r in raws]) for dev, g in groups.items()
             if g["flicker"]}
    # devices whose flicker matters anywhere in the cycle, at the lowest offset
    fmax = max(x[:, 0].max() for x in flick.values())
    rel = [dev for dev, x in flick.items() if x[:, 0].max() > 1e-4 * fmax]
    missing = [dev for dev in rel if dev not in term]
    if missing:
        _fail(f"no terminals listed for {missing[0]}")
    # SIGNS: operating point, then 1 uA more through each device (drain to source, or along the resistor),
    # at each cycle point; also nbias, ap, an + 1 mV. Only sources are altered: an altered fet instance
    # parameter loses the kit's corner values
    extra = "\n".join(f"Ipf{i} {term[dev][0]} {term[dev][1]} 0" for i, dev in enumerate(rel))
    body = []
    for j, (v, hx) in enumerate(snaps):
        body += [_snap_set(v, hx), "op", f"echo \"base {j} $&v(o{len(NODES) - 1})\""]
        for i, dev in enumerate(rel):
            body += [f"alter ipf{i} dc = 1u", "op", f"echo \"dev {j} {i} $&v(o{len(NODES) - 1})\"",
                     f"alter ipf{i} dc = 0"]
        for src, key in (("vnb", "nbias"), ("vap", "ap"), ("van", "an")):
            body += [f"alter {src} dc = {v[key] + 1e-3:.6f}", "op",
                     f"echo \"src {j} {key} $&v(o{len(NODES) - 1})\"", f"alter {src} dc = {v[key]:.6f}"]
    log = _run(workdir, "snapB", _snap_deck(header, netlist, vdd, band, "\n".join(body), extra))
    base = np.zeros(NPH)
    dd = np.zeros((NPH, len(rel)))
    ds = {k: np.zeros(NPH) for k in ("nbias", "ap", "an")}
    for m in re.finditer(r"^(base|dev|src) (\d+) ?(\S*) ([-+0-9.eE]+)$", log, re.M):
        kind, j, i, val = m.group(1), int(m.group(2)), m.group(3), float(m.group(4))
        if kind == "base":
            base[j] = val
    for m in re.finditer(r"^(dev|src) (\d+) (\S+) ([-+0-9.eE]+)$", log, re.M):
        kind, j, i, val = m.group(1), int(m.group(2)), m.group(3), float(m.group(4))
        if kind == "dev":
            dd[j, int(i)] = val - base[j]
        else:
            ds[i][j] = (val - base[j]) / 1e-3
    w = 2 * math.pi * f
    sw = sum(x.mean() for x in white.values())
    s_flk = np.zeros_like(f)
    flk_dev = {}
    for i, dev in enumerate(rel):
        c0 = (np.sign(dd[:, i])[:, None] * np.sqrt(flick[dev])).mean(axis=0) ** 2
        flk_dev[dev] = c0
        s_flk += c0
    s_phi = (sw + s_flk) / w ** 2
    sel = f <= F_TOP * 1.001
    # gains of the held inputs: d(omega)/dV = cycle mean of d(out)/dV (rad/s per V)
    k_in = {k: float(x.mean()) for k, x in ds.items()}
    top_w = sorted(white, key=lambda d: -white[d].mean())[:6]
    top_f = sorted(flk_dev, key=lambda d: -flk_dev[d][0])[:6]
    return {"f": f[sel], "L": s_phi[sel] / 2, "S_white": sw, "S_flicker": s_flk[sel], "k_in": k_in,
            "left_out": sorted(left_out),
            "f_corner": float(np.interp(1.0, (s_flk / sw)[::-1], f[::-1])) if (s_flk > sw).any() else 0.0,
            "top_white": {d: float(white[d].mean() / sw) for d in top_w},
            "top_flicker": {d: float(flk_dev[d][0] / s_flk[0]) for d in top_f}}


def nbias_gain(workdir, osc):
    """d omega / d nbias of the ring alone (rad/s per V), from two transients with the ring's tail gates
    1 mV above and below the bias's nbias (c2d stays on nbias). A transient, not the ISF: nbias reaches
    the ring through the tail nodes, whose cycle mean the ISF's 16 points give only to about 12 %. Steps of
    20 ps, 62 a cycle: both runs share the step's error (0.08 % of f), which the difference takes out (the
    gain within 0.4 % of 10 ps steps, inside the 0.45 % that the six-digit edge times resolve:
    doc/notes/312). One ngspice: the second run after a reset, as from a deck of its own."""
    ring = "Xring ap an b0 b1 b2 b3 nbias rp rn vdd 0 ring_core"
    if ring not in osc:
        _fail("the ring instance is not in the oscillator deck")
    text = osc.replace(ring, ring.replace(" nbias ", " nbr ") + "\nVnbr nbr nbias 1e-3") + """
.save v(rp) v(rn)
.control
set num_threads=1
tran 20p 35n 0 20p
meas tran tap when v(rp)=v(rn) rise=16
meas tran tbp when v(rp)=v(rn) rise=26
echo "per p $&tap $&tbp"
reset
alter vnbr dc = -1e-3
tran 20p 35n 0 20p
meas tran tam when v(rp)=v(rn) rise=16
meas tran tbm when v(rp)=v(rn) rise=26
echo "per m $&tam $&tbm"
quit 0
.endc
.end
"""
    log = _run(workdir, "nbias", text)
    f = []
    for tag in "pm":
        m = re.search(rf"^per {tag} (\S+) (\S+)$", log, re.M)
        if not m:
            _fail(f"the nbias gain's run {tag} timed no periods")
        ta, tb = map(float, m.groups())
        f.append(10 / (tb - ta))
    return 2 * math.pi * (f[0] - f[1]) / 2e-3


# ---------------------------------------------------------------------------------------------
# PUMP, C2D AND BIAS, FILTER RESISTOR
# ---------------------------------------------------------------------------------------------
def _loop_deck(header, netlist, vdd, vctrl, k_in):
    """Bias, c2d, pump and filter at the locked vctrl: the pump's output held at vctrl with both sources on
    (the reset overlap of a locked cycle), its Norton current sensed; the ring's frequency as the ISF's gains
    of nbias, ap and an (fout, rad/s); the filter alone fed by a current at vctrl."""
    codes = "\n".join(f"Vi{k} icp{k} 0 0" for k in range(4))
    return f"""* kagero-clk pump, c2d, bias and filter at lock
.include {header}
.include {netlist}
.options reltol=1e-5
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd nbias pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias
* C2D AND RING GAINS
Vvc vctrl 0 {vctrl:.6f} ac 1
Xc2d vctrl t8 nbias ap an vdd 0 c2d
Ef1 f1 0 ap 0 {k_in['ap']:.6e}
Ef2 f2 f1 an 0 {k_in['an']:.6e}
Ef3 fout f2 nbias 0 {k_in['nbias']:.6e}
* PUMP, BOTH SOURCES ON
Vcp vcp 0 {vctrl:.6f} ac 0
Vcz vcz 0 {vctrl:.6f}
Hcp hcp 0 Vcp 1
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
{codes}
Ven cp_en 0 {vdd}
Vpr preset 0 0
Vs0 vs0 0 0
Vs1 vs1 0 0
Vs2 vs2 0 0
Vs3 vs3 0 0
Vs4 vs4 0 0
Vs5 vs5 0 0
Xcp up upb dn dnb icp0 icp1 icp2 icp3 cp_en preset vs0 vs1 vs2 vs3 vs4 vs5 t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi nbias pbias vcp vcz vc_lo vc_hi vdd 0 cp
* FILTER: R's noise with C1's plate held; the impedance with it free (1 TOhm for the operating point)
Ir 0 vr dc 0 ac 1
Vrz vrz 0 0
Xlpf vr vrz 0 lpf
Iz 0 vz dc 0 ac 1
Rz vz 0 1e12
Xlpfz vz vzz 0 lpf
{_ladder_nodeset(vdd)}
"""


def _pfd_deck(header, netlist, vdd):
    """The detector alone, coincident edges every 5 ns from 2 ns; the third pair is timed (the first two
    clear any state the operating point left in its flip-flops)."""
    return f"""* kagero-clk detector, reset overlap
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 2n 20p 20p 2.48n 5n)
Vfb fb 0 PULSE(0 {vdd} 2n 20p 20p 2.48n 5n)
Xpfd ref fb pu pub pdn pdnb pwide vdd 0 pfd
.save v(pu) v(pdn)
.control
set num_threads=1
tran 5p 15n 0 5p
meas tran tur when v(pu)={vdd / 2} rise=1 td=11.5n
meas tran tuf when v(pu)={vdd / 2} fall=1 td=11.5n
meas tran tdr when v(pdn)={vdd / 2} rise=1 td=11.5n
meas tran tdf when v(pdn)={vdd / 2} fall=1 td=11.5n
echo "ton $&tuf $&tur $&tdf $&tdr"
quit 0
.endc
.end
"""


def loop_noise(workdir, header, netlist, vdd, vctrl, k_in, codes=range(1, 16), loop_values=True):
    """Pump current noise for the given codes (A^2/Hz, both sources on), c2d and bias noise referred to vctrl
    (V^2/Hz), the filter resistor's 4kTR (V^2/Hz); the loop as these decks see it: R, C1, C2, the gate loads
    on vctrl, the ring's gain and the detector's reset overlap t_on (loop_values=False: None, not measured).

    Referred to vctrl: out = K_ap v(ap) + K_an v(an) + K_nb v(nbias) is the ring's frequency (rad/s) as the
    ISF gives it; S_vctrl = S_out / |d out / d vctrl|^2, ngspice's input noise with vctrl as the input."""
    pfd = _run(workdir, "pfdon", _pfd_deck(header, netlist, vdd)) if loop_values else None
    # the ring's gain at 1 kHz; filter: Z(1 kHz) ~ R (C1/Ct)^2 - j/(w Ct), Z(1 GHz) ~ -j/(w C2)
    # (one ac run, one operating point)
    ac_z = ["ac dec 1 1e3 1e9", "let fo = v(fout)", "let zv = v(vz)", "let kr = real(fo[0])",
            "echo \"kvc $&kr\"", "let zr = real(zv[0])", "let zi = imag(zv[0])", "echo \"zlo $&zr $&zi\"",
            "let zi = imag(zv[6])", "echo \"zhi $&zi\""]
    # gate loads on vctrl at 10 MHz
    ac_g = ["alter vcp acmag = 1", "ac lin 1 1e7 1e7", "let yc = imag(i(vvc))", "let yp = imag(i(vcp))",
            "echo \"cg $&yc $&yp\"", "alter vcp acmag = 0"]
    if not loop_values:
        ac_z, ac_g = [], []
    body = (["set filetype=ascii", f"noise v(fout) vvc {F_NOISE} 1", "setplot previous", "write vctrl.raw"]
            + ac_z + [f"noise v(vr) ir {F_NOISE}", "setplot previous", "write filt.raw"] + ac_g)
    codes = list(codes)
    for code in codes:
        body += [f"alter vi{k} dc = {((code >> k) & 1) * vdd}" for k in range(4)]
        body += ["alter vdn dc = 0", "alter vdnb dc = " + str(vdd), "op", f"echo \"icp {code} $&i(vcp)\"",
                 f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
                 f"noise v(hcp) vvc {F_NOISE}", "setplot previous", f"write cp{code}.raw"]
    text = _loop_deck(header, netlist, vdd, vctrl, k_in) + """
.control
set num_threads=1
""" + "\n".join(body) + """
quit 0
.endc
.end
"""
    log = _run(workdir, "loopnz", text)
    t_on = kvc = R = C1 = C2 = c_gate = None
    if loop_values:
        m = re.search(r"^ton (\S+) (\S+) (\S+) (\S+)$", pfd, re.M)
        if not m:
            _fail("the detector's reset overlap was not measured")
        tuf, tur, tdf, tdr = map(float, m.groups())
        t_on = 0.5 * ((tuf - tur) + (tdf - tdr))
        kvc = abs(float(re.search(r"^kvc (\S+)", log, re.M).group(1))) / (2 * math.pi)
        zr, zi = map(float, re.search(r"^zlo (\S+) (\S+)$", log, re.M).groups())
        Ct = -1 / (2 * math.pi * 1e3 * zi)
        C2 = -1 / (2 * math.pi * 1e9 * float(re.search(r"^zhi (\S+)$", log, re.M).group(1)))
        C1 = Ct - C2
        R = zr * (Ct / C1) ** 2
        yc, yp = map(float, re.search(r"^cg (\S+) (\S+)$", log, re.M).groups())
        c_gate = abs(yc + yp) / (2 * math.pi * 1e7)
    icp = {int(a): float(b) for a, b in re.findall(r"^icp (\d+) (\S+)$", log, re.M)}
    if sorted(icp) != codes or (loop_values and not 50e-12 < t_on < 2e-9):
        _fail(f"pump currents or reset overlap not measured (t_on = {t_on})")
    v = _raw_ascii(os.path.join(workdir, "vctrl.raw"))
    f = v["frequency"]
    groups = {"c2d": 0.0, "bias": 0.0}
    for name, x in v.items():
        m = re.match(r"onoise[._](?:m|r)\.x(c2d|bias)\.", name)
        if m and (re.search(r"\.msky130_fd_pr__\w+\.\w+$", name) or re.search(r"_(1overf|thermal)$", name)):
            groups[m.group(1)] = groups[m.group(1)] + x ** 2
    s_vc = v["inoise_spectrum"] ** 2
    tot = v["onoise_spectrum"] ** 2
    share = {k: np.where(tot > 0, g / tot, 0) for k, g in groups.items()}
    r = _raw_ascii(os.path.join(workdir, "filt.raw"))
    cp = np.array([_raw_ascii(os.path.join(workdir, f"cp{c}.raw"))["onoise_spectrum"] ** 2 for c in codes])
    sel = f <= F_TOP * 1.001
    if not all(np.all(np.isfinite(x)) for x in [s_vc, cp] + list(share.values())):
        _fail("a pump, c2d or bias noise spectrum is not a number")
    return {"f": f[sel], "vctrl": s_vc[sel], "vctrl_c2d": (s_vc * share["c2d"])[sel],
            "vctrl_bias": (s_vc * share["bias"])[sel], "kvco_isf": kvc,
            "r": float(r["onoise_spectrum"][0] ** 2), "R": R, "C1": C1, "C2": C2, "c_gate": c_gate, "t_on": t_on,
            "icp_code": codes, "icp_a": [icp[c] for c in codes], "icp": cp[:, sel]}


def measure(workdir, header, netlist, vdd, band, vctrl, code, loop_values=True):
    """Noise sources of the loop at 800 MHz (band, vctrl and pump code given): the ring's free-running L(f)
    (dBc/Hz as a ratio, 1/Hz), the pump's current noise (A^2/Hz, both sources on, the code and its two
    neighbours, among which the noise shaping takes the one nearest the loop's Icp), c2d and bias noise
    referred to vctrl (V^2/Hz), the filter resistor's 4kTR (V^2/Hz); with the ISF, the ring's frequency,
    the gain the ISF predicts, the reset overlap, R, C1, C2 and the gate loads on vctrl (loop_values=False:
    None; the model bench takes its loop from its own tables) and the simulation time (s)."""
    t0 = time.time()
    _workdir(workdir)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    osc = _osc(header, netlist, vdd, band, vctrl)
    tp = [time.time()]
    res = isf(workdir, osc)
    tp.append(time.time())
    ring = ring_noise(workdir, header, netlist, vdd, band, res)
    tp.append(time.time())
    k_in = dict(ring["k_in"])
    k_in["nbias"] = nbias_gain(workdir, osc)
    tp.append(time.time())
    lp = loop_noise(workdir, header, netlist, vdd, vctrl, k_in, range(max(1, code - 1), min(15, code + 1) + 1),
                    loop_values)
    tp.append(time.time())
    if not np.allclose(ring["f"], lp["f"]):
        _fail("the ring's and the loop's noise grids differ")
    h = np.array([res["h"][n] for n in NODES])
    return {"f": ring["f"], "L_ring": ring["L"], "ring_white": ring["S_white"], "ring_flicker": ring["S_flicker"],
            "ring_corner_hz": ring["f_corner"], "ring_top_white": ring["top_white"],
            "ring_top_flicker": ring["top_flicker"], "ring_noise_left_out": ring["left_out"],
            "f_ring": 1 / res["T"], "isf_nodes": NODES, "isf": h.tolist(), "isf_sym_err": res["sym_err"],
            "isf_fit_rms_s": res["fit_rms_s"], "k_in": k_in, "k_nbias_isf": ring["k_in"]["nbias"],
            "icp_code": lp["icp_code"], "icp_a": lp["icp_a"], "icp": lp["icp"],
            "vctrl": lp["vctrl"], "vctrl_c2d": lp["vctrl_c2d"], "vctrl_bias": lp["vctrl_bias"],
            "kvco_isf": lp["kvco_isf"], "r": lp["r"], "R": lp["R"], "C1": lp["C1"], "C2": lp["C2"],
            "c_gate": lp["c_gate"], "t_on": lp["t_on"],
            "vdd": vdd, "band": band, "vctrl_v": vctrl, "sim_s": time.time() - t0,
            "sim_parts_s": dict(zip(("isf", "ring_noise", "nbias", "loop_noise"), np.diff(tp).tolist()))}


# ---------------------------------------------------------------------------------------------
# COMMAND: the sources and the jitter at one corner, outside the model bench
# ---------------------------------------------------------------------------------------------
# starting band a corner: the band whose middle half holds 800 MHz nearest v50 (vco bench, as the loop bench)
BAND800 = {"tt": 2, "ss_hot": 0, "ff_cold": 4, "sf_cold": 2, "fs_cold": 1}
N_OUT = 16
F_OUT = 800e6


def _freq(workdir, header, netlist, vdd, band, vc, tag):
    t_stop = T_SETTLE
    text = _osc(header, netlist, vdd, band, vc) + f"""
.save v(rp) v(rn)
.control
set num_threads=1
tran 6p {t_stop:.3e} 0 6p
meas tran ta when v(rp)=v(rn) rise=6
meas tran tb when v(rp)=v(rn) rise=14
echo "per $&ta $&tb"
quit 0
.endc
.end
"""
    log = _run(workdir, f"f_{tag}", text)
    ta, tb = map(float, re.search(r"^per (\S+) (\S+)$", log, re.M).groups())
    return 8 / (tb - ta)


def find_v800(workdir, header, netlist, vdd, band):
    """V800 in a band by the secant rule (to 1 mV) and Kvco from the last pair (Hz/V)."""
    v0, v1 = 0.5 * vdd, 0.5 * vdd + 0.02
    f0 = _freq(workdir, header, netlist, vdd, band, v0, "s0")
    f1 = _freq(workdir, header, netlist, vdd, band, v1, "s1")
    for it in range(8):
        k = (f1 - f0) / (v1 - v0)
        if k <= 0:
            _fail(f"the ring does not speed up with vctrl in band {band}")
        v2 = min(max(v1 + (F_OUT - f1) / k, 0.25 * vdd), 0.75 * vdd)
        if abs(v2 - v1) < 1e-3:
            return v2, k
        f2 = _freq(workdir, header, netlist, vdd, band, v2, f"s{it + 2}")
        v0, f0, v1, f1 = v1, f1, v2, f2
    _fail(f"no vctrl gives 800 MHz in band {band} (last {v1:.4f} V, {f1 / 1e6:.1f} MHz)")


def pkg_constants():
    """FC_TARGET_HZ and RHO from rtl/kagero_pkg.sv."""
    text = open(os.path.join(ROOT, "rtl/kagero_pkg.sv")).read()
    out = {}
    for name in ("FC_TARGET_HZ", "RHO"):
        m = re.search(rf"localparam\s+real\s+{name}\s*=\s*([0-9.eE+-]+)", text)
        if not m:
            _fail(f"rtl/kagero_pkg.sv has no {name}")
        out[name] = float(m.group(1))
    return out


def main():
    """The jitter bench at one corner (SIGNOFF_* set by signoff): V800 and Kvco in the corner's band, the
    sources, the loop as the trim sets it (the code for FC_TARGET_HZ at this Kvco and RHO, the filter as
    measured, C2 with the gate loads on vctrl, the measured reset overlap), the jitter by source. Writes
    jitter.json (sources, loop, shaped spectra) for benches/plot_phase_noise.py."""
    env = {k: os.environ.get("SIGNOFF_" + k, "") for k in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER")}
    for k, v in env.items():
        if not v:
            print(f"jitter_meas: SIGNOFF_{k} is not set", file=sys.stderr)
            return 1
    from model.noise import jitter_ps
    from model.zdomain import LoopParams
    vdd = float(env["VDD"])
    wd = os.path.abspath(env["DIR"])
    if env["CORNER"] not in BAND800:
        print(f"jitter_meas: no band listed for corner {env['CORNER']}", file=sys.stderr)
        return 1
    band = BAND800[env["CORNER"]]
    t0 = time.time()
    _workdir(wd)
    hdr, net = os.path.abspath(env["HEADER"]), os.path.abspath(env["NETLIST"])
    v800, kvco = find_v800(wd, hdr, net, vdd, band)
    t_find = time.time() - t0
    # the loop at this corner: the trim law's code for the target crossover, the filter as measured,
    # C2 with the gate loads of c2d and pump on vctrl
    k = pkg_constants()
    code = int(min(15, max(1, round(2 * math.pi * N_OUT * k["FC_TARGET_HZ"] / (k["RHO"] * vdd * kvco)))))
    src = measure(wd, hdr, net, vdd, band, v800, code)
    Icp = src["icp_a"][src["icp_code"].index(code)]
    p = LoopParams(N=N_OUT, Icp=Icp, R=src["R"], C1=src["C1"], C2=src["C2"] + src["c_gate"], Kvco=kvco,
                   Tref=20e-9, t_rst=src["t_on"])
    rms, per, fj, S = jitter_ps(src, p, spectra=True)
    f = src["f"]
    L1 = float(np.interp(6.0, np.log10(f), 10 * np.log10(src["L_ring"])))
    out = {k2: (v.tolist() if isinstance(v, np.ndarray) else v) for k2, v in src.items()}
    out.update({"corner": env["CORNER"], "kvco": kvco, "code": code, "Icp": Icp, "jitter_ps": rms,
                "per_source_ps": per,
                "loop": {"N": N_OUT, "Icp": Icp, "R": p.R, "C1": p.C1, "C2": p.C2, "Kvco": kvco, "t_rst": p.t_rst},
                "find_s": t_find, "out_f": fj.tolist(), "out_S": {k2: v.tolist() for k2, v in S.items()}})
    with open(os.path.join(wd, "jitter.json"), "w") as fh:
        json.dump(out, fh, indent=1)
    print(f"band = {band}")
    print(f"v800_v = {v800:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"kvco_isf_mhz_per_v = {src['kvco_isf'] / 1e6:.1f}")
    print(f"icp_code = {code}")
    print(f"icp_ua = {Icp * 1e6:.2f}")
    print(f"r_kohm = {p.R / 1e3:.2f}")
    print(f"c1_pf = {p.C1 * 1e12:.2f}")
    print(f"c2_pf = {p.C2 * 1e12:.3f}")
    print(f"t_on_ps = {p.t_rst * 1e12:.1f}")
    print(f"ring_l1m_dbc = {L1:.1f}")
    print(f"ring_flicker_corner_khz = {src['ring_corner_hz'] / 1e3:.1f}")
    print(f"isf_sym_err_pct = {src['isf_sym_err'] * 100:.2f}")
    print(f"ring_nan_switches = {len(src['ring_noise_left_out'])}")
    print(f"k_nbias_mhz_per_v = {src['k_in']['nbias'] / (2 * math.pi * 1e6):.1f}")
    print(f"k_nbias_isf_mhz_per_v = {src['k_nbias_isf'] / (2 * math.pi * 1e6):.1f}")
    for k2, v in per.items():
        print(f"jitter_{k2}_ps = {v:.3f}")
    print(f"jitter_ps = {rms:.3f}")
    for k2, v in src["sim_parts_s"].items():
        print(f"sim_{k2}_s = {v:.1f}")
    print(f"sim_s = {src['sim_s'] + t_find:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as e:
        print(e, file=sys.stderr)
        sys.exit(1)
