#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from nodesets import op_nodeset  # benches/, this script's folder, is first on the path
import ring_table

ROOT = os.getcwd()
DIR, HEADER, NETLIST = (os.path.abspath(v) if v else "" for v in
                        (os.environ.get(f"SIGNOFF_{k}", "") for k in ("DIR", "HEADER", "NETLIST")))
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

N = 16
F_TARGET = 800e6          # N x 50 MHz
TREF = 20e-9              # 50 MHz
PE0 = 2e-9                # initial phase error, of either sign
# the two closed runs: +1 the reference leads by PE0 at the first comparison with the pump on, -1 the feedback
SIGNS = {"lead": 1, "lag": -1}
T_REF_EDGE = 100e-12      # the reference source's ramp, before its driver
T_STOP = 800e-9           # 40 reference cycles
# the ring table for the logic's preset runs: vctrl at v25, v50, v75 (taps 0, 16, 32), where the search and
# the trim count
RING_J = (2, 4, 6)
# the logic's preset runs: cold starts from this many ring phases, k / STARTS of a cycle at the ring's bias
# start; a count window's edges follow the ring's phase at its release, and where the tap law's value lies
# within a count of a rounding point the starts set two taps (doc/notes/355)
STARTS = 12
PREAMBLE = 5e-9           # spacing of the preamble reference edges
# The largest step of every deck but the preset runs' settled ring runs, 50 a ring cycle at 800 MHz: the ring's
# frequency falls with the step (-0.1 % at 25 ps against 12.5 ps; -0.4 to -0.8 % at 50 ps, unevenly along
# vctrl: ff_cold's tap 4.5 read 0.70 % slow at 50 ps and 0.25 % at 25 ps from the same counts), and the lock
# row moves 30-40 ps a 0.1 % of preset frequency (doc/notes/270, 351)
TMAX = 25e-12
# The largest step of the preset runs' settled ring runs, the ring that the logic counts: a ring run at
# ff_cold's tap 9 read 798.005, 798.945, 799.067 and 799.232 MHz at 25, 12.5, 10 and 5 ps (scratch,
# 2026-12-23 07:45 UTC), 799.29 by their h^2 trend: 10 ps reads 0.03 % slow, 25 ps 0.16 %, about half a
# count at v50 (doc/notes/355)
TABLE_TMAX = 10e-12
T_RING = 30e-9            # length of a ring run (kagero_osc from its operating point)
T_RING_SETTLE = 12.5e-9   # ring runs: frequency from this long after the ring's swing is up to the end
T_EDGE = 100e-9           # the open run at the tap: at most; it ends at the feedback edge that closes
VEC = os.path.join(ROOT, "tests/cases/loop_preset.vec")
COSIM_SO = os.path.join(ROOT, "build/cosim/kagero_cosim.so")


def fail(msg):
    print(f"loop: {msg}", file=sys.stderr)
    sys.exit(1)


def reg_map():
    """Register addresses and field values from sw/kagero_regs.h (the one source of the map)."""
    regs = {}
    with open(os.path.join(ROOT, "sw/kagero_regs.h")) as f:
        for line in f:
            m = re.match(r"#define\s+KAGERO_(\w+)\s+\(?\s*(0x[0-9A-Fa-f]+|\d+)u?\s*\)?", line)
            if m:
                regs[m.group(1)] = int(m.group(2), 0)
    return regs


def writes(phase_ok, band, icp):
    """The vector file's writes as (address, data), in order."""
    regs = reg_map()
    out = []
    with open(VEC) as f:
        for line in f:
            line = line.split("#")[0].strip()
            if not line:
                continue
            edge, reg, value, phase = line.split()[:4]
            if phase not in phase_ok:
                continue
            value = value.replace("{band}", str(band)).replace("{icp}", str(icp))
            data = 0
            for field in value.split("|"):
                if field[0].isdigit():
                    data |= int(field, 0)
                elif f"{reg}_{field}" in regs:
                    data |= regs[f"{reg}_{field}"]
                else:
                    fail(f"sw/kagero_regs.h has no KAGERO_{reg}_{field}")
            addr = regs.get(f"{reg}_ADDR")
            if addr is None:
                fail(f"sw/kagero_regs.h has no KAGERO_{reg}_ADDR")
            out.append((addr, data))
    return out


def ref_edges(n_open, t_fb=None, sign=1, d_ref=0.0):
    """Rising edges of the reference source: two for the reset synchroniser and one per open write at 5 ns
    spacing; in a closed run, then a pair about the closing feedback edge t_fb, and every 20 ns after the
    pair's second, each d_ref early so that the edge reaches ref_clk at its time through the reference driver.
    sign +1: t_fb - PE0 - 5 ns, whose edge ends the detector's dn pulse from the feedback edge before, and
    t_close = t_fb - PE0, where the closing write lands and the up pulse begins. sign -1: t_fb - 5 ns, where
    the closing write lands and the dn pulse from the feedback edge before ends, and t_close = t_fb + PE0."""
    edges = [PREAMBLE * (i + 1) for i in range(2 + n_open)]
    if t_fb is not None:
        t_close = t_fb - sign * PE0
        edges.append((t_fb - PE0 - 5e-9 if sign > 0 else t_fb - 5e-9) - d_ref)
        t = t_close
        while t < T_STOP + TREF:
            edges.append(t - d_ref)
            t += TREF
    return edges


def write_times(n_open, t_fb=None, sign=1, d_ref=0.0):
    """The edge each write lands on: the open writes on the preamble edges, the closing write on the pair's
    second edge (sign +1) or its first (sign -1), so that the pump is on before the first comparison's pulse."""
    ts = [PREAMBLE * (i + 3) for i in range(n_open)]
    if t_fb is not None:
        ts.append((t_fb - PE0 if sign > 0 else t_fb - 5e-9) - d_ref)
    return ts


