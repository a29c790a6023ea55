"""kagero_logic under cocotb, closed around the sampled loop (model.sampled) one reference period a step."""
import math
import os
import re

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TREF = 20e-9              # the reference of tests/logic/tb_logic.sv unless a rig sets another
TREF_PS = 20000
T0_PS = 5000              # first reference instant of tests/logic/tb_logic.sv
FB_EDGES = 32             # fb edges tb_logic plays in one reference period


def reg_map():
    """Every #define of sw/kagero_regs.h, without the KAGERO_ prefix."""
    regs = {}
    with open(os.path.join(ROOT, "sw", "kagero_regs.h")) as fh:
        for m in re.finditer(r"^#define\s+KAGERO_(\w+)\s+\(?(0x[0-9A-Fa-f]+|\d+)u?\)?", fh.read(), re.M):
            regs[m.group(1)] = int(m.group(2), 0)
    return regs


def pkg_constants():
    """FC_TARGET_HZ, RHO, K_FIX's fraction bits and the curvature weight G = G_NUM / 2^G_SHIFT from
    rtl/kagero_pkg.sv."""
    with open(os.path.join(ROOT, "rtl", "kagero_pkg.sv")) as fh:
        text = fh.read()
    get = lambda name: float(re.search(r"localparam\s+real\s+%s\s*=\s*([0-9.eE+-]+)" % name, text).group(1))
    geti = lambda name: int(re.search(r"localparam\s+int\s+%s\s*=\s*(\d+)" % name, text).group(1))
    return get("FC_TARGET_HZ"), get("RHO"), geti("K_FRAC"), geti("G_NUM"), geti("G_SHIFT")


R = reg_map()
FC, RHO, K_FRAC, G_NUM, G_SHIFT = pkg_constants()
G = G_NUM / 2 ** G_SHIFT
K = 8 * math.pi * FC * TREF / RHO
K_FIX = int(K * 2 ** K_FRAC + 0.5)


