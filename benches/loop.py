#!/usr/bin/env python3
"""loop: the whole kagero-clk loop as transistors, the logic co-simulated by d_cosim (Verilator).

N = 16, 50 MHz reference, 40 reference cycles, from the preset state with a 2 ns phase error (R8).

1. Open-loop pre-runs (vctrl and C1 set by .ic, pump off) measure the ring's frequency f(vc) in the
   preset band and find, by the secant rule, the control voltage V800 with
       |f(V800) - 800 MHz| <= Kvco * 2 mV:
   secant runs (kagero_osc alone: the oscillator and feedback path) until within 5 mV, then two runs of the
   whole kagero_top at -+10 mV about it, with the pump code of step 2, give Kvco and by their line V800; a
   third at V800 gives the feedback edges.
2. The pump code is set for that gain:
       f_c  = Icp R Kvco / (2 pi N),   Icp R = code * u * VDD,   u = Icp(1) R / VDD
       code = round(2 pi N f_c / (u VDD Kvco)), clipped to 1..15,
   with f_c = 2.0 MHz (the architecture's crossover 1.8 MHz centred at x1.1) and u the pump's design ratio
   (Icp(code) = code * 0.375 VDD / Ru, R/Ru fixed by matched res_high_po; see U_ICPR below).
3. The closed run: vctrl and C1's plate start at V800 by .ic; register writes from
   tests/cases/loop_preset.vec set band, code and ratio, then enable the pump at the reference edge that
   leads the feedback edge by pe0 = 2 ns. Two reference edges 5 ns apart just before that edge leave the
   tri-state detector in its up state, so the first pulse that reaches the pump is the 2 ns lead and no
   edge pairing from the open-loop start is carried over. The preamble edges (rst_n synchroniser and the open
   writes) run at 5 ns spacing: the register block has no timing of its own under d_cosim.
4. Per reference cycle, pe(k) = t_fb(k) - t_ref(k) (rising edges at vdd/2, paired with the nearest edge).
   settle_ns: the reference edge after which |pe| stays <= 250 ps, timed from the start of the run;
   pe_late_ps: max |pe| over 0.7-0.8 us; pe0_ps: pe at the loop-closing edge; f_out_mhz: clk_out over the
   last 100 ns; power_mw: VDD x mean supply current over the last 100 ns (every transistor block, clk_out
   into 100 fF; the logic is a d_cosim model and draws nothing here).

Simulator settings: trap, at most 25 ps a step (50 a cycle at 800 MHz), reltol 1e-3, and xtrtol = 7: with
XSPICE devices in a deck ngspice drops trtol from 7 to 1 by default, which halved the step and tripled the
rejected steps here for no gain, since every figure is read off analog nodes (doc/notes/003).
rshunt = 1 TOhm from every node to ground (1 pA at 1 V, a thousandth of the pump's leakage limit): the pump's
tap tree and the counter have nodes that float with their switches off, and at ff_cold the operating point
of the whole loop found no solution without it (doc/notes/006).

Run by signoff as a command bench (signoff/kagero.toml, bench loop): $SIGNOFF_HEADER gives the kit models at
the corner, $SIGNOFF_NETLIST the leaf cells; blocks/kagero_top.spice wraps them. Works in $SIGNOFF_DIR and
exits non-zero when any simulation fails or a figure can't be measured. Writes loop_pe.csv (per-cycle phase
error and vctrl) there for benches/plot_lock.py.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
DIR = os.environ.get("SIGNOFF_DIR", "")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))

N = 16
F_TARGET = 800e6          # N x 50 MHz
TREF = 20e-9              # 50 MHz
PE0 = 2e-9                # initial phase error, reference leading
FC = 2.0e6                # crossover the code is set for
# Icp(1) R / VDD: the pump's design ratio (R5: Icp = code x 0.375 VDD / Ru, Ru matched to the filter R), so
# one number serves every corner; pfdcp prints Icp(8) R / VDD = 0.268 at tt (icpr_vdd, 2026-12-20).
U_ICPR = 0.268 / 8
# The preset band: the band whose middle half holds 800 MHz nearest v50, read off the vco bench's table at
# that corner (vco bench, 2026-12-20, 16:12-16:37 UTC: 800 MHz at 0.558, 0.476, 0.532, 0.523, 0.460 vdd).
BAND800 = {"tt": 2, "ss_hot": 0, "ff_cold": 4, "sf_cold": 2, "fs_cold": 1}
T_STOP = 800e-9           # 40 reference cycles
PREAMBLE = 5e-9           # spacing of the preamble reference edges
T_SEARCH = 40e-9          # length of a secant pre-run (frequency over 25-40 ns)
T_EDGE = 80e-9            # length of the two gain pre-runs, which also give the feedback edges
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


def ref_edges(n_open, t_close):
    """Rising edges of the reference: two for the reset synchroniser and one per open write at 5 ns
    spacing; in the closed run, then the pair t_close - 5 ns and t_close, and every 20 ns after."""
    edges = [PREAMBLE * (i + 1) for i in range(2 + n_open)]
    if t_close is not None:
        edges.append(t_close - 5e-9)
        t = t_close
        while t < T_STOP + TREF:
            edges.append(t)
            t += TREF
    return edges


def write_times(n_open, t_close):
    """The edge each write lands on: the open writes on the preamble edges, the closing write on t_close."""
    ts = [PREAMBLE * (i + 3) for i in range(n_open)]
    return ts + ([t_close] if t_close is not None else [])


def pwl_clock(edges, t_end, tr=20e-12):
    """A 0/1 V PWL clock with a rising edge at each given time, high for half the gap to the next edge."""
    pts = [(0.0, 0.0)]
    for i, t in enumerate(edges):
        nxt = edges[i + 1] if i + 1 < len(edges) else t + TREF
        w = min(TREF, nxt - t) / 2
        pts += [(t - tr / 2, 0.0), (t + tr / 2, 1.0), (t + w - tr / 2, 1.0), (t + w + tr / 2, 0.0)]
    pts.append((max(t_end, pts[-1][0] + tr), 0.0))
    return " ".join(f"{a:.6e} {b:g}" for a, b in pts)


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


# The loop decks differ only in the instance: the closed run and the gain runs hold kagero_top; the secant
# runs hold kagero_osc, the oscillator and feedback path alone, three times faster to simulate: with the pump
# off, the detector and pump bear on the frequency only through the start-up kick of note 004, which the gain
# runs then take in. Node names follow the instance.
CLOSED = {"inst": """Xtop ref_clk clk_out fb_clk pfd_wide vc_lo vc_hi band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ msel0 msel1 msel2 cp_en preset vs0 vs1 vs2 vs3 vs4 pd dll_vbn dll_ap dll_an vdd 0 kagero_top""",
          "vctrl": "xtop.vctrl", "vcz": "xtop.vcz", "osc": "xtop.xosc", "net": "xtop."}
OPEN = {"inst": """Xosc pd band0 band1 band2 band3 msel0 msel1 msel2 vctrl vcz fb_clk clk_out dll_vbn dll_ap dll_an pbias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vlo vhi vdd 0 kagero_osc
* the detector's outputs into the logic, held low: the pump is off and no detector is simulated
Vwide pfd_wide 0 0
Vlo vc_lo 0 0
Vhi vc_hi 0 0""", "vctrl": "vctrl", "vcz": "vcz", "osc": "xosc", "net": ""}


def ladder_nodeset(loop):
    """.nodeset of the bias ladder: node k of its 64 equal segments at k/64 VDD (taps t0..t16 are nodes 24..40,
    vlo 19, vhi 45). Without it the operating point at ff_cold diverges between the ladder's two switches and
    falls through to ngspice's transient operating point, which ran for over 30 minutes (doc/notes/007)."""
    xb = loop["osc"] + ".xbias."
    named = {19: loop["net"] + "vlo", 45: loop["net"] + "vhi"}
    named.update({24 + i: f"{loop['net']}t{i}" for i in range(17)})
    nodes = [(xb + "lbot", 0.0), (xb + "ltop", VDD)]
    nodes += [(named.get(k, f"{xb}l{k}"), k / 64 * VDD) for k in range(1, 64)]
    return "\n".join(".nodeset " + " ".join(f"v({n})={v:.4f}" for n, v in nodes[i:i + 8])
                     for i in range(0, len(nodes), 8))