def pwl_clock(edges, t_end, tr=T_REF_EDGE):
    """A 0/vdd PWL clock with a rising edge centred on each given time, high for half the gap to the next."""
    pts = [(0.0, "0")]
    for i, t in enumerate(edges):
        nxt = edges[i + 1] if i + 1 < len(edges) else t + TREF
        w = min(TREF, nxt - t) / 2
        pts += [(t - tr / 2, "0"), (t + tr / 2, "{vdd}"), (t + w - tr / 2, "{vdd}"), (t + w + tr / 2, "0")]
    pts.append((max(t_end, pts[-1][0] + tr), "0"))
    return " ".join(f"{a:.6e} {b}" for a, b in pts)


def bus_source(times, wr):
    """d_source lines: each write's address, data and write enable set up 2 ns before its edge and
    dropped 1 ns after it (bits: addr[3:0], wdata[7:0], we; 's' = strong)."""
    def line(t, bits):
        return f"{t:.6e} " + " ".join(b + "s" for b in bits)
    idle = "0" * 13
    lines = [line(0.0, idle)]
    for t, (addr, data) in zip(times, wr):
        lines.append(line(t - 2e-9, f"{addr:04b}{data:08b}1"))
        lines.append(line(t + 1e-9, idle))
    return "\n".join(lines) + "\n"


# The closed runs and the open run at the tap hold kagero_top with the logic; node names follow the instance.
CLOSED = {"inst": """Xtop ref_clk clk_out fb_clk pfd_wide vc_lo vc_hi band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ msel0 msel1 msel2 cp_en preset vs0 vs1 vs2 vs3 vs4 vs5 pd div_hold dll_vbn dll_ap dll_an vdd 0 kagero_top""",
          "vctrl": "xtop.vctrl", "vcz": "xtop.vcz", "osc": "xtop.xosc", "net": "xtop."}


def ladder_nodeset(xbias, net):
    """.nodeset of the bias ladder (instance xbias, taps named net + t0..t16, vlo, vhi): node k of its 64 equal
    segments at k/64 VDD (taps t0..t16 are nodes 24..40, vlo 19, vhi 45). Without it the operating point at
    ff_cold diverged between the ladder's switches and fell through to ngspice's transient operating point,
    which ran for over 30 minutes (doc/notes/007)."""
    xb = xbias + "."
    named = {19: net + "vlo", 45: net + "vhi"}
    named.update({24 + i: f"{net}t{i}" for i in range(17)})
    nodes = [(xb + "ltop", VDD)]
    nodes += [(named.get(k, f"{xb}l{k}"), k / 64 * VDD) for k in range(1, 64)]
    return "\n".join(".nodeset " + " ".join(f"v({n})={v:.4f}" for n, v in nodes[i:i + 8])
                     for i in range(0, len(nodes), 8))


def tran_control(name, save, t_stop, raw=False, tmax=TMAX):
    """The control section of a transient deck, largest step tmax: the saved vectors written to NAME.txt;
    raw: a .tran card in place of it, the vectors going to the raw file that ngspice -r writes as it runs."""
    vecs = " ".join(save)
    if raw:
        return f""".save {vecs}
.tran 5p {t_stop:.4e} 0 {tmax:.4e}
.end
"""
    return f""".control
set wr_singlescale
set wr_vecnames
save {vecs}
tran 5p {t_stop:.4e} 0 {tmax:.4e}
wrdata {name}.txt {vecs}
quit 0
.endc
.end
"""