def law_code(n, c25, c50, c75, ct, k_fix=K_FIX):
    """code = round(K N c25 c75 c50^2 Delta / (ct^2 c50^2 Delta^2 + 4 G ct c25 c75 E (c50 - ct))),
    E = c50 (c25 + c75) - 2 c25 c75, clipped to 1..15; 15 when Delta or the denominator is <= 0.
    In the RTL's integers: X = K_FIX N c25 c75 c50^2 Delta, D = 2^(G_SHIFT-2) (ct c50 Delta)^2
    + G_NUM ct c25 c75 E (c50 - ct), code = floor((X + 2^(SH-1) D) / 2^SH D), SH = K_FRAC - G_SHIFT + 2."""
    d = c75 - c25
    if d <= 0:
        return 15
    e = c50 * (c25 + c75) - 2 * c25 * c75
    dd = ((ct * c50 * d) ** 2 << (G_SHIFT - 2)) + G_NUM * ct * c25 * c75 * e * (c50 - ct)
    if dd <= 0:
        return 15
    x = k_fix * n * c25 * c75 * c50 * c50 * d
    sh = K_FRAC - G_SHIFT + 2
    return min(15, max(1, (x + (dd << (sh - 1))) // (dd << sh)))


def law_real(n, c25, c50, c75, ct, k=K):
    """The law in reals, unrounded (inf when Delta or the denominator is <= 0)."""
    d = c75 - c25
    e = c50 * (c25 + c75) - 2 * c25 * c75
    den = (ct * c50 * d) ** 2 + 4 * G * ct * c25 * c75 * e * (c50 - ct)
    if d <= 0 or den <= 0:
        return float("inf")
    return k * n * c25 * c75 * c50 ** 2 * d / den


def law_tap(c25, c50, c75, ct):
    """The lock-point tap j = 0..32 at (48 + j)/128 VDD. With c25 < c50 < c75, 1/ct interpolated in the
    half that holds it, (ca, cb, h) = (c25, c50, 0) for ct <= c50, else (c50, c75, 16):
        tap = h + min(16, round(16 cb (ct - ca) / (ct (cb - ca)))),
    else along the chord: tap = min(32, round(32 c75 (ct - c25) / (ct Delta))); ct < ca gives h, Delta <= 0
    gives 32. In the RTL's integers: h + min(top, (floor(2 top cb (ct - ca) / ct (cb - ca)) + 1) >> 1),
    top = 16 or 32; a zero divisor saturates."""
    if c75 <= c25:
        return 32
    if c25 < c50 < c75:
        ca, cb, h, top = (c25, c50, 0, 16) if ct <= c50 else (c50, c75, 16, 16)
    else:
        ca, cb, h, top = c25, c75, 0, 32
    x = 2 * top * cb * max(0, ct - ca)
    y = ct * (cb - ca)
    if x >= 2 * top * y:
        return h + top
    return h + min(top, (x // y + 1) >> 1)


def decode(v):
    """tb_logic's ctl = {div_hold, lock, pd, vsel[5:0], preset, cp_en, msel[2:0], icp[3:0], band[3:0]}."""
    return {"band": v & 15, "icp": (v >> 4) & 15, "msel": (v >> 8) & 7, "cp_en": (v >> 11) & 1,
            "preset": (v >> 12) & 1, "vsel": (v >> 13) & 63, "pd": (v >> 19) & 1,
            "lock": (v >> 20) & 1, "div_hold": (v >> 21) & 1}


class Rig:
    """One reference period a step: at 1 ps after reference instant k the controls are read, the loop
    advances one period from them, and its feedback edges, pfd_wide, vc_lo and vc_hi are handed to the
    testbench, which plays the edges from instant k; bus operations set now are sampled at edge k + 1.
    tref_ps: the reference period (20 ns, or another from the rig's start on)."""

    def __init__(self, dut, loop=None, tref_ps=TREF_PS):
        self.dut = dut
        self.loop = loop
        self.tref_ps = int(tref_ps)
        self.tref = self.tref_ps / 1e12
        self.k = 0                 # periods stepped
        self.seq = 0
        self.skip = 0              # reference edges still to skip
        self.stopped = False       # this period has no reference edge
        self.fb_on = True
        self.ctl = decode(0)
        self.last = None           # the last Period
        self.rec = False
        self.trace = []            # (k, ctl, Period) while recording
        self.states = []           # (k, sequencer state) while recording
        self.hook = None           # called each period after the controls are read

    async def start(self, loop=None):
        d = self.dut
        self.loop = loop
        for name, v in (("rst_n", 0), ("reg_addr", 0), ("reg_wdata", 0), ("reg_we", 0), ("reg_re", 0),
                        ("ref_run", 1), ("fb_prog", 0), ("fb_free", 0), ("fb_half_ps", 1000),
                        ("fb_start_ps", 1), ("fb_free_go", 0), ("chk_en", 0), ("tl_start", 0),
                        ("tl_n", 8), ("tl_c25", 0), ("tl_c50", 0), ("tl_c75", 0), ("tl_ct", 0)):
            getattr(d, name).value = v
        # the next reference instant + 1 ps; a new period takes effect from the instant after the current one
        half = self.tref_ps // 2
        d.ref_half_ps.value = half
        now = get_sim_time("ps")
        t_last, h_cur = int(d.t_edge.value), int(d.ref_half.value)
        if now < T0_PS + 1:
            nxt = T0_PS + 1
        elif now <= t_last + 1 and h_cur == half:
            nxt = t_last + 1
        else:
            nxt = t_last + 2 * h_cur + 1
        if nxt > now:
            await Timer(nxt - now, "ps")
        self.skip, self.stopped, self.fb_on = 0, False, True
        await self.step(3)
        d.rst_n.value = 1
        await self.step(3)

    async def step(self, n=1):
        d = self.dut
        for _ in range(n):
            self.ctl = c = decode(int(d.ctl.value))
            if self.hook:
                self.hook(self)
            prog = (self.seq & 1) << (21 * FB_EDGES + 9)
            self.seq += 1
            if self.loop is not None:
                p = self.loop.period(c, ref_stopped=self.stopped) if self.stopped else self.loop.period(c)
                self.last = p
                if self.rec:
                    self.trace.append((self.k, c, p))
                    self.states.append((self.k, self.state()))
                if self.fb_on:
                    ev = sorted([(t, 1) for t in p.fb_rise] + [(t, 0) for t in p.fb_fall])
                    # the hold clears pcount: fb falls at once (the model only stops its count)
                    if c["div_hold"] and int(d.fb_list.value):
                        ev.insert(0, (0.0, 0))
                    if len(ev) > FB_EDGES:
                        raise RuntimeError("more than %d feedback edges in one reference period" % FB_EDGES)
                    for i, (t, lvl) in enumerate(ev):
                        off = min(self.tref_ps - 1, max(2, int(round(t * 1e12))))
                        prog |= off << (20 * i) | lvl << (20 * FB_EDGES + i)
                    prog |= len(ev) << (21 * FB_EDGES)
                top = 21 * FB_EDGES + 6
                prog |= (int(bool(p.pfd_wide)) << top | int(bool(p.vc_lo)) << (top + 1)
                         | int(bool(p.vc_hi)) << (top + 2))
            d.fb_prog.value = prog
            self.stopped = self.skip > 0
            d.ref_run.value = 0 if self.stopped else 1
            if self.skip:
                self.skip -= 1
            self.k += 1
            await Timer(self.tref_ps, "ps")
            d.reg_we.value = 0
            d.reg_re.value = 0
        self.ctl = decode(int(d.ctl.value))

    async def write(self, name, value):
        d = self.dut
        d.reg_addr.value = R[name + "_ADDR"]
        d.reg_wdata.value = value
        d.reg_we.value = 1
        await self.step()

    async def read(self, name):
        d = self.dut
        d.reg_addr.value = R[name + "_ADDR"]
        d.reg_re.value = 1
        await self.step()
        return int(d.reg_rdata.value)

    def state(self):
        return int(self.dut.dut.u_seq.state.value)

    def stop_ref(self, cycles):
        """Skip the next `cycles` reference edges (the loop sees those periods with no reference edge)."""
        self.skip = cycles


# kagero_seq's state enum, in its order
STATES = ("IDLE", "BIAS", "SEARCH", "TRIM", "CALC", "PRESET", "CLOSE", "LOCKED", "FAIL", "STANDBY")
PE_OK = 250e-12           # phase error held within this counts as settled


def tables_path():
    return os.environ.get("LOGIC_TABLES", os.path.join(ROOT, "tests", "cases", "tables_tt.json"))


def new_loop(tab, seed=0, **kw):
    from model.sampled import SampledLoop
    return SampledLoop(tab, seed=seed, **kw)


def settle_k(trace):
    """The period after the last one with the pump off or |pe| above 250 ps (None: never settled)."""
    last = None
    for k, c, p in trace:
        if not c["cp_en"] or abs(p.pe) > PE_OK:
            last = k
    if last is None or last == trace[-1][0]:
        return None
    return last + 1


async def run_to_lock(rig, max_cycles, extra=64):
    """Step until the lock pin rises (then `extra` more) or the sequencer fails; True when locked."""
    for _ in range(max_cycles):
        await rig.step()
        if rig.ctl["lock"]:
            await rig.step(extra)
            return bool(rig.ctl["lock"])
        if rig.state() == STATES.index("FAIL"):
            return False
    return False


async def enable(rig, loop, n):
    """Reset around loop, RATIO for N, CTRL.enable; the edge that samples the enable write."""
    await rig.start(loop)
    await rig.write("RATIO", (n - 8) // 2)
    k_en = rig.k + 1
    await rig.write("CTRL", R["CTRL_ENABLE"])
    return k_en


async def cold_start(rig, tab, n, max_cycles=1500, seed=0, **loop_kw):
    """Reset, RATIO for N, CTRL.enable; run to lock + 64 cycles. Returns the figures of the run (the
    periods from the enable's edge on)."""
    loop_kw.setdefault("Tref", rig.tref)
    k_en = await enable(rig, new_loop(tab, seed=seed, **loop_kw), n)
    rig.trace, rig.states = [], []
    rig.rec = True
    locked = await run_to_lock(rig, max_cycles)
    rig.rec = False
    seq = rig.dut.dut.u_seq
    tr = [t for t in rig.trace if t[0] >= k_en]
    ks = settle_k(tr)
    early = [k for k, c, p in tr if c["lock"] and abs(p.pe) > PE_OK]
    tail = [p.vctrl for k, c, p in tr[-32:]]
    res = dict(n=n, locked=locked, state=STATES[rig.state()], band=rig.ctl["band"], icp=rig.ctl["icp"],
               c25=int(seq.c25.value), c50=int(seq.c50.value), c75=int(seq.c75.value),
               vctrl=sum(tail) / len(tail), k_en=k_en, k_settle=ks, early=early, k_end=rig.k,
               k_lock=next((k for k, c, p in tr if c["lock"]), None))
    end = ks if (locked and ks is not None) else rig.k
    res["cold_us"] = (end - k_en) * rig.tref * 1e6
    # cycles in each state from the enable to the lock pin, in their order
    res["cycles"] = []
    for k, st in rig.states:
        if k < k_en or (res["k_lock"] is not None and k >= res["k_lock"]):
            continue
        if res["cycles"] and res["cycles"][-1][0] == STATES[st]:
            res["cycles"][-1][1] += 1
        else:
            res["cycles"].append([STATES[st], 1])
    res["middle"] = locked and tab.v25 <= res["vctrl"] <= tab.v75
    return res


async def trim_rows(dut, rig, rows):
    """The RTL's trim law on (N, c25, c50, c75, ct) rows through the testbench's trim port: (code, tap) each."""
    out = []
    for n, c25, c50, c75, ct in rows:
        dut.tl_n.value, dut.tl_c25.value, dut.tl_c50.value = n, c25, c50
        dut.tl_c75.value, dut.tl_ct.value = c75, ct
        dut.tl_start.value = 1
        await rig.step()
        dut.tl_start.value = 0
        for _ in range(100):
            await rig.step()
            if not int(dut.tl_busy.value):
                break
        else:
            raise RuntimeError("the trim law still busy 100 cycles after its start: %s" % ((n, c25, c50, c75, ct),))
        out.append((int(dut.tl_code.value), int(dut.tl_tap.value)))
    return out