def deck(name, loop, vc0, edges, times, wr, t_stop, save):
    """Write a closed-loop (loop = CLOSED) or open-loop (loop = OPEN) deck."""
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
Vref refv 0 PWL({pwl_clock(edges, t_stop + TREF)})
Vrst rstv 0 PWL(0 0 1n 0 1.02n {{vdd}})
* reference into the IP: CMOS level
Eref ref_clk 0 refv 0 {{vdd}}
{loop["inst"]}
Cout clk_out 0 100f
{logic_block(src)}
.ic v({loop["vctrl"]})={vc0:.6f} v({loop["vcz"]})={vc0:.6f}
* the feedback counter's TSPC state nodes float while its clock is low, so it has no DC state of its own:
* the operating point starts it in state 0 (any state is reached within 8 clocks)
.ic v({pc}.qd0)=0 v({pc}.qd1)=0 v({pc}.qd2)=0
{ladder_nodeset(loop)}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(save)}
tran 5p {t_stop:.4e} 0 25p
wrdata {name}.txt {' '.join(save)}
quit 0
.endc
.end
"""
    path = os.path.join(DIR, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


def logic_block(bus_file):
    """The register block under d_cosim, with bridges (explicit delays: XSPICE defaults are 1 ns)."""
    return f"""* logic: rtl/kagero_cosim.sv built by 'make cosim' (Verilator through ngspice's vlnggen)
* din  = {{vc_hi vc_lo pfd_wide fb_clk reg_re reg_we reg_wdata[7:0] reg_addr[3:0] rst_n ref_clk}} (bit 19..0)
* dout = {{reg_rdata[7:0] lock pd vsel[4:0] preset cp_en msel[2:0] icp[3:0] band[3:0]}} (bit 27..0)
abus [addr3 addr2 addr1 addr0 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 we] busfile
.model busfile d_source(input_file="{bus_file}")
ain [ref_clk rstv fb_clk pfd_wide vc_lo vc_hi] [d_ref d_rst d_fb d_wide d_lo d_hi] adcm
.model adcm adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p)
are re d0
.model d0 d_pulldown(load=0)
* d_cosim lists are MSB first (rtl/kagero_cosim.sv)
alogic [d_hi d_lo d_wide d_fb re we wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 addr3 addr2 addr1 addr0 d_rst d_ref]
+ [q_rd7 q_rd6 q_rd5 q_rd4 q_rd3 q_rd2 q_rd1 q_rd0 q_lock q_pd q_vs4 q_vs3 q_vs2 q_vs1 q_vs0 q_preset q_cp_en
+  q_msel2 q_msel1 q_msel0 q_icp3 q_icp2 q_icp1 q_icp0 q_band3 q_band2 q_band1 q_band0] logicm
.model logicm d_cosim(simulation="{COSIM_SO}" delay=100p)
aout [q_band0 q_band1 q_band2 q_band3 q_icp0 q_icp1 q_icp2 q_icp3 q_msel0 q_msel1 q_msel2 q_cp_en q_preset
+  q_vs0 q_vs1 q_vs2 q_vs3 q_vs4 q_pd]
+ [band0 band1 band2 band3 icp0 icp1 icp2 icp3 msel0 msel1 msel2 cp_en preset vs0 vs1 vs2 vs3 vs4 pd] dacm
.model dacm dac_bridge(out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)"""


def run(path):
    log = path[:-3] + ".log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=DIR, stdout=f, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    if r.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation interrupted|Timestep too small", text, re.M | re.I):
        fail(f"ngspice failed on {os.path.basename(path)} (see {log})")
    data = np.loadtxt(path[:-3] + ".txt", skiprows=1)
    names = open(path[:-3] + ".txt").readline().split()
    return {n: data[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    s = np.sign(v - level)
    i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def ring_freq(d, osc, t0, t1):
    e = crossings(d["time"], d[f"v({osc}.rp)"] - d[f"v({osc}.rn)"], 0.0)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 8:
        fail(f"the ring gave {len(e)} edges in {t0 * 1e9:.0f}-{t1 * 1e9:.0f} ns")
    return (len(e) - 1) / (e[-1] - e[0])


def prerun(loop, vc, band, icp, tag, t_stop):
    """Open loop (pump off): the ring's frequency over 25 ns to the end, and the feedback edges."""
    wr = writes({"open"}, band, icp)
    edges = ref_edges(len(wr), None)
    osc = loop["osc"]
    p = deck(f"pre_{tag}", loop, vc, edges, write_times(len(wr), None), wr, t_stop,
             [f"v({osc}.rp)", f"v({osc}.rn)", "v(fb_clk)"])
    d = run(p)
    return ring_freq(d, osc, 25e-9, t_stop), crossings(d["time"], d["v(fb_clk)"], 0.5 * VDD)