def write_deck(name, text):
    path = os.path.join(DIR, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


def deck(name, loop, vc0, edges, times, wr, t_stop, save, raw=False):
    """Write a deck of kagero_top with the logic: the closed run, or with the 'open' writes alone the open run."""
    src = os.path.join(DIR, f"{name}.bus")
    with open(src, "w") as f:
        f.write(bus_source(times, wr))
    pc = loop["osc"] + ".xpcount"
    # klu: the closed run at tt took 177 s against 224 s with Sparse 1.3, phase errors within 1.3 ps (doc/notes/003)
    text = f"""kagero-clk loop: {name}
.include {HEADER}
.include {NETLIST}
.include {ROOT}/blocks/kagero_top.spice
.options method=trap reltol=1e-3 xtrtol=7 rshunt=1e12 klu
Vdd vdd 0 {{vdd}}
Vrst rstv 0 PWL(0 0 1n 0 1.02n {{vdd}})
* REFERENCE
* the SoC's reference buffer, not the IP's: an ideal 100 ps ramp into two kit inverters on their own
* supply (their current is not the IP's power), the last sized like a clock buffer's output (W 2/4, about
* 1 kOhm) with 20 fF of routing, 79 ps 10-90 % at ref_clk at tt: the detector's input stage sees a real slew
* and source impedance (an ideal 16 ps edge read 27 ps less phase error at tt: that stage's delay)
Vddr vddr 0 {{vdd}}
Vref refv 0 PWL({pwl_clock(edges, t_stop + TREF)})
XMr1n refb refv 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMr1p refb refv vddr vddr sky130_fd_pr__pfet_01v8 W=2 L=0.15
XMr2n ref_clk refb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMr2p ref_clk refb vddr vddr sky130_fd_pr__pfet_01v8 W=4 L=0.15
Cref ref_clk 0 20f
{loop["inst"]}
Cout clk_out 0 100f
{logic_block(src)}
.ic v({loop["vctrl"]})={vc0:.6f} v({loop["vcz"]})={vc0:.6f}
* the feedback counter's TSPC state nodes float while its clock is low, so it has no DC state of its own:
* the operating point starts it in state 0 (any state is reached within 8 clocks)
.ic v({pc}.qd0)=0 v({pc}.qd1)=0 v({pc}.qd2)=0
{ladder_nodeset(loop["osc"] + ".xbias", loop["net"])}
{tran_control(name, save, t_stop, raw)}"""
    return write_deck(name, text)


def ring_deck(name, vc0, band, t_stop, tmax=TMAX):
    """An open run of kagero_osc alone, its pins from sources: no logic, reference, detector or pump, which
    bear on vctrl with the pump off only through the code write's kick (doc/notes/004, 200). The operating
    point has every band bit low, as the logic's reset leaves them, and the band's bits step in at 0.5 ns."""
    msel = (N - 8) // 2
    pins = [f"Vb{k} band{k} 0 " + ("PWL(0 0 0.5n 0 0.55n {vdd})" if band >> k & 1 else "0") for k in range(4)]
    pins += [f"Vm{k} msel{k} 0 " + ("{vdd}" if msel >> k & 1 else "0") for k in range(3)]
    text = f"""kagero-clk loop: {name}
.include {HEADER}
.include {NETLIST}
.include {ROOT}/blocks/kagero_top.spice
.options method=trap reltol=1e-3 rshunt=1e12 klu
Vdd vdd 0 {{vdd}}
{chr(10).join(pins)}
Vpd pd 0 0
Vhold div_hold 0 0
Xosc pd band0 band1 band2 band3 msel0 msel1 msel2 vctrl vcz fb_clk clk_out div_hold dll_vbn dll_ap dll_an pbias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 kagero_osc
Cout clk_out 0 100f
.ic v(vctrl)={vc0:.6f} v(vcz)={vc0:.6f}
.ic v(xosc.xpcount.qd0)=0 v(xosc.xpcount.qd1)=0 v(xosc.xpcount.qd2)=0
{ladder_nodeset("xosc.xbias", "")}
{tran_control(name, ["v(xosc.rp)", "v(xosc.rn)", "v(vctrl)"], t_stop, tmax=tmax)}"""
    return write_deck(name, text)


def logic_block(bus_file):
    """The register block under d_cosim, with bridges (explicit delays: XSPICE defaults are 1 ns)."""
    return f"""* logic: rtl/kagero_cosim.sv built by 'make cosim' (Verilator through ngspice's vlnggen)
* din  = {{vc_hi vc_lo pfd_wide fb_clk reg_re reg_we reg_wdata[7:0] reg_addr[3:0] rst_n ref_clk}} (bit 19..0)
* dout = {{div_hold reg_rdata[7:0] lock pd vsel[5:0] preset cp_en msel[2:0] icp[3:0] band[3:0]}} (bit 29..0)
abus [addr3 addr2 addr1 addr0 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 we] busfile
.model busfile d_source(input_file="{bus_file}")
ain [ref_clk rstv fb_clk pfd_wide vc_lo vc_hi] [d_ref d_rst d_fb d_wide d_lo d_hi] adcm
.model adcm adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p)
are re d0
.model d0 d_pulldown(load=0)
* d_cosim lists are MSB first (rtl/kagero_cosim.sv)
alogic [d_hi d_lo d_wide d_fb re we wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 addr3 addr2 addr1 addr0 d_rst d_ref]
+ [q_div_hold q_rd7 q_rd6 q_rd5 q_rd4 q_rd3 q_rd2 q_rd1 q_rd0 q_lock q_pd q_vs5 q_vs4 q_vs3 q_vs2 q_vs1 q_vs0 q_preset q_cp_en
+  q_msel2 q_msel1 q_msel0 q_icp3 q_icp2 q_icp1 q_icp0 q_band3 q_band2 q_band1 q_band0] logicm
.model logicm d_cosim(simulation="{COSIM_SO}" delay=100p)
aout [q_band0 q_band1 q_band2 q_band3 q_icp0 q_icp1 q_icp2 q_icp3 q_msel0 q_msel1 q_msel2 q_cp_en q_preset
+  q_vs0 q_vs1 q_vs2 q_vs3 q_vs4 q_vs5 q_pd q_div_hold]
+ [band0 band1 band2 band3 icp0 icp1 icp2 icp3 msel0 msel1 msel2 cp_en preset vs0 vs1 vs2 vs3 vs4 vs5 pd_logic
+  div_hold] dacm
.model dacm dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)
* bias on from the operating point: the run starts from the preset state, not from a reset (the logic's
* pd is high in reset and low from its first reference edge; no write here sets standby)
Vpd pd 0 0"""


def run(path, enough=None):
    """ngspice on a deck. enough: the deck writes its raw file as it runs (tran_control's raw), read every
    half second; ngspice is ended once enough(rows so far) is true, and the rows are returned. They are the
    full run's rows up to there, to the digits wrdata gives."""
    log = path[:-3] + ".log"
    raw = path[:-3] + ".raw"
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    cut, data = False, None
    with open(log, "w") as f:
        if enough is None:
            code = subprocess.run(["ngspice", "-b", path], cwd=DIR, stdout=f, stderr=subprocess.STDOUT).returncode
        else:
            if os.path.exists(raw):
                os.remove(raw)
            proc = subprocess.Popen(["ngspice", "-b", "-r", raw, path], cwd=DIR, stdout=f, stderr=subprocess.STDOUT)
            while proc.poll() is None:
                time.sleep(0.5)
                data = read_raw(raw)
                if data is not None and enough(data):
                    proc.terminate()
                    cut = True
                    break
            code = proc.wait()
            if not cut:
                data = read_raw(raw)
    # CPU seconds of each deck, in run order
    with open(os.path.join(DIR, "loop_cpu.txt"), "a") as f:
        f.write(f"{os.path.basename(path)} {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu:.1f}\n")
    text = open(log, errors="replace").read()
    bad = re.search(r"^\s*(Error|ERROR)\b|simulation interrupted|Timestep too small", text, re.M | re.I)
    if (code != 0 and not cut) or bad:
        fail(f"ngspice failed on {os.path.basename(path)} (see {log})")
    if enough is not None:
        if data is None:
            fail(f"ngspice wrote no rows of {os.path.basename(path)} (see {log})")
        return data
    return text


def read_raw(path):
    """The whole rows of a binary raw file ngspice may still be writing, rounded to wrdata's 9 digits, by
    vector name; None before the first row."""
    try:
        blob = open(path, "rb").read()
    except OSError:
        return None
    k = blob.find(b"Binary:\n")
    if k < 0:
        return None
    head = blob[:k].decode(errors="replace").splitlines()
    n = int(next(x for x in head if x.startswith("No. Variables:")).split(":")[1])
    i = head.index("Variables:")
    names = [head[i + 1 + j].split()[1] for j in range(n)]
    body = blob[k + len(b"Binary:\n"):]
    rows = len(body) // (8 * n)
    if rows < 2:
        return None
    a = np.char.mod("%.8e", np.frombuffer(body[:rows * 8 * n], dtype="<f8").reshape(rows, n)).astype(float)
    return {name: a[:, j] for j, name in enumerate(names)}


def run_tran(path):
    run(path)
    data = np.loadtxt(path[:-3] + ".txt", skiprows=1)
    names = open(path[:-3] + ".txt").readline().split()
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    s = np.sign(v - level)
    i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def ring_freq(d, osc, t0, t1, n_min=8):
    e = crossings(d["time"], d[f"v({osc}.rp)"] - d[f"v({osc}.rn)"], 0.0)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < n_min:
        fail(f"the ring gave {len(e)} edges in {t0 * 1e9:.0f}-{t1 * 1e9:.0f} ns")
    return (len(e) - 1) / (e[-1] - e[0])


def mean_over(t, v, t0, t1):
    sel = (t >= t0) & (t <= t1)
    return np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0])


def prerun(vc, band, icp, tag, t_stop, close_at):
    """The open run of kagero_top (pump off): vctrl's largest move from its .ic, and the feedback and
    reference edges, up to the closing feedback edge close_at(feedback edges) gives (the run is ended there)."""
    wr = writes({"open"}, band, icp)
    edges = ref_edges(len(wr), None)
    vn = f"v({CLOSED['vctrl']})"
    p = deck(f"pre_{tag}", CLOSED, vc, edges, write_times(len(wr), None), wr, t_stop,
             [f"v({CLOSED['osc']}.rp)", f"v({CLOSED['osc']}.rn)", "v(fb_clk)", "v(ref_clk)", vn], raw=True)
    d = run(p, lambda d: close_at(crossings(d["time"], d["v(fb_clk)"], 0.5 * VDD)) is not None)
    t_close = close_at(crossings(d["time"], d["v(fb_clk)"], 0.5 * VDD))
    if t_close is not None:
        # up to the first point past the closing feedback edge, wherever ngspice was ended
        n = int(np.argmax(d["time"] >= t_close - 1e-15)) + 1
        d = {k: v[:n] for k, v in d.items()}
    t = d["time"]
    return {"v_dev": float(np.max(np.abs(d[vn] - vc))), "fb": crossings(t, d["v(fb_clk)"], 0.5 * VDD),
            "ref": d["v(ref_clk)"], "t": t, "edges": edges}


def ring_run(vc, band, tag, tmax=TMAX):
    """The ring alone (ring_deck): its frequency f and the mean vctrl v from T_RING_SETTLE after its swing
    first reaches 0.9 of its largest to the end (the ring starts from its operating point in 5-10 ns, and
    its frequency then eases by 0.015 % over the next 10 ns, tt)."""
    d = run_tran(ring_deck(f"ring_{tag}", vc, band, T_RING, tmax))
    t, dv = d["time"], np.abs(d["v(xosc.rp)"] - d["v(xosc.rn)"])
    t0 = t[np.argmax(dv >= 0.9 * dv.max())] + T_RING_SETTLE
    if t0 > T_RING - 6e-9:
        fail(f"the ring ({tag}) started at {(t0 - T_RING_SETTLE) * 1e9:.1f} ns, too late for a 6 ns window")
    return {"f": ring_freq(d, "xosc", t0, T_RING, 5), "v": mean_over(t, d["v(vctrl)"], t0, T_RING)}


def ref_driver(pre):
    """The reference driver's delay d_ref (source edge to ref_clk at vdd/2, median over the preamble edges)
    and its 10-90 % rise time at ref_clk."""
    t, v = pre["t"], pre["ref"]
    c50, c10, c90 = (crossings(t, v, x * VDD) for x in (0.5, 0.1, 0.9))
    if len(c50) < 3:
        fail(f"ref_clk gave {len(c50)} rising edges in a pre-run")
    d = [c50[np.argmin(abs(c50 - e))] - e for e in pre["edges"] if e < t[-1]]
    rise = [c90[np.argmin(abs(c90 - x))] - c10[np.argmin(abs(c10 - x))] for x in c50]
    return float(np.median(d)), float(np.median(rise))


def reset_pulse(t, up, dn, tr):
    """t_rst: per reference edge of the last 200 ns the shorter of the up and dn pulses (the lagging input's
    pulse lasts just the detector's reset delay); the median."""
    def pulses(v):
        r, f = crossings(t, v, 0.5 * VDD), crossings(t, v, 0.5 * VDD, rising=False)
        return [(a, f[f > a][0] - a) for a in r if np.any(f > a)]
    pu, pd = pulses(up), pulses(dn)
    w = []
    for x in tr[tr >= T_STOP - 200e-9]:
        wu = [b for a, b in pu if abs(a - x) < TREF / 2]
        wd = [b for a, b in pd if abs(a - x) < TREF / 2]
        if wu and wd:
            w.append(min(wu[0], wd[0]))
    if len(w) < 4:
        fail(f"the detector gave both pulses at only {len(w)} reference edges of the last 200 ns")
    return float(np.median(w))


def pump_circuit(icp, v_ac):
    """bias, cp, c2d and lpf with vctrl forced by Vvc; R from a second lpf with 1 V across."""
    bits = [VDD * ((icp >> k) & 1) for k in range(4)]
    return f"""kagero-clk loop: pump and filter
.include {HEADER}
.include {NETLIST}
Vdd vdd 0 {{vdd}}
Vpd pd 0 0
Xbias pd nb pb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 bias
Xc2d vc t8 nb ap an vdd 0 c2d
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vi0 i0 0 {bits[0]:g}
Vi1 i1 0 {bits[1]:g}
Vi2 i2 0 {bits[2]:g}
Vi3 i3 0 {bits[3]:g}
Ven en 0 {{vdd}}
Vpre pre 0 0
Vs4 s4 0 0
Xcp up upb dn dnb i0 i1 i2 i3 en pre 0 0 0 0 s4 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vlo vhi nb pb vc vcz vclo vchi vdd 0 cp
Xlpf vc vcz 0 lpf
Vvc vc 0 dc {v_ac:.6f} ac 1
* R and C1 alone
Xlm ra rb 0 lpf
Vra ra 0 dc 1
Vrb rb 0 dc 0 ac 1
"""