def pump_code(kvco):
    """The code for the crossover FC at gain kvco (the docstring's step 2)."""
    return int(min(15, max(1, round(2 * math.pi * N * FC / (U_ICPR * VDD * kvco)))))


def main():
    for var, val in (("SIGNOFF_DIR", DIR), ("SIGNOFF_HEADER", HEADER), ("SIGNOFF_NETLIST", NETLIST)):
        if not val:
            fail(f"{var} is not set: run me through signoff (signoff sim signoff/kagero.toml loop)")
    if not os.path.exists(COSIM_SO):
        fail(f"{COSIM_SO} is missing: run 'make cosim' first")
    with open(os.path.join(DIR, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in BAND800:
        fail(f"no preset band is listed for corner '{corner}'")
    BAND = BAND800[corner]

    # 1. V800 by the secant rule from v50 and a first step sized by the architecture's gain (356 MHz/V),
    #    until the answer lies within 5 mV (judged by the latest slope) of 800 MHz
    v0 = 0.5 * VDD
    f0, _ = prerun(OPEN, v0, BAND, 8, "s0", T_SEARCH)
    v1 = min(max(v0 + (F_TARGET - f0) / 356e6, 0.25 * VDD), 0.75 * VDD)
    f1, _ = prerun(OPEN, v1, BAND, 8, "s1", T_SEARCH)
    for it in range(8):
        if f1 == f0:
            fail("the ring's frequency does not move with vctrl")
        k = (f1 - f0) / (v1 - v0)
        if abs(F_TARGET - f1) <= abs(k) * 5e-3:
            break
        v2 = min(max(v1 + (F_TARGET - f1) / k, 0.25 * VDD), 0.75 * VDD)
        if v2 == v1:
            fail(f"no control voltage in 0.25-0.75 VDD gives 800 MHz in band {BAND} ({f1 / 1e6:.1f} MHz at {v1:.3f} V)")
        f2, _ = prerun(OPEN, v2, BAND, 8, f"s{it + 2}", T_SEARCH)
        v0, f0, v1, f1 = v1, f1, v2, f2
    else:
        fail(f"the secant search did not reach 800 MHz in band {BAND} (last {v1:.4f} V, {f1 / 1e6:.2f} MHz)")
    # 2. Kvco from V -+ 10 mV about the secant's answer; V800 where the line through them gives 800 MHz
    #    (1/f is linear in vctrl within a band: the line's error within 10 mV beyond the pair is far below
    #    the 2 mV asked). These two runs hold the whole kagero_top, pump off, and the closed run's pump code:
    #    the code's write moves vctrl before the loop closes (21 mV at fs_cold, doc/notes/004, 008), and the
    #    closed run starts the same way only with the same code. Their code comes from the secant's slope; when
    #    their own gain gives another code, they run once more with that one, which the closed run keeps.
    icp = pump_code(k)
    for rnd in range(2):
        fa, _ = prerun(CLOSED, v1 - 0.01, BAND, icp, f"ka{rnd}", T_EDGE)
        fb, _ = prerun(CLOSED, v1 + 0.01, BAND, icp, f"kb{rnd}", T_EDGE)
        kvco = (fb - fa) / 0.02
        if kvco <= 0:
            fail(f"Kvco near 800 MHz is {kvco / 1e6:.1f} MHz/V: vctrl up must make the ring faster")
        if rnd == 1 or pump_code(kvco) == icp:
            break
        icp = pump_code(kvco)
    v800 = v1 - 0.01 + (F_TARGET - fa) / kvco
    if abs(v800 - v1) > 0.02:
        fail(f"the gain runs put V800 at {v800:.4f} V, more than 10 mV beyond their own -+10 mV")

    # 3. the loop-closing edge: the feedback edges of one more open run at V800 itself, which the closed run
    #    repeats up to its closing edges (edges interpolated between the gain runs missed by up to 0.2 ns at
    #    fs_cold: doc/notes/008)
    _, fbe = prerun(CLOSED, v800, BAND, icp, "k800", T_EDGE)
    n_open = len(writes({"open"}, BAND, icp))
    t_open_end = ref_edges(n_open, None)[-1]
    cand = [t for t in fbe if t - PE0 - 5e-9 > t_open_end + 2e-9]
    if len(cand) < 2:
        fail("too few feedback edges after the open writes in the gain runs")
    t_close = cand[0] - PE0
    prev = fbe[fbe < cand[0]]
    if len(prev) and prev[-1] > t_close - 5e-9 - 0.5e-9:
        # keep the two closing reference edges free of feedback edges: take the next one
        t_close = cand[1] - PE0

    # 4. the closed loop
    wr = writes({"open", "close"}, BAND, icp)
    edges = ref_edges(n_open, t_close)
    p = deck("loop", CLOSED, v800, edges, write_times(n_open, t_close), wr, T_STOP,
             ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "v(xtop.vctrl)", "i(vdd)"])
    d = run(p)
    t = d["time"]
    tr = crossings(t, d["v(ref_clk)"], 0.5 * VDD)
    tr = tr[tr >= t_close - 1e-10]
    tf = crossings(t, d["v(fb_clk)"], 0.5 * VDD)
    if len(tr) < 30 or len(tf) < 30:
        fail(f"too few edges: {len(tr)} reference, {len(tf)} feedback")
    pe = np.array([tf[np.argmin(abs(tf - x))] - x for x in tr])
    vct = np.interp(tr, t, d["v(xtop.vctrl)"])
    np.savetxt(os.path.join(DIR, "loop_pe.csv"), np.column_stack([tr, pe, vct]), delimiter=",",
               header="t_ref_s,pe_s,vctrl_v", comments="")
    bad = np.where(np.abs(pe) > 250e-12)[0]
    if len(bad) == 0:
        settle = tr[0]
    elif bad[-1] + 1 < len(tr):
        settle = tr[bad[-1] + 1]
    else:
        settle = T_STOP * 10     # never settled within the run: a failing figure, not a missing one
    late = np.abs(pe[(tr >= 0.7e-6) & (tr <= T_STOP)])
    if len(late) < 4:
        fail("fewer than 4 reference edges in 0.7-0.8 us")
    eo = crossings(t, d["v(clk_out)"], 0.5 * VDD)
    eo = eo[eo >= T_STOP - 100e-9]
    if len(eo) < 20:
        fail(f"clk_out gave {len(eo)} edges in the last 100 ns")
    f_out = (len(eo) - 1) / (eo[-1] - eo[0])
    sel = t >= T_STOP - 100e-9
    i_mean = -np.trapezoid(d["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])

    print(f"v800_v = {v800:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_code = {icp}")
    print(f"band = {BAND}")
    print(f"pe0_ps = {pe[0] * 1e12:.1f}")
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"pe_late_ps = {late.max() * 1e12:.1f}")
    print(f"f_out_mhz = {f_out / 1e6:.3f}")
    print(f"power_mw = {i_mean * VDD * 1e3:.3f}")


if __name__ == "__main__":
    main()