def pump_filter(icp, v_lo, v_hi, v_ac, name="pump"):
    """The pump at code icp and the filter at the corner: bias, cp, c2d and lpf with vctrl forced by Vvc.
    Per vctrl point, the source's current I (+ = into vctrl) at rest, up held and dn held:
        leak_on = I_rest,  Iup = I_up - I_rest,  Idn = I_rest - I_dn
    leak = I at vctrl = v_ac with the pump off (cp_en = 0);
    R = 1 V / I through a second lpf's R;  C1 = Im Y(vcz) / w at 100 kHz with its vctrl grounded;
    C2 = Im Y(vctrl) / w - Im(1 / (R + 1 / (j w C1))) / w at 50 MHz and vctrl = v_ac, every gate on vctrl
    in (the pump's op-amps no longer follow vctrl there, so their input gates count whole);
    i_preset = min |I| while the preset buffer drives tap 16 (v50) with vctrl at v50 -+ 0.3 V.
    Two decks: the first operating point by gmin stepping, every node printed; then every point an operating
    point of its own from a .nodeset of that one, Newton first (a dc sweep stepped gmin afresh at each of its
    27 points, 16 of them down to true gmin stepping at ff_cold: doc/notes/311, 332), NAME_op.sp and NAME.sp."""
    # nine vctrl points from v_lo, start and step rounded to 1 uV
    v0, step = float(f"{v_lo:.6f}"), float(f"{(v_hi - v_lo) / 8:.6f}")
    vs = [float(f"{v0 + k * step:.6f}") for k in range(9)]
    op_deck = pump_circuit(icp, v_ac) + f"""{ladder_nodeset("xbias", "")}
* gmin stepping at once, in 30x steps: Newton from zero does not converge on the pump (as in pfdcp)
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 klu noopiter gminfactor=30
.control
op
print all > {name}_op.txt
quit 0
.endc
.end
"""
    run(write_deck(f"{name}_op", op_deck))
    if not os.path.exists(os.path.join(DIR, f"{name}_op.txt")):
        fail(f"the pump's operating point deck wrote no {name}_op.txt")

    def sweep(key):
        """One operating point a vctrl point, each appending i(vvc) to NAME_KEY.txt."""
        out = os.path.join(DIR, f"{name}_{key}.txt")
        if os.path.exists(out):
            os.remove(out)
        return f"""foreach v {" ".join(f"{v:.6f}" for v in vs)}
  alter vvc dc = $v
  op
  wrdata {name}_{key}.txt i(vvc)
end
"""
    text = pump_circuit(icp, v_ac) + f"""{op_nodeset(os.path.join(DIR, f"{name}_op.txt"), op_deck, fail)}
* Newton first from the first operating point; gmin stepping in 30x steps where it fails
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 klu gminfactor=30
.save i(vvc) i(vra) i(vrb) v(t0) v(t16) v(vlo) v(vhi)
.control
set wr_singlescale
set appendwrite
op
let r = 1/abs(i(vra))
let v25 = v(t0)
let v75 = v(t16)
let vl = v(vlo)
let vh = v(vhi)
echo "tab r = $&r"
echo "tab v25 = $&v25"
echo "tab v75 = $&v75"
echo "tab vlo = $&vl"
echo "tab vhi = $&vh"
{sweep("rest")}alter vup dc = {VDD:g}
alter vupb dc = 0
{sweep("up")}alter vup dc = 0
alter vupb dc = {VDD:g}
alter vdn dc = {VDD:g}
alter vdnb dc = 0
{sweep("dn")}alter vdn dc = 0
alter vdnb dc = {VDD:g}
alter vvc dc = {v_ac:.6f}
alter ven dc = 0
op
let il = i(vvc)
echo "tab leak = $&il"
alter ven dc = {VDD:g}
ac lin 1 50meg 50meg
let cv = imag(-i(vvc))/(2*pi*50e6)
echo "tab cvc = $&cv"
ac lin 1 100k 100k
let cz = imag(-i(vrb))/(2*pi*100e3)
echo "tab c1 = $&cz"
alter vpre dc = {VDD:g}
alter vs4 dc = {VDD:g}
alter vvc dc = {0.5 * VDD + 0.3:.6f}
op
let ia = abs(i(vvc))
echo "tab ipre_hi = $&ia"
alter vvc dc = {0.5 * VDD - 0.3:.6f}
op
let ib = abs(i(vvc))
echo "tab ipre_lo = $&ib"
quit 0
.endc
.end
"""
    path = write_deck(name, text)
    log = run(path)
    val = {m.group(1): float(m.group(2)) for m in re.finditer(r"^tab (\w+) = (\S+)", log, re.M)}
    for k in ("r", "v25", "v75", "vlo", "vhi", "leak", "cvc", "c1", "ipre_hi", "ipre_lo"):
        if k not in val or not math.isfinite(val[k]):
            fail(f"the pump deck gave no {k} (see {path[:-3]}.log)")
    cur = {}
    for state in ("rest", "up", "dn"):
        d = np.loadtxt(os.path.join(DIR, f"{name}_{state}.txt"), ndmin=2)
        if len(d) != len(vs):
            fail(f"the pump deck gave {len(d)} of {len(vs)} {state} points (see {path[:-3]}.log)")
        cur[state] = d[:, -1]
    v = np.array(vs)
    i_rest, i_up, i_dn = cur["rest"], cur["up"], cur["dn"]
    R, C1 = val["r"], val["c1"]
    w = 2 * math.pi * 50e6
    c2 = val["cvc"] - (1 / (R + 1 / (1j * w * C1))).imag / w
    return {"cp_v": v, "icp_up": i_up - i_rest, "icp_dn": i_rest - i_dn, "leak_on": i_rest, "leak": val["leak"],
            "R": R, "C1": C1, "C2": c2, "v25": val["v25"], "v75": val["v75"], "vlo": val["vlo"],
            "vhi": val["vhi"], "i_preset": min(val["ipre_hi"], val["ipre_lo"])}


def write_tables(path, band_v, f_rows, icp, pump, t_rst, v_lock, what):
    """Tables in the model's format: the ring's f_out(vctrl) at band_v in the bands f_rows holds (others null),
    the pump's currents at code icp only (other rows null), both leakages at v_lock."""
    def rows(n, k, row):
        return [list(map(float, row)) if j == k else [None] * n for j in range(16)]
    tab = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": VDD,
           "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
           "band_v": list(map(float, band_v)),
           "f_out": [list(map(float, f_rows[b])) if b in f_rows else [None] * len(band_v) for b in range(16)],
           "cp_v": list(map(float, pump["cp_v"])), "icp_up": rows(len(pump["cp_v"]), icp, pump["icp_up"]),
           "icp_dn": rows(len(pump["cp_v"]), icp, pump["icp_dn"]), "leak": pump["leak"],
           "leak_on": float(np.interp(v_lock, pump["cp_v"], pump["leak_on"])),
           "R": pump["R"], "C1": pump["C1"], "C2": pump["C2"], "t_rst": t_rst,
           "v25": pump["v25"], "v75": pump["v75"], "vlo": pump["vlo"], "vhi": pump["vhi"],
           "i_preset": pump["i_preset"], "preset_err": {},
           "generated": f"benches/loop.py at {os.environ.get('SIGNOFF_CORNER', '')}, "
                        f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}: {what}"}
    with open(path, "w") as fo:
        json.dump(tab, fo, indent=1)


def model():
    """The model's modules (the project root first: benches/model.py would hide the package model/)."""
    sys.path.insert(0, ROOT)
    try:
        from model import sampled, tables
    except ImportError as e:
        fail(f"the model can't be imported ({e}): agree_err_pct can't be measured")
    return sampled, tables


def model_pe(tab, band, icp, v0, pe0, n):
    """The sampled model's per-cycle phase error from the same preset state, the ring at its own frequency
    there, and the same first phase error (model.sampled)."""
    sampled, _ = model()
    try:
        return np.asarray(sampled.step_response(tab, N, band, icp, v0, pe0, n, in_lock=False), dtype=float)
    except Exception as e:
        fail(f"the model failed ({type(e).__name__}: {e}): agree_err_pct can't be measured")


def logic_presets():
    """The presets the logic sets itself, from the ring that it counts and the pump and filter at the reset
    code 8: kagero_logic closed around the sampled loop on those tables from a reset to its PRESET state,
    from STARTS ring phases (tests/logic/run_model_cases.py --preset --starts), gives the band of its search,
    the code of its trim law and the tap, from its own count windows. The ring: v25, v50 and v75 in every
    band by the model bench's deck (benches/ring_table.py) at TMAX, for the search; in each band where a
    start ends, those three points again from runs of kagero_osc alone from its own operating point at
    TABLE_TMAX (ring_run), and the starts rerun, until every start ends in such a band. (The deck's short
    settle after each vctrl step read v75 0.34 % low at sf_cold in band 2 against a settled run, both at
    10 ps: 944.76 against 947.95 MHz, scratch, 2026-12-23 07:55 UTC; v25 and v50 agreed within 0.02 %.)
    Returns the distinct presets in the order the starts first set them, each with the starts that set it
    and the counts of the first of them, and the ladder's v25, v75. The detector's reset pulse is not measured before the closed runs; it is NaN
    in these tables, where the pump stays off."""
    head = f"""kagero-clk loop: ring f(band, vctrl) at v25, v50, v75
.include {HEADER}
.include {NETLIST}
.include {ROOT}/blocks/kagero_top.spice
Vdd vdd 0 {{vdd}}
"""
    log = run(write_deck("ring_table", ring_table.deck(head, ladder_nodeset("xbias", ""), RING_J, tmax=TMAX)))
    try:
        band_v, f = ring_table.measure(log, RING_J, VDD)
    except ValueError as e:
        fail(str(e))
    f = {b: list(f[b]) for b in range(16)}
    pump = pump_filter(8, 0.3 * VDD, 0.7 * VDD, 0.5 * VDD, name="pump8")
    path = os.path.join(DIR, "preset_tables.json")
    settled = set()
    for attempt in range(4):
        write_tables(path, band_v, f, 8, pump, float("nan"), 0.5 * VDD,
                     "the ring at v25, v50, v75 in every band (settled runs at %s ps in band %s), the pump at "
                     "code 8, for the logic's preset runs"
                     % (f"{TABLE_TMAX * 1e12:g}", ", ".join(map(str, sorted(settled))) or "none"))
        out_dir = os.path.join(DIR, f"preset_{attempt}")
        cmd = ["python3", "tests/logic/run_model_cases.py", "--tables", path, "--preset", "--starts",
               str(STARTS), "--out", out_dir]
        r = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log_path = os.path.join(DIR, f"preset_{attempt}.log")
        with open(log_path, "w") as fo:
            fo.write(r.stdout)
        rows = re.findall(r"^preset start=(\d+) phase=\S+ band=(\d+) code=(\d+) tap=(\d+) c25=(\d+) "
                          r"c50=(\d+) c75=(\d+)", r.stdout, re.M)
        if r.returncode != 0 or len(rows) != STARTS:
            fail(f"the logic's preset runs failed (exit {r.returncode}, {len(rows)} of {STARTS} starts; see "
                 f"{log_path})")
        bands = {int(row[1]) for row in rows}
        if bands <= settled:
            break
        for b in sorted(bands - settled):
            f[b] = [ring_run(v, b, f"table_{b}_j{j}", TABLE_TMAX)["f"] for v, j in zip(band_v, RING_J)]
            settled.add(b)
    else:
        fail(f"the logic's preset runs still ended in a band without settled runs after 4 passes (see {log_path})")
    presets = {}
    for row in rows:
        k, band, code, tap, c25, c50, c75 = (int(x) for x in row)
        p = presets.setdefault((band, code, tap), dict(band=band, icp=code, tap=tap, c25=c25, c50=c50, c75=c75,
                                                        starts=[]))
        p["starts"].append(k)
    return list(presets.values()), pump["v25"], pump["v75"]


def close_at(t_open_end):
    """The closing feedback edge t_fb, from the feedback edges so far (None while they hold none): the first
    whose earlier reference edge of either sign's pair (PE0 + 5 ns before it) follows the open writes by
    2 ns, with two feedback edges after the open writes and before that pair. The detector then holds the
    second one's dn pulse when the pair begins: the first clears an up pulse left by the last open write's
    reference edge, and the second starts the dn pulse that the pair's first edge ends."""
    def at(fbe):
        for k, t in enumerate(fbe):
            if (t - PE0 - 5e-9 > t_open_end + 2e-9 and k > 1 and fbe[k - 2] > t_open_end
                    and fbe[k - 1] < t - PE0 - 5.5e-9):
                return float(t)
        return None
    return at


def closed_run(key, pre, v_tap, n_open, t_fb, d_ref, tag):
    """The closed run of one sign from the preset state: vctrl and C1's plate at the tap's voltage, the
    logic's band and code, the pump on from the closing write. Its phase error per reference edge, vctrl,
    settle time, late phase error, output frequency and supply power."""
    sign = SIGNS[key]
    wr = writes({"open", "close"}, pre["band"], pre["icp"])
    t_close = t_fb - sign * PE0
    p = deck(f"loop_{key}_{tag}", CLOSED, v_tap, ref_edges(n_open, t_fb, sign, d_ref),
             write_times(n_open, t_fb, sign, d_ref), wr, T_STOP,
             ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "v(xtop.vctrl)", "v(xtop.up)", "v(xtop.dn)", "i(vdd)"])
    d = run_tran(p)
    t = d["time"]
    tr = crossings(t, d["v(ref_clk)"], 0.5 * VDD)
    tr = tr[tr >= t_close - 2e-10]
    tf = crossings(t, d["v(fb_clk)"], 0.5 * VDD)
    if len(tr) < 30 or len(tf) < 30:
        fail(f"too few edges in the {key} run: {len(tr)} reference, {len(tf)} feedback")
    pe = np.array([tf[np.argmin(abs(tf - x))] - x for x in tr])
    vct = np.interp(tr, t, d["v(xtop.vctrl)"])
    bad = np.where(np.abs(pe) > 250e-12)[0]
    if len(bad) == 0:
        settle = tr[0]
    elif bad[-1] + 1 < len(tr):
        settle = tr[bad[-1] + 1]
    else:
        settle = T_STOP * 10     # never settled within the run: a failing figure, not a missing one
    late = np.abs(pe[(tr >= 0.7e-6) & (tr <= T_STOP)])
    if len(late) < 4:
        fail(f"fewer than 4 reference edges in 0.7-0.8 us in the {key} run")
    eo = crossings(t, d["v(clk_out)"], 0.5 * VDD)
    eo = eo[eo >= T_STOP - 100e-9]
    if len(eo) < 20:
        fail(f"clk_out gave {len(eo)} edges in the last 100 ns of the {key} run")
    sel = t >= T_STOP - 100e-9
    return dict(tr=tr, pe=pe, vct=vct, settle=settle, late=late.max(), f_out=(len(eo) - 1) / (eo[-1] - eo[0]),
                i_mean=-np.trapezoid(d["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]),
                t_rst=reset_pulse(t, d["v(xtop.up)"], d["v(xtop.dn)"], tr),
                v_run=d["v(xtop.vctrl)"][t >= t_close - 1e-9])


def from_preset(pre, v25, v75, tag, rings):
    """The transistor loop from one preset: the tap's voltage on the corner's ladder, v25 + j (v75 - v25)/32,
    and the ring there (kagero_osc alone: with the pump in, its code write drives a settling current into
    vctrl through R while C1 stays: doc/notes/004, 200), run once for each band and tap (rings holds the runs
    so far: a tap set with two codes shares it); the open run to the closing edge; a closed run of each sign."""
    band, icp = pre["band"], pre["icp"]
    v_tap = v25 + pre["tap"] * (v75 - v25) / 32
    if (band, pre["tap"]) not in rings:
        rings[(band, pre["tap"])] = ring_run(v_tap, band, f"{band}_{tag}")
    p_tap = rings[(band, pre["tap"])]

    # LOOP-CLOSING EDGE
    # the feedback edges of an open run from the tap of the whole kagero_top with the closed runs' band and
    # code, which the closed runs repeat up to their closing edges (doc/notes/008); its reference edges give
    # the driver's delay, by which the closing source edges come early. It ends at the closing feedback edge,
    # where the closed runs take over (doc/notes/305).
    n_open = len(writes({"open"}, band, icp))
    fb_close = close_at(ref_edges(n_open)[-1])
    pk = prerun(v_tap, band, icp, tag, T_EDGE, fb_close)
    t_fb = fb_close(pk["fb"])
    if t_fb is None:
        fail(f"too few feedback edges after the open writes in the run at tap {pre['tap']}")
    d_ref, ref_rise = ref_driver(pk)

    # CLOSED LOOP, EACH SIGN
    runs = {key: closed_run(key, pre, v_tap, n_open, t_fb, d_ref, tag) for key in SIGNS}
    return dict(pre, tag=tag, v_tap=v_tap, ring=(p_tap["v"], p_tap["f"]), f_tap=p_tap["f"], v_dev=pk["v_dev"],
                d_ref=d_ref, ref_rise=ref_rise, runs=runs,
                settle=max(r["settle"] for r in runs.values()), late=max(r["late"] for r in runs.values()))


def main():
    for var, val in (("SIGNOFF_DIR", DIR), ("SIGNOFF_HEADER", HEADER), ("SIGNOFF_NETLIST", NETLIST)):
        if not val:
            fail(f"{var} is not set: run me through signoff (signoff sim signoff/kagero.toml loop)")
    if not os.path.exists(COSIM_SO):
        fail(f"{COSIM_SO} is missing: run 'make cosim' first")
    with open(os.path.join(DIR, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")

    # PRESET
    # every preset that the logic sets from the STARTS ring phases, and the transistor loop from each
    presets, v25, v75 = logic_presets()
    taps = [p["tap"] for p in presets]
    res, rings = [], {}
    for p in presets:
        tag = f"t{p['tap']}" if taps.count(p["tap"]) == 1 else f"b{p['band']}c{p['icp']}t{p['tap']}"
        res.append(from_preset(p, v25, v75, tag, rings))

    # per preset: the band, code and tap, the starts that set it, and its two closed runs
    print(f"starts = {STARTS}")
    print(f"presets = {len(res)}")
    for r in res:
        t = r["tag"]
        print(f"band_{t} = {r['band']}")
        print(f"icp_code_{t} = {r['icp']}")
        print(f"tap_{t} = {r['tap']}")
        print(f"starts_{t} = {len(r['starts'])}")
        print(f"c25_{t} = {r['c25']}")
        print(f"c50_{t} = {r['c50']}")
        print(f"c75_{t} = {r['c75']}")
        print(f"v_tap_v_{t} = {r['v_tap']:.5f}")
        print(f"f_tap_mhz_{t} = {r['f_tap'] / 1e6:.3f}")
        print(f"f_tap_err_pct_{t} = {100 * (r['f_tap'] / F_TARGET - 1):.3f}")
        # vctrl's largest move in the open run at the tap, pump off: the code write's kick (doc/notes/004)
        print(f"open_vctrl_dev_mv_{t} = {r['v_dev'] * 1e3:.1f}")
        print(f"ref_delay_ps_{t} = {r['d_ref'] * 1e12:.1f}")
        print(f"ref_rise_ps_{t} = {r['ref_rise'] * 1e12:.1f}")
        for key, x in r["runs"].items():
            print(f"pe0_{key}_{t}_ps = {x['pe'][0] * 1e12:.1f}")
            print(f"settle_{key}_{t}_ns = {x['settle'] * 1e9:.1f}")
            print(f"pe_late_{key}_{t}_ps = {x['late'] * 1e12:.1f}")
    # the worse counting: the preset with the largest late phase error, and the latest settle of any run
    worst = max(res, key=lambda r: r["late"])
    lead = worst["runs"]["lead"]
    print(f"tap = {worst['tap']}")
    print(f"settle_ns = {max(r['settle'] for r in res) * 1e9:.1f}")
    print(f"pe_late_ps = {worst['late'] * 1e12:.1f}")
    print(f"f_out_mhz = {lead['f_out'] / 1e6:.3f}")
    print(f"power_mw = {lead['i_mean'] * VDD * 1e3:.3f}")
    sys.stdout.flush()

    # MODEL TABLES
    # a table for each band and code the presets hold: the ring in the band at each tap, at the lead run's
    # locked vctrl and 20 mV beyond the range the closed runs visit (kagero_osc), the pump and filter at the
    # code by their own deck
    agree = {}
    for band, icp in dict.fromkeys((r["band"], r["icp"]) for r in res):
        group = [r for r in res if (r["band"], r["icp"]) == (band, icp)]
        first = group[0]["runs"]["lead"]
        gt = f"b{band}c{icp}"
        v_all = np.concatenate([x["v_run"] for r in group for x in r["runs"].values()])
        v_lo = max(v_all.min() - 0.02, 0.2 * VDD)
        v_hi = min(v_all.max() + 0.02, 0.8 * VDD)
        v_lock = float(first["vct"][-1])
        ring = [r["ring"] for r in group]
        for tag, v in (("lo", v_lo), ("lock", v_lock), ("hi", v_hi)):
            p = ring_run(v, band, f"{band}_{tag}_{gt}")
            ring.append((p["v"], p["f"]))
        pump = pump_filter(icp, v_lo, v_hi, v_lock, name=f"pump_{gt}")
        band_v, f = [], []
        for v, fv in sorted(ring):
            if band_v and v - band_v[-1] < 1e-3:
                continue
            band_v.append(v)
            f.append(fv)
        tab_path = os.path.join(DIR, f"tables_{gt}.json")
        write_tables(tab_path, band_v, {band: f}, icp, pump, first["t_rst"], v_lock, f"band {band}, code {icp} only")
        tab = model()[1].load(tab_path)
        if worst in group:
            ic = int(np.argmin(abs(pump["cp_v"] - v_lock)))
            print(f"kvco_mhz_per_v = {float(tab.kvco(band, worst['v_tap'])) / 1e6:.2f}")
            print(f"icp_up_ua = {pump['icp_up'][ic] * 1e6:.3f}")
            print(f"icp_dn_ua = {pump['icp_dn'][ic] * 1e6:.3f}")
            print(f"leak_na = {pump['leak'] * 1e9:.4f}")
            print(f"leak_on_na = {float(np.interp(v_lock, pump['cp_v'], pump['leak_on'])) * 1e9:.4f}")
            print(f"r_kohm = {pump['R'] / 1e3:.3f}")
            print(f"c1_pf = {pump['C1'] * 1e12:.3f}")
            print(f"c2_pf = {pump['C2'] * 1e12:.3f}")
            print(f"t_rst_ps = {lead['t_rst'] * 1e12:.1f}")

        # MODEL AGAINST TRANSISTORS
        #   agree_err_pct = 100 max_k |pe_model(k) - pe(k)| / 2 ns, the worse run, from the preset state
        #   vctrl = vcz = v_tap and the transistor run's own phase error at its first comparison
        for r in group:
            for key, x in r["runs"].items():
                pe = x["pe"]
                pem = model_pe(tab, band, icp, r["v_tap"], float(pe[0]), len(pe))
                n = min(len(pem), len(pe))
                if n < 30 or not np.all(np.isfinite(pem[:n])):
                    fail(f"the model gave {np.sum(np.isfinite(pem[:n]))} phase errors of {len(pe)} cycles "
                         f"({key}, {r['tag']})")
                col = np.full(len(pe), np.nan)
                col[:n] = pem[:n]
                # loop_pe_KEY.csv: the worst preset's runs (the lock plot's)
                for name in [f"loop_pe_{key}_{r['tag']}.csv"] + ([f"loop_pe_{key}.csv"] if r is worst else []):
                    np.savetxt(os.path.join(DIR, name), np.column_stack([x["tr"], pe, x["vct"], col]),
                               delimiter=",", header="t_ref_s,pe_s,vctrl_v,pe_model_s", comments="")
                agree[(key, r["tag"])] = 100 * np.max(np.abs(pem[:n] - pe[:n])) / PE0
                print(f"agree_{key}_{r['tag']}_pct = {agree[(key, r['tag'])]:.2f}")
    print(f"agree_err_pct = {max(agree.values()):.2f}")


if __name__ == "__main__":
    main()
