"""Cases of the logic bench: kagero_logic alone and closed around the sampled loop."""
import math
import os
import random

import cocotb
from cocotb.triggers import Timer

from rig import FC, K_FIX, K_FRAC, R, RHO, ROOT, Rig, decode, law_code, law_real, law_tap, trim_rows



def report(name, ok, detail):
    """One line a case, read by tests/logic/run_logic.py."""
    line = "%s %s: %s" % ("PASS" if ok else "FAIL", name, detail)
    cocotb.log.info(line)
    with open(os.environ.get("LOGIC_REPORT", "logic_report.txt"), "a") as fh:
        fh.write(line + "\n")
    assert ok, line


# ---------------------------------------------------------------------------------------------
# COUNTERS (R10): free-running fb, random phase, every 32-cycle and 64-cycle window within one
# ---------------------------------------------------------------------------------------------
async def counters_at(dut, f_hz, seed, windows=10000, phases=10):
    rig = Rig(dut)
    await rig.start()
    rnd = random.Random(seed)
    half = 0.5e12 / f_hz
    err = dev = nwin = 0
    for _ in range(phases):
        dut.chk_en.value = 0
        dut.fb_free.value = 0
        await Timer(40, "ns")
        # half period in whole ps, dithered per phase so the phase walks
        dut.fb_half_ps.value = int(half) + rnd.randint(0, 1)
        dut.fb_start_ps.value = rnd.randint(1, 20000)
        dut.fb_free.value = 1
        dut.fb_free_go.value = 1 - int(dut.fb_free_go.value)
        await Timer(3, "us")
        w0, e0 = int(dut.chk_windows.value), int(dut.chk_err.value)
        dut.chk_en.value = 1
        await Timer(int(windows / phases * 32 * 20 + 1500), "ns")
        nwin += int(dut.chk_windows.value) - w0
        err += int(dut.chk_err.value) - e0
        dev = max(dev, int(dut.chk_maxdev.value))
    dut.chk_en.value = 0
    dut.fb_free.value = 0
    return nwin, err, dev


for _f in (15e6, 25e6, 50e6, 143e6):
    async def _case(dut, f=_f):
        nwin, err, dev = await counters_at(dut, f, seed=int(f))
        report("r10_counts_%dmhz" % round(f / 1e6), nwin >= 10000 and err == 0 and dev <= 1,
               "fb %.0f MHz, %d windows of 32 and 64 cycles, %d off by more than one, largest deviation %d"
               % (f / 1e6, nwin, err, dev))
    _case.__name__ = _case.__qualname__ = "r10_counts_%dmhz" % round(_f / 1e6)
    globals()[_case.__name__] = cocotb.test()(_case)


# ---------------------------------------------------------------------------------------------
# TRIM LAW: the RTL's code and tap against the law, over ratios, counts and targets
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def trim_law(dut):
    rig = Rig(dut)
    await rig.start()
    rnd = random.Random(7)
    rows = []
    for n in (8, 10, 12, 14, 16):
        ct = 16 * n
        for _ in range(40):
            c25 = rnd.randint(int(ct / 1.25), ct)
            c75 = rnd.randint(max(ct, int(c25 * 1.1)), max(ct, int(c25 * 1.4)))
            # c50 within 4 % of the chord's middle count 2 c25 c75 / (c25 + c75): E of either sign
            c50 = round(2 * c25 * c75 / (c25 + c75) * (1 + rnd.uniform(-0.04, 0.04)))
            rows.append((n, c25, c50, c75, ct))
    plausible = len(rows)
    # E = 0 (the chord law), a denominator <= 0, Delta <= 0; taps at v50 and at the ends, c50 outside
    # c25..c75 (the tap's chord), target outside the counts; and the count range's ends
    special = [(8, 120, 144, 180, 128), (16, 500, 100, 510, 50), (16, 500, 1000, 510, 1023), (8, 200, 190, 180, 128),
               (8, 120, 144, 180, 144), (8, 120, 144, 180, 120), (8, 120, 144, 180, 180), (8, 120, 110, 180, 150),
               (8, 120, 190, 180, 150), (8, 120, 120, 180, 150), (8, 120, 144, 180, 100), (8, 120, 144, 180, 200)]
    rows += special
    rows += [(n, a, b, c, t) for n in (8, 31) for a in (1, 1023) for b in (1, 512, 1023) for c in (1, 1023)
             for t in (1, 1023)]
    got = await trim_rows(dut, rig, rows)
    bad = [(r, g) for r, g in zip(rows, got) if g != (law_code(*r), law_tap(*r[1:]))]
    low = sum(1 for r in rows if r[1] < r[2] < r[3] and r[4] <= r[2])
    high = sum(1 for r in rows if r[1] < r[2] < r[3] and r[4] > r[2])
    e = [r[2] * (r[1] + r[3]) - 2 * r[1] * r[3] for r in rows]
    nonpos = [r for r in rows if r[3] > r[1] and law_real(*r) == float("inf")]
    # the chord law, round(K N c25 c75 / (Delta ct^2)) with the RTL's K
    x, y = K_FIX * 8 * 120 * 180, 60 * 128 ** 2 * 2 ** K_FRAC
    chord = law_code(8, 120, 144, 180, 128) == (2 * x + y) // (2 * y)
    # the integer law against the real one with the RTL's K: within half a step
    worst = max(abs(g[0] - min(15, max(1, law_real(*r, k=K_FIX / 2 ** K_FRAC))))
                for r, g in zip(rows[:plausible], got))
    report("trim_law", not bad and worst <= 0.5 + 1e-9 and len(nonpos) >= 2 and chord,
           "%d rows (%d plausible, N 8..16: E < 0 in %d, E > 0 in %d; %d at the count range's ends; tap in the "
           "lower half in %d, the upper in %d, on the chord in %d), %d differ from the law%s; denominator <= 0 in "
           "%d rows (code 15); E = 0 gives the chord law: %s; largest |code - law| %.3f"
           % (len(rows), plausible, sum(1 for v in e[:plausible] if v < 0), sum(1 for v in e[:plausible] if v > 0),
              len(rows) - plausible - len(special), low, high, len(rows) - low - high, len(bad),
              (": first %s -> %s" % bad[0]) if bad else "", len(nonpos), "yes" if chord else "no", worst))


@cocotb.test()
async def r10_no_fb(dut):
    """A running fb never reads as missing; a stopped one does within 16 + 3 cycles."""
    rig = Rig(dut)
    await rig.start()
    dut.fb_half_ps.value = 33333           # 15 MHz, the slowest fb
    dut.fb_start_ps.value = 777
    dut.fb_free.value = 1
    dut.fb_free_go.value = 1 - int(dut.fb_free_go.value)
    seen = 0
    for _ in range(400):
        await rig.step()
        seen |= int(dut.dut.no_fb.value) if rig.k > 30 else 0
    dut.fb_free.value = 0
    n = None
    for i in range(40):
        await rig.step()
        if int(dut.dut.no_fb.value):
            n = i + 1
            break
    report("r10_no_fb", not seen and n is not None and n <= 20,
           "fb at 15 MHz read as missing: %s; stopped fb flagged after %s cycles (limit 20)"
           % ("yes" if seen else "no", n))


@cocotb.test()
async def r3_trim_edges(dut):
    """R3: a ring with 1/f linear in vctrl, target at v25 and at v75 of a band: code within 8 % of
    the local ideal 2 pi N f_c / (rho VDD Kvco)."""
    rig = Rig(dut)
    await rig.start()
    rows, ideal = [], []
    for n in (8, 12, 16):
        ft = n * 50e6
        for where in (0.0, 1.0):                 # target at v25, at v75
            for span in (1.16, 1.22, 1.30):      # f75 / f25 of the band
                # 1/f = (1/f25) (1 - s x), x = (v - v25) / (v75 - v25), f75 / f25 = 1 / (1 - s)
                s = 1 - 1 / span
                f25 = ft * (1 - s * where)
                f75 = f25 * span
                f50 = 2 * f25 * f75 / (f25 + f75)     # 1/f linear: 1/f50 the mean
                c25, c50, c75 = (round(16 * f / 50e6) for f in (f25, f50, f75))
                dv = 0.25                        # v75 - v25 in units of VDD
                kvco_vdd = ft ** 2 * s / (f25 * dv)  # df/dv at the target, Hz per VDD
                code = 2 * math.pi * n * FC / (RHO * kvco_vdd)
                rows.append((n, c25, c50, c75, 16 * n))
                ideal.append(code)
    got = await trim_rows(dut, rig, rows)
    errs = [g[0] / c - 1 for g, c in zip(got, ideal)]
    inside = [e for e, c in zip(errs, ideal) if 7 <= c <= 15]
    worst = max(abs(e) for e in inside) if inside else float("nan")
    report("r3_trim_edges", bool(inside) and worst <= 0.08,
           "%d rows with the ideal code in 7..15 (of %d): largest code error %.1f %% (limit 8 %%)"
           % (len(inside), len(rows), 100 * worst))


@cocotb.test()
async def manual_path(dut):
    """tests/cases/loop_preset.vec's writes: band, icp, msel and cp_en from the registers."""
    rig = Rig(dut)
    await rig.start()
    await rig.write("BAND", 2)
    await rig.write("TRIM", 6)
    await rig.write("RATIO", 4)
    await rig.write("CTRL", R["CTRL_ENABLE"] | R["CTRL_MANUAL"] | R["CTRL_CP_EN"])
    c = decode(int(dut.ctl.value))
    ok = (c["band"], c["icp"], c["msel"], c["cp_en"], c["preset"], c["pd"], c["div_hold"]) == (2, 6, 4, 1, 0, 0, 0)
    await rig.step(50)
    c2 = decode(int(dut.ctl.value))
    ok = ok and c2 == c and rig.state() == 0
    report("manual_path", ok, "after the writes: band %d icp %d msel %d cp_en %d preset %d pd %d div_hold %d; "
           "unchanged 50 cycles later: %s" % (c["band"], c["icp"], c["msel"], c["cp_en"], c["preset"], c["pd"],
                                              c["div_hold"], c2 == c))


# ---------------------------------------------------------------------------------------------
# THE MANUAL PATH WITH ENABLE = 0, PD IN RESET, THE WATCHDOG AT A RESET RELEASE (R25)
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def manual_disabled(dut):
    """CTRL.manual with enable = 0: band, icp, msel, vsel follow the registers, cp_en and preset stay 0;
    with enable = 1 they follow CTRL; enable dropped again: 0."""
    rig = Rig(dut)
    await rig.start()
    await rig.write("BAND", 5)
    await rig.write("TRIM", 9)
    await rig.write("RATIO", 1)
    await rig.write("TAP", 3)
    got = []
    for ctrl in (R["CTRL_MANUAL"] | R["CTRL_CP_EN"] | R["CTRL_PRESET"],
                 R["CTRL_ENABLE"] | R["CTRL_MANUAL"] | R["CTRL_CP_EN"] | R["CTRL_PRESET"],
                 R["CTRL_MANUAL"] | R["CTRL_CP_EN"] | R["CTRL_PRESET"]):
        await rig.write("CTRL", ctrl)
        await rig.step(4)
        c = rig.ctl
        got.append((c["band"], c["icp"], c["msel"], c["vsel"], c["cp_en"], c["preset"], c["pd"], c["div_hold"]))
    exp = [(5, 9, 1, 3, 0, 0, 0, 0), (5, 9, 1, 3, 1, 1, 0, 0), (5, 9, 1, 3, 0, 0, 0, 0)]
    report("manual_disabled", got == exp and rig.state() == 0,
           "band icp msel vsel cp_en preset pd div_hold with MANUAL|CP_EN|PRESET: %s; with ENABLE too: %s; "
           "enable dropped: %s (expected %s, %s, %s)" % (got[0], got[1], got[2], exp[0], exp[1], exp[2]))


@cocotb.test()
async def pd_in_reset(dut):
    """pd high while rst_n is low, from its fall; low from the first reference edge after the synchroniser's
    release with CTRL = 0; CTRL.standby drives it after that."""
    rig = Rig(dut)
    await rig.start()
    await rig.write("CTRL", R["CTRL_STANDBY"])
    await rig.write("CTRL", 0)
    dut.rst_n.value = 0
    await Timer(1, "ps")
    at_fall = decode(int(dut.ctl.value))["pd"]
    held = []
    for _ in range(4):
        await rig.step()
        held.append(rig.ctl["pd"])
    dut.rst_n.value = 1
    after = []
    for _ in range(6):
        await rig.step()
        after.append(rig.ctl["pd"])
    await rig.write("CTRL", R["CTRL_STANDBY"])
    sb = rig.ctl["pd"]
    await rig.write("CTRL", 0)
    ok = at_fall == 1 and held == [1] * 4 and after == [1, 1, 0, 0, 0, 0] and sb == 1 and rig.ctl["pd"] == 0
    report("pd_in_reset", ok, "pd at rst_n's fall %d, over 4 cycles in reset %s, over the 6 edges after rst_n "
           "rises %s (expected 1, 1, then 0), with CTRL.standby %d, after it %d"
           % (at_fall, held, after, sb, rig.ctl["pd"]))


@cocotb.test()
async def r25_reset_release(dut):
    """R25: rst_n released in the reset configuration with the reference running and a free-running fb at
    50-73 MHz (and 100, 143), 16 release phases a rate, each with its own fb phase: STICKY.gap never set;
    after the last release at each rate a 10-cycle reference stop still sets it."""
    rig = Rig(dut)
    await rig.start()
    rnd = random.Random(25)
    rates = (50e6, 57e6, 65e6, 73e6, 100e6, 143e6)
    false_gaps, missed = {}, []
    for f in rates:
        for i in range(16):
            dut.rst_n.value = 0
            dut.fb_free.value = 0
            await rig.step(3)
            dut.fb_half_ps.value = round(0.5e12 / f)
            dut.fb_start_ps.value = rnd.randint(1, 20000)
            dut.fb_free.value = 1
            dut.fb_free_go.value = 1 - int(dut.fb_free_go.value)
            await rig.step(2)
            # release i/16 of a period after the step's instant, then back on the steps' grid
            await Timer(1 + 1250 * i, "ps")
            dut.rst_n.value = 1
            await Timer(20000 - 1 - 1250 * i, "ps")
            await rig.step(40)
            if (await sticky(rig))["GAP"]:
                false_gaps[round(f / 1e6)] = false_gaps.get(round(f / 1e6), 0) + 1
        rig.stop_ref(10)
        await rig.step(30)
        if not (await sticky(rig))["GAP"]:
            missed.append(round(f / 1e6))
    dut.fb_free.value = 0
    report("r25_reset_release", not false_gaps and not missed,
           "%d releases at fb %s MHz: STICKY.gap set after %s; a 10-cycle reference stop after the last release "
           "flagged at %d of %d rates%s" % (16 * len(rates), ", ".join("%d" % round(f / 1e6) for f in rates),
                                            ", ".join("%d at %d MHz" % (n, k) for k, n in sorted(false_gaps.items()))
                                            or "none", len(rates) - len(missed), len(rates),
                                            " (missed at %s MHz)" % ", ".join(map(str, missed)) if missed else ""))


async def sticky(rig):
    """STICKY, two cycles on (a set reaches the register one cycle after the state)."""
    await rig.step(2)
    v = await rig.read("STICKY")
    return {f: bool(v & R["STICKY_" + f]) for f in ("LOL", "SEARCH_FAIL", "LOCK_SEEN", "GAP")}


# ---------------------------------------------------------------------------------------------
# CLOSED AROUND THE SAMPLED LOOP (model.sampled) on the tt table
# ---------------------------------------------------------------------------------------------
from rig import STATES, PE_OK, cold_start, new_loop, run_to_lock, tables_path  # noqa: E402

_TAB = None
COLD = {}


def tab():
    global _TAB
    if _TAB is None:
        from model.tables import load
        _TAB = load(tables_path())
    return _TAB


def cold_line(r):
    return ("N %d: %s, band %d code %d c25 %d c50 %d c75 %d, vctrl %.3f V, cold start %.2f us"
            % (r["n"], "locked" if r["locked"] else "not locked (%s)" % r["state"], r["band"], r["icp"],
               r["c25"], r["c50"], r["c75"], r["vctrl"], r["cold_us"]))


for _n in (8, 10, 12, 14, 16):
    async def _cold(dut, n=_n):
        rig = Rig(dut)
        r = await cold_start(rig, tab(), n)
        COLD[n] = r
        law = law_code(n, r["c25"], r["c50"], r["c75"], 16 * n)
        delta = r["c75"] - r["c25"]
        ok = r["locked"] and r["middle"] and r["icp"] == law and r["cold_us"] <= 12.0 and delta >= 23
        report("cold_start_n%d" % n, ok, cold_line(r) + "; code by the law %d; Delta %d (at least 23); "
               "vctrl in the middle half: %s; cycles to the lock pin: %s"
               % (law, delta, "yes" if r["middle"] else "no", ", ".join("%s %d" % tuple(x) for x in r["cycles"])))
    _cold.__name__ = _cold.__qualname__ = "cold_start_n%d" % _n
    globals()[_cold.__name__] = cocotb.test()(_cold)


@cocotb.test()
async def r9_lock_not_early(dut):
    """R9: over the five cold starts, the lock pin is never high with |pe| above 250 ps."""
    bad = {n: len(r["early"]) for n, r in COLD.items() if r["early"]}
    report("r9_lock_not_early", len(COLD) == 5 and not bad,
           "%d cold starts; periods with lock high and |pe| > 250 ps: %s" % (len(COLD), bad or "none"))


@cocotb.test()
async def unreachable(dut):
    """A ring at half speed: no band reaches 800 MHz; FAIL, STICKY.search_fail, lock low, no retry."""
    rig = Rig(dut)
    r = await cold_start(rig, tab(), 16, max_cycles=2500, f_scale=0.5)
    await rig.step(300)
    st = await rig.read("STATUS")
    sk = await sticky(rig)
    ok = (not r["locked"] and STATES[rig.state()] == "FAIL" and sk["SEARCH_FAIL"] and not rig.ctl["lock"]
          and st & R["STATUS_NO_BAND"] and (st & R["STATUS_STATE_MASK"]) >> R["STATUS_STATE_SHIFT"] == R["STATE_FAIL"])
    report("unreachable", ok, "state %s, STATUS 0x%02x, STICKY.search_fail %d, lock %d, 300 cycles later"
           % (STATES[rig.state()], st, sk["SEARCH_FAIL"], rig.ctl["lock"]))


@cocotb.test()
async def fail_retry_after_gap(dut):
    """R18: the unreachable ring with the reference stopped 20 cycles in the first search window:
    the gap is discarded, the sequence fails, retries once from the search and fails for good."""
    rig = Rig(dut)
    seq = dut.dut.u_seq
    states = []
    first = []

    def hook(r):
        st = STATES[int(seq.state.value)]
        if not states or states[-1] != st:
            states.append(st)
        if st == "SEARCH" and not first and int(seq.cyc.value) == 21 and r.skip == 0:
            first.append(r.k)
            r.stop_ref(20)
    rig.hook = hook
    await cold_start(rig, tab(), 16, max_cycles=2500, f_scale=0.5)
    await rig.step(600)
    rig.hook = None
    sk = await sticky(rig)
    ok = states.count("SEARCH") == 2 and states[-1] == "FAIL" and sk["GAP"] and sk["SEARCH_FAIL"]
    report("fail_retry_after_gap", ok, "states %s; STICKY.gap %d, STICKY.search_fail %d"
           % ("-".join(states), sk["GAP"], sk["SEARCH_FAIL"]))


async def locked_at(rig, n, seed=0, **kw):
    """A cold start to lock at N; the run's figures."""
    r = await cold_start(rig, tab(), n, seed=seed, **kw)
    if not r["locked"]:
        raise AssertionError("no lock to start from: " + cold_line(r))
    return r


def states_of(rig, trace_states):
    out = []
    for s in trace_states:
        if not out or out[-1] != s:
            out.append(s)
    return out


async def watch(rig, cycles, stop=None):
    """Step, recording the sequencer's state and the controls each period."""
    seen = []
    for _ in range(cycles):
        await rig.step()
        seen.append((STATES[rig.state()], dict(rig.ctl), rig.last))
        if stop and stop(seen[-1]):
            break
    return seen


@cocotb.test()
async def r9_scaled_096(dut):
    """R9: locked at N = 16, the ring scaled by 0.96: STICKY.lol within 2 us."""
    rig = Rig(dut)
    await locked_at(rig, 16)
    await rig.write("STICKY", 0xF)
    rig.loop.f_scale = 0.96
    seen = await watch(rig, 100, stop=lambda s: not s[1]["lock"])
    k_drop = len(seen) if not seen[-1][1]["lock"] else None
    await rig.step(100 - len(seen))
    sk = await sticky(rig)
    report("r9_scaled_096", sk["LOL"] and k_drop is not None,
           "lock dropped after %s cycles; STICKY.lol %d at 2 us" % (k_drop, sk["LOL"]))


@cocotb.test()
async def r9_ref_stop(dut):
    """R9: locked at N = 16, ref_clk stopped: the lock pin drops within 64 fb cycles; STICKY.gap and
    STICKY.lol set when it returns, and the loop locks again."""
    rig = Rig(dut)
    await locked_at(rig, 16)
    await rig.write("STICKY", 0xF)
    rig.stop_ref(100)
    seen = await watch(rig, 101)
    drop = next((i for i, s in enumerate(seen) if not s[1]["lock"]), None)
    fb = sum(len(s[2].fb_rise) for s in seen[:drop + 1]) if drop is not None else None
    await rig.step(10)
    sk = await sticky(rig)
    relock = await run_to_lock(rig, 1500, extra=8)
    report("r9_ref_stop", drop is not None and fb <= 64 and sk["GAP"] and sk["LOL"] and relock,
           "lock pin low %s fb cycles after the stop (limit 64); STICKY.gap %d, STICKY.lol %d; locked again: %s"
           % (fb, sk["GAP"], sk["LOL"], relock))


@cocotb.test()
async def r10_fb_stop(dut):
    """R10: locked at N = 16, fb stopped: lock drops, STICKY.lol."""
    rig = Rig(dut)
    await locked_at(rig, 16)
    await rig.write("STICKY", 0xF)
    rig.fb_on = False
    seen = await watch(rig, 40, stop=lambda s: not s[1]["lock"])
    n = len(seen) if not seen[-1][1]["lock"] else None
    sk = await sticky(rig)
    rig.fb_on = True
    report("r10_fb_stop", n is not None and n <= 24 and sk["LOL"],
           "lock dropped %s cycles after the fb stopped (limit 24); STICKY.lol %d" % (n, sk["LOL"]))


def standby_name(t, rail):
    return "r11_standby_%s" % ("%gms" % (t * 1e3) if t < 1 else "%gs" % t) if rail is None else \
        "r17_standby_rail_%s" % rail


for _t, _rail in ((1e-3, None), (100e-3, None), (1.0, None), (1.0, "0v"), (1.0, "vdd")):
    async def _standby(dut, t=_t, rail=_rail):
        rig = Rig(dut)
        r = await locked_at(rig, 16)
        kept = (rig.ctl["band"], rig.ctl["icp"], int(dut.dut.u_trim.tap.value))
        await rig.write("CTRL", R["CTRL_ENABLE"] | R["CTRL_STANDBY"])
        seen = await watch(rig, 20)
        pd_ok = all(s[1]["pd"] and not s[1]["cp_en"] and not s[1]["lock"] for s in seen[1:])
        rig.loop.standby(t)
        if rail is not None:                       # C1 drifted to a rail (R17)
            rig.loop.vctrl = rig.loop.vcz = 0.0 if rail == "0v" else tab().vdd
        v_exit = rig.loop.vctrl
        rig.trace, rig.rec = [], True
        k_exit = rig.k + 1
        await rig.write("CTRL", R["CTRL_ENABLE"])
        seen = await watch(rig, 600, stop=lambda s: s[1]["lock"])
        seen += await watch(rig, 64)
        rig.rec = False
        path = states_of(rig, [s[0] for s in seen])
        presets = {s[1]["vsel"] for s in seen if s[0] == "PRESET"}
        codes = {(s[1]["band"], s[1]["icp"]) for s in seen}
        from rig import settle_k
        ks = settle_k([x for x in rig.trace if x[0] >= k_exit])
        early = sum(1 for k, c, p in rig.trace if c["lock"] and abs(p.pe) > PE_OK)
        relock_us = (ks - k_exit) * 20e-3 if ks is not None else float("nan")
        held = all(s[1]["div_hold"] for s in seen if s[0] in ("BIAS", "PRESET"))
        closes = [s for s in seen if s[0] == "CLOSE"]
        # dividers released at CLOSE's first edge, the pump one edge later
        released = (len(closes) >= 2 and not closes[0][1]["div_hold"] and not closes[0][1]["cp_en"]
                    and closes[1][1]["cp_en"])
        ok = (pd_ok and path[:4] == ["BIAS", "PRESET", "CLOSE", "LOCKED"] and presets == {kept[2]}
              and codes == {kept[:2]} and seen[-1][1]["lock"] and held and released and not early)
        report(standby_name(t, rail), ok,
               "standby %g s (vctrl %.3f V at exit): path %s, preset tap %s (kept %d), band/code %s (kept %s), "
               "dividers held through bias and preset: %s, released at close and the pump one cycle later: %s, "
               "relock %.2f us, lock high with |pe| > 250 ps in %d cycles"
               % (t, v_exit, "-".join(path), sorted(presets), kept[2], sorted(codes), kept[:2],
                  "yes" if held else "no", "yes" if released else "no", relock_us, early))
    _standby.__name__ = _standby.__qualname__ = standby_name(_t, _rail)
    globals()[_standby.__name__] = cocotb.test()(_standby)


@cocotb.test()
async def close_timeout(dut):
    """C1: no lock within 256 cycles of closing (fb withheld in CLOSE): STICKY.lol, search again, then
    lock once the fb returns."""
    rig = Rig(dut)
    await rig.start(new_loop(tab()))
    await rig.write("RATIO", 4)
    await rig.write("CTRL", R["CTRL_ENABLE"])
    await watch(rig, 1500, stop=lambda s: s[0] == "CLOSE")
    rig.fb_on = False
    seen = await watch(rig, 300, stop=lambda s: s[0] != "CLOSE")
    n_close = len(seen)
    rig.fb_on = True
    sk = await sticky(rig)
    after = STATES[rig.state()]
    locked = await run_to_lock(rig, 1500)
    ok = 256 <= n_close <= 258 and seen[-1][0] == "SEARCH" and sk["LOL"] and locked
    report("close_timeout", ok, "CLOSE left after %d cycles for %s; STICKY.lol %d; then %s, locked again: %s"
           % (n_close, seen[-1][0], sk["LOL"], after, locked))


# ---------------------------------------------------------------------------------------------
# REFERENCE GAPS AND IMPLAUSIBLE COUNTS (R18)
# ---------------------------------------------------------------------------------------------
SETTLE, T_SNAP = 6, 9                    # kagero_seq: release after settle 6, snap 3 later
W_SEARCH, W_TRIM = 32, 64
T_SEARCH, T_TRIM = T_SNAP + W_SEARCH, T_SNAP + W_TRIM
CLEAN = {}
GAPRUN = {}


def window_hook(dut, windows, unheld, gaps=None, g=0, at=T_SNAP + 12):
    """Each period: the window counts the sequencer takes (key, count, discarded, true count), the true
    count being the testbench's fb edges from the release edge (cyc SETTLE) over the window. To `unheld`
    go the settle's periods with the dividers not held, a release later than that edge, and an fb edge
    between the settle's second period and the release. With `gaps` the reference is stopped g cycles at
    cyc `at` of each window's first try (12 cycles into the count by default)."""
    seq = dut.dut.u_seq
    mark = {}

    def edges(st):
        return int(dut.true_r.value) + (int(dut.true_f.value) if st == "TRIM" else 0)

    def hook(r):
        st = STATES[int(seq.state.value)]
        if st not in ("SEARCH", "TRIM"):
            return
        cyc = int(seq.cyc.value)
        w = W_SEARCH if st == "SEARCH" else W_TRIM
        key = (st, int(seq.sbit.value) if st == "SEARCH" else int(seq.tphase.value), r.ctl["band"])
        if (cyc <= SETTLE) != bool(r.ctl["div_hold"]):
            unheld.append((r.k, key, cyc, "hold %d" % r.ctl["div_hold"]))
        # the first period at each mark (a stopped reference repeats it)
        if cyc == 1 and mark.get("cyc") != cyc:
            mark["held"] = edges(st)
        elif cyc == SETTLE + 1 and mark.get("cyc") != cyc:
            mark["start"] = edges(st)
            if mark.get("held") != mark["start"]:
                unheld.append((r.k, key, cyc, "%s edges in the hold" % (mark["start"] - mark.get("held", 0))))
        elif cyc == SETTLE + 1 + w and mark.get("cyc") != cyc:
            mark["end"] = edges(st)
        mark["cyc"] = cyc
        if cyc == T_SNAP + w:
            cnt = int(seq.win_r.value) if st == "SEARCH" else int(seq.win_both.value)
            true = mark.get("end", -1) - mark.get("start", 0)
            windows.append((key, cnt, int(seq.gap_bad.value), true))
            mark.clear()
        elif gaps is not None and cyc == at and r.skip == 0 and key not in gaps:
            gaps.add(key)
            r.stop_ref(g)
    return hook


for _n, _g in ((8, 10), (8, 20), (16, 10), (16, 20)):
    async def _gap(dut, n=_n, g=_g):
        rig = Rig(dut)
        if n not in CLEAN:
            w, u = [], []
            rig.hook = window_hook(dut, w, u)
            CLEAN[n] = (await cold_start(rig, tab(), n), w, u)
        clean, cw, cu = CLEAN[n]
        w, u, gaps = [], [], set()
        rig.hook = window_hook(dut, w, u, gaps, g)
        r = await cold_start(rig, tab(), n, max_cycles=2500)
        rig.hook = None
        sk = await sticky(rig)
        GAPRUN[(n, g)] = (r, clean, sk)
        taken = [(k, c) for k, c, bad, t in w if not bad]
        ref = {k: c for k, c, bad, t in cw if not bad}
        common = [(k, c, ref[k]) for k, c in taken if k in ref]
        off = [x for x in common if abs(x[1] - x[2]) > 1]
        same = [x for x in common if x[1] == x[2]]
        repeated = {k for k, c, bad, t in w if bad}
        # every window taken, clean or gapped, counts the fb edges from its release edge exactly
        inexact = [(k, c, t) for k, c, bad, t in cw + w if not bad and c != t]
        law = law_code(n, r["c25"], r["c50"], r["c75"], 16 * n)
        ok = (r["locked"] and sk["GAP"] and len(gaps) >= 6 and gaps <= repeated and len(common) >= 4
              and not off and r["icp"] == law and abs(r["band"] - clean["band"]) <= 1 and not inexact
              and not u and not cu)
        report("r18_gap_n%d_%d" % (n, g), ok,
               "ref stopped %d cycles in %d windows, %d of them discarded and repeated; %d windows taken, %d also "
               "in the clean run, %d of those equal to it, %d off by more than one; windows of both runs not equal "
               "to the fb edges from their release: %d%s; hold faults (not held through the settle, held after "
               "it, an fb edge in it): %d%s; %s; clean run band %d code %d; STICKY.gap %d"
               % (g, len(gaps), len(gaps & repeated), len(taken), len(common), len(same), len(off), len(inexact),
                  (" (first %s)" % (inexact[0],)) if inexact else "", len(u) + len(cu),
                  (" (first %s)" % ((u + cu)[0],)) if u or cu else "", cold_line(r), clean["band"], clean["icp"],
                  sk["GAP"]))
    _gap.__name__ = _gap.__qualname__ = "r18_gap_n%d_%d" % (_n, _g)
    globals()[_gap.__name__] = cocotb.test()(_gap)

# R18's test as written: band and code as the clean run, gap bit set (the same gapped runs as above)
for _n, _g in ((8, 10), (8, 20), (16, 10), (16, 20)):
    async def _same(dut, n=_n, g=_g):
        if (n, g) not in GAPRUN:
            report("r18_same_n%d_%d" % (n, g), False, "the gapped run r18_gap_n%d_%d did not finish" % (n, g))
        r, clean, sk = GAPRUN[(n, g)]
        ok = r["locked"] and sk["GAP"] and r["band"] == clean["band"] and r["icp"] == clean["icp"]
        report("r18_same_n%d_%d" % (n, g), ok, "gapped run band %d code %d, clean run band %d code %d; STICKY.gap %d"
               % (r["band"], r["icp"], clean["band"], clean["icp"], sk["GAP"]))
    _same.__name__ = _same.__qualname__ = "r18_same_n%d_%d" % (_n, _g)
    globals()[_same.__name__] = cocotb.test()(_same)


# A gap inside each window's settle, the dividers held: no clock runs in the logic then, so the counts
# are untouched, nothing is repeated, and the gap bit stays clear (printed, not required)
for _n in (8, 16):
    async def _settle_gap(dut, n=_n):
        rig = Rig(dut)
        if n not in CLEAN:
            report("r18_settle_gap_n%d" % n, False, "the clean run of r18_gap_n%d_10 did not finish" % n)
        clean, cw, cu = CLEAN[n]
        w, u, gaps = [], [], set()
        rig.hook = window_hook(dut, w, u, gaps, 20, at=3)
        r = await cold_start(rig, tab(), n, max_cycles=2500)
        rig.hook = None
        sk = await sticky(rig)
        ref = {k: c for k, c, bad, t in cw if not bad}
        taken = [(k, c) for k, c, bad, t in w if not bad]
        same = [k for k, c in taken if ref.get(k) == c]
        inexact = [(k, c, t) for k, c, bad, t in w if not bad and c != t]
        ok = (r["locked"] and len(gaps) >= 7 and len(same) == len(taken) == len(ref) and not inexact and not u
              and r["band"] == clean["band"] and r["icp"] == clean["icp"])
        report("r18_settle_gap_n%d" % n, ok,
               "ref stopped 20 cycles at cyc 3 of %d windows; %d windows taken, %d equal to the clean run's (%d); "
               "not equal to the fb edges from their release: %d; hold faults: %d; %s; clean run band %d code %d; "
               "STICKY.gap %d" % (len(gaps), len(taken), len(same), len(ref), len(inexact), len(u), cold_line(r),
                                  clean["band"], clean["icp"], sk["GAP"]))
    _settle_gap.__name__ = _settle_gap.__qualname__ = "r18_settle_gap_n%d" % _n
    globals()[_settle_gap.__name__] = cocotb.test()(_settle_gap)


# A reference slower than every band reaches: 12.5 MHz at N = 8 on the ff_cold tables, target 100 MHz below
# band 15. Band 15's trim windows run fb (ring / 8) at 3.3-4.8 cycles a reference period, where the
# watchdog reads 4 quiet fb cycles as a stopped reference. The longest path to FAIL in the sequencer's own
# cycles: the cold bias, then the first sequence and the one search retried after a gap, each 4 search
# windows and at most 6 trim windows (v25 and v75, again after a rejected ratio, again after a band step),
# every window tried at most 4 times (a real gap voids one try: one gap event a stop)
SLOW_REF_PS = 80000
BIAS_COLD, TRIES = 25, 4                 # kagero_seq: cold bias, tries of a voided window
SLOW_BOUND = BIAS_COLD + 2 * TRIES * (4 * (T_SEARCH + 1) + 6 * (T_TRIM + 1))


@cocotb.test()
async def slow_ref_unreachable(dut):
    """A 12.5 MHz reference, N = 8, the ff_cold tables (band 15 at v75 above 400 MHz): FAIL, STATUS.no_band,
    STICKY.search_fail and the pump off within SLOW_BOUND reference cycles of the enable."""
    from model.tables import load
    t = load(os.path.join(ROOT, "tests", "cases", "tables_ff_cold.json"))
    rig = Rig(dut, tref_ps=SLOW_REF_PS)
    seq = dut.dut.u_seq
    fb_per_ref = [t.f(15, v) / 8 * rig.tref for v in (t.v25, t.v75)]
    premise = t.f(15, t.v75) > 400e6 and 8 / rig.tref < t.f(15, t.v25)
    path, n, voids = [], {"gap": 0, "void": 0, "taken": 0, "pump": 0}, {}

    def hook(r):
        st = STATES[int(seq.state.value)]
        if path and path[-1][0] == st:
            path[-1][1] += 1
        else:
            path.append([st, 1])
        n["gap"] += int(dut.dut.gap_evt.value)
        n["pump"] |= r.ctl["cp_en"]
        if st in ("SEARCH", "TRIM") and int(seq.cyc.value) == (T_SEARCH if st == "SEARCH" else T_TRIM):
            n["void" if int(seq.gap_bad.value) else "taken"] += 1
            if int(seq.gap_bad.value):
                w = "search" if st == "SEARCH" else "trim " + ("v25", "v75", "v50")[int(seq.tphase.value)]
                voids[w] = voids.get(w, 0) + 1

    await rig.start(new_loop(t, Tref=rig.tref))
    await rig.write("RATIO", 0)
    rig.hook = hook
    k_en = rig.k + 1
    await rig.write("CTRL", R["CTRL_ENABLE"])
    while rig.k - k_en < SLOW_BOUND and STATES[rig.state()] != "FAIL":
        await rig.step()
    rig.hook = None
    end = STATES[rig.state()]
    t_us = (rig.k - k_en) * rig.tref * 1e6
    st = await rig.read("STATUS")
    sk = await sticky(rig)
    ok = (premise and end == "FAIL" and st & R["STATUS_NO_BAND"] and sk["SEARCH_FAIL"] and not rig.ctl["cp_en"]
          and (st & R["STATUS_STATE_MASK"]) >> R["STATUS_STATE_SHIFT"] == R["STATE_FAIL"])
    report("slow_ref_unreachable", ok,
           "12.5 MHz reference, N = 8, ff_cold tables: band 15 %.1f-%.1f MHz at v25-v75 (fb %.2f-%.2f cycles "
           "a reference period); %s at %.1f us after the enable (bound %d cycles, %.1f us); path %s; %d gap "
           "events, %d windows voided (%s), %d taken; STATUS 0x%02x, STICKY.search_fail %d, STICKY.gap %d, "
           "pump %s (on in the run: %s)"
           % (t.f(15, t.v25) / 1e6, t.f(15, t.v75) / 1e6, fb_per_ref[0], fb_per_ref[1], end, t_us, SLOW_BOUND,
              SLOW_BOUND * rig.tref * 1e6, ", ".join("%s %d" % tuple(x) for x in path), n["gap"], n["void"],
              ", ".join("%s %d" % x for x in sorted(voids.items())), n["taken"], st, sk["SEARCH_FAIL"],
              sk["GAP"], "on" if rig.ctl["cp_en"] else "off", "yes" if n["pump"] else "no"))


def squeezed(t, ratio):
    """The table with every band's f(v75) / f(v25) brought to `ratio` about its v50 frequency."""
    import dataclasses
    import numpy as np
    rows = []
    for b in range(16):
        f25, f50, f75 = (t.f(b, v) for v in (t.v25, 0.5 * (t.v25 + t.v75), t.v75))
        a = math.log(ratio) / math.log(f75 / f25)
        rows.append(list(f50 * (np.asarray(t.f_out[b]) / f50) ** a))
    return dataclasses.replace(t, f_out=rows)


async def ratio_reject(dut, name, ratio):
    """R18: bands whose c75 / c25 is `ratio`, outside 1.1-1.6: the trim rejects its counts (twice) and the
    IP fails."""
    rig = Rig(dut)
    await rig.start(new_loop(squeezed(tab(), ratio)))
    await rig.write("RATIO", 4)
    await rig.write("CTRL", R["CTRL_ENABLE"])
    locked = await run_to_lock(rig, 2500)
    seq = dut.dut.u_seq
    c25, c75 = int(seq.c25.value), int(seq.c75.value)
    rej = int(seq.rejected.value)
    await rig.step(2)
    sk = await sticky(rig)
    report(name, not locked and STATES[rig.state()] == "FAIL" and rej and sk["SEARCH_FAIL"],
           "state %s, last counts c25 %d c75 %d (ratio %.3f), rejected %d, STICKY.search_fail %d"
           % (STATES[rig.state()], c25, c75, c75 / max(c25, 1), rej, sk["SEARCH_FAIL"]))


@cocotb.test()
async def r18_ratio_reject(dut):
    await ratio_reject(dut, "r18_ratio_reject", 1.05)


@cocotb.test()
async def r18_ratio_reject_high(dut):
    await ratio_reject(dut, "r18_ratio_reject_high", 1.8)


# ---------------------------------------------------------------------------------------------
# REGISTER WRITES WHILE RUNNING (R19, C1, R26, R27) AND THE IN-BAND RATIO CHANGE
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def r19_ratio_rewrite(dut):
    """R19: locked, RATIO written with its own value: lock stays, no preset."""
    rig = Rig(dut)
    await locked_at(rig, 16)
    await rig.write("RATIO", 4)
    seen = await watch(rig, 150)
    path = states_of(rig, [s[0] for s in seen])
    ok = path == ["LOCKED"] and all(s[1]["lock"] and not s[1]["preset"] for s in seen)
    report("r19_ratio_rewrite", ok, "states after the write: %s; lock held %d of %d cycles"
           % ("-".join(path), sum(s[1]["lock"] for s in seen), len(seen)))


@cocotb.test()
async def r19_band_step(dut):
    """R19: locked, BAND written one up: the trim runs in that band, GAIN and COUNT are its own."""
    rig = Rig(dut)
    r = await locked_at(rig, 16)
    g0, n0 = await rig.read("GAIN"), await rig.read("COUNT")
    b = r["band"] + 1
    await rig.write("BAND", b)
    seen = await watch(rig, 2000, stop=lambda s: s[1]["lock"])
    await rig.step(8)
    path = states_of(rig, [s[0] for s in seen])
    trim_bands = {s[1]["band"] for s in seen if s[0] == "TRIM"}
    seq = dut.dut.u_seq
    c25, c50, c75 = int(seq.c25.value), int(seq.c50.value), int(seq.c75.value)
    g1, n1 = await rig.read("GAIN"), await rig.read("COUNT")
    ok = ("TRIM" in path and b in trim_bands and "SEARCH" not in path and rig.ctl["lock"]
          and g1 == min(255, c75 - c25) and n1 == c50 // 2)
    report("r19_band_step", ok, "band %d -> BAND %d: path %s, trimmed in bands %s, GAIN %d -> %d, COUNT %d -> %d "
           "(final counts c25 %d c50 %d c75 %d), locked %d" % (r["band"], b, "-".join(path), sorted(trim_bands), g0,
                                                              g1, n0, n1, c25, c50, c75, rig.ctl["lock"]))


async def band_write_path(rig, b, cycles=4000):
    """A BAND write, then the states until the lock pin rises or the sequencer fails."""
    await rig.write("STICKY", 0xF)
    await rig.write("BAND", b)
    seen = await watch(rig, cycles, stop=lambda s: s[1]["lock"] or s[0] == "FAIL")
    await rig.step(8)
    return states_of(rig, [s[0] for s in seen]), seen, await sticky(rig)


@cocotb.test()
async def r26_band_write_gap(dut):
    """R26: locked at N = 16 (fb 50 MHz), BAND written one band faster: the trim starts at N = 8 with fb at
    111 MHz, steps back and locks; no STICKY.gap, no trim window discarded and repeated."""
    rig = Rig(dut)
    r = await locked_at(rig, 16)
    w, u = [], []
    rig.hook = window_hook(dut, w, u)
    b = r["band"] - 1
    path, seen, sk = await band_write_path(rig, b)
    rig.hook = None
    bad = [k for k, c, g, t in w if g]
    ok = rig.ctl["lock"] and not sk["GAP"] and not bad and len(w) == 5 and "SEARCH" not in path
    report("r26_band_write_gap", ok,
           "band %d -> BAND %d: path %s, fb in the trim windows up to %.0f MHz; %d trim windows (%s), %d discarded "
           "and repeated; locked %d; STICKY.gap %d"
           % (r["band"], b, "-".join(path), max((c for k, c, g, t in w), default=0) * 50 / 128, len(w),
              ", ".join("band %d %s %d" % (k[2], ("v25", "v75", "v50")[k[1]], c) for k, c, g, t in w), len(bad),
              rig.ctl["lock"], sk["GAP"]))


@cocotb.test()
async def r27_band_write_far(dut):
    """R27: locked at N = 16, BAND written three bands slower: the trim steps once, falls back to the search
    and the IP locks in the cold start's band, no STICKY.search_fail."""
    rig = Rig(dut)
    r = await locked_at(rig, 16)
    b = r["band"] + 3
    path, seen, sk = await band_write_path(rig, b)
    trims = sorted({s[1]["band"] for s in seen if s[0] == "TRIM"})
    ok = (rig.ctl["lock"] and path.count("SEARCH") == 1 and rig.ctl["band"] == r["band"] and not sk["SEARCH_FAIL"]
          and rig.ctl["icp"] == r["icp"])
    report("r27_band_write_far", ok, "band %d -> BAND %d: path %s, trimmed in bands %s; locked %d in band %d code %d "
           "(cold start: band %d code %d); STICKY.search_fail %d" % (r["band"], b, "-".join(path), trims,
                                                                   rig.ctl["lock"], rig.ctl["band"], rig.ctl["icp"],
                                                                   r["band"], r["icp"], sk["SEARCH_FAIL"]))


@cocotb.test()
async def r27_band_write_bounded(dut):
    """R27: locked at N = 16, the ring then at half speed and BAND written: the trim fails, the one fallback
    search finds no band, its trim fails, and the IP stops in FAIL with STICKY.search_fail."""
    rig = Rig(dut)
    r = await locked_at(rig, 16)
    rig.loop.f_scale = 0.5
    path, seen, sk = await band_write_path(rig, r["band"] + 3)
    await rig.step(100)
    ok = path.count("SEARCH") == 1 and path[-1] == "FAIL" and STATES[rig.state()] == "FAIL" and sk["SEARCH_FAIL"]
    report("r27_band_write_bounded", ok, "path %s, %s 100 cycles later; STICKY.search_fail %d"
           % ("-".join(path), STATES[rig.state()], sk["SEARCH_FAIL"]))


async def relock_at_n8(rig, seen_before):
    seen = await watch(rig, 2500, stop=lambda s: s[1]["lock"])
    await rig.step(32)
    path = states_of(rig, [s[0] for s in seen_before + seen])
    return path, rig.ctl["lock"] and rig.ctl["msel"] == 0


@cocotb.test()
async def c1_standby_ratio(dut):
    """C1: locked at N = 16, standby, RATIO for N = 8, exit: the IP searches again and locks at N = 8."""
    rig = Rig(dut)
    await locked_at(rig, 16)
    await rig.write("CTRL", R["CTRL_ENABLE"] | R["CTRL_STANDBY"])
    await rig.step(10)
    await rig.write("RATIO", 0)
    await rig.step(10)
    await rig.write("CTRL", R["CTRL_ENABLE"])
    path, ok = await relock_at_n8(rig, [])
    report("c1_standby_ratio", ok and "SEARCH" in path, "after the exit: %s; locked at N = 8: %s"
           % ("-".join(path), ok))


for _when in ("PRESET", "CLOSE"):
    async def _c1(dut, when=_when):
        rig = Rig(dut)
        await rig.start(new_loop(tab()))
        await rig.write("RATIO", 4)
        await rig.write("CTRL", R["CTRL_ENABLE"])
        seen = await watch(rig, 1500, stop=lambda s: s[0] == when)
        await rig.step(3)
        await rig.write("RATIO", 0)
        path, ok = await relock_at_n8(rig, [])
        report("c1_%s_ratio" % when.lower(), ok and "SEARCH" in path and seen[-1][0] == when,
               "RATIO for N = 8 written in %s: then %s; locked at N = 8: %s" % (when, "-".join(path), ok))
    _c1.__name__ = _c1.__qualname__ = "c1_%s_ratio" % _when.lower()
    globals()[_c1.__name__] = cocotb.test()(_c1)


@cocotb.test()
async def ratio_in_band(dut):
    """A ratio change whose target count lies between the kept c25 and c75 (bands widened to
    f75 / f25 = 1.38 so that one does): new code by the law, the new target's tap, preset and close,
    no search and no trim."""
    t = squeezed(tab(), 1.38)
    rig = Rig(dut)
    pair = r = None
    for n in (12, 14, 10):
        r = await cold_start(rig, t, n)
        if r["locked"]:
            n2 = next((m for m in (n + 2, n - 2) if r["c25"] <= 16 * m <= r["c75"]), None)
            if n2:
                pair = (n, n2)
                break
    if pair is None:
        report("ratio_in_band", False, "no ratio pair lies inside one band's counts: last " + cold_line(r))
        return
    n, n2 = pair
    await rig.write("RATIO", (n2 - 8) // 2)
    seen = await watch(rig, 600, stop=lambda s: s[1]["lock"])
    await rig.step(16)
    path = states_of(rig, [s[0] for s in seen])
    taps = {s[1]["vsel"] for s in seen if s[0] == "PRESET"}
    code, tap = law_code(n2, r["c25"], r["c50"], r["c75"], 16 * n2), law_tap(r["c25"], r["c50"], r["c75"], 16 * n2)
    ok = (path[:4] == ["CALC", "PRESET", "CLOSE", "LOCKED"] and rig.ctl["icp"] == code and taps == {tap}
          and rig.ctl["band"] == r["band"] and rig.ctl["lock"] and rig.ctl["msel"] == (n2 - 8) // 2)
    report("ratio_in_band", ok, "N %d -> %d in band %d (c25 %d c75 %d): path %s, code %d (law %d), preset tap %s "
           "(law %d), locked %d" % (n, n2, r["band"], r["c25"], r["c75"], "-".join(path), rig.ctl["icp"], code,
                                    sorted(taps), tap, rig.ctl["lock"]))


@cocotb.test()
async def ratio_in_band_twice(dut):
    """Two in-band ratio writes 5 cycles apart (the second while the first's code is computed): the code
    and tap are the law's for the last ratio."""
    t = squeezed(tab(), 1.38)
    rig = Rig(dut)
    r = await cold_start(rig, t, 12)
    ok = r["locked"] and r["c25"] <= 16 * 14 <= r["c75"]
    if ok:
        await rig.write("RATIO", 3)
        await rig.step(5)
        await rig.write("RATIO", 2)
        seen = await watch(rig, 600, stop=lambda s: s[1]["lock"])
        await rig.step(16)
        path = states_of(rig, [s[0] for s in seen])
        code, tap = law_code(12, r["c25"], r["c50"], r["c75"], 192), law_tap(r["c25"], r["c50"], r["c75"], 192)
        taps = {s[1]["vsel"] for s in seen if s[0] == "PRESET"}
        ok = (rig.ctl["lock"] and rig.ctl["msel"] == 2 and rig.ctl["icp"] == code and taps == {tap}
              and "SEARCH" not in path and "TRIM" not in path)
        detail = "N 12 -> 14 -> 12: path %s, code %d (law %d), preset tap %s (law %d), locked %d" % (
            "-".join(path), rig.ctl["icp"], code, sorted(taps), tap, rig.ctl["lock"])
    else:
        detail = "N 14 outside the counts of the N 12 lock: " + cold_line(r)
    report("ratio_in_band_twice", ok, detail)


# ---------------------------------------------------------------------------------------------
# TEMPERATURE DRIFT (C2) AND A RESTART STORM
# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def c2_temp_ramp(dut):
    """C2: locked at N = 16, the ring sped up slowly (cooling) until vctrl sits between the control
    range's low end and vc_lo: lock stays, STATUS.near_end rises, no STICKY.lol."""
    rig = Rig(dut)
    r = await locked_at(rig, 16)
    t = tab()
    await rig.write("STICKY", 0xF)
    v_end = 0.5 * (t.band_v[0] + t.vlo)
    s_end = 16 * 50e6 / t.f(r["band"], v_end)
    n = 4000
    low = True
    for i in range(n):
        rig.loop.f_scale = 1 + (s_end - 1) * (i + 1) / n
        await rig.step()
        low = low and rig.ctl["lock"]
    await rig.step(200)
    low = low and rig.ctl["lock"]
    st = await rig.read("STATUS")
    sk = await sticky(rig)
    ok = low and st & R["STATUS_NEAR_END"] and not sk["LOL"]
    report("c2_temp_ramp", ok, "ring x%.3f over %d us: vctrl %.3f V (vc_lo at %.3f), lock held: %s, "
           "STATUS.near_end %d, STICKY.lol %d" % (s_end, n * 20 // 1000, rig.last.vctrl, t.vlo, "yes" if low else "no",
                                                  bool(st & R["STATUS_NEAR_END"]), sk["LOL"]))


@cocotb.test()
async def restart_storm(dut):
    """Restarts, standby, ratio, band and manual writes at random moments, then a clean restart:
    the IP locks at N = 16 with the law's code in the middle half."""
    rig = Rig(dut)
    await rig.start(new_loop(tab(), seed=3))
    rnd = random.Random(11)
    await rig.write("CTRL", R["CTRL_ENABLE"])
    ev = []
    for _ in range(30):
        await rig.step(rnd.randint(5, 400))
        kind = rnd.choice(("restart", "standby", "ratio", "band", "manual", "sticky"))
        ev.append(kind)
        if kind == "restart":
            await rig.write("CTRL", R["CTRL_ENABLE"] | R["CTRL_RESTART"])
        elif kind == "standby":
            await rig.write("CTRL", R["CTRL_ENABLE"] | R["CTRL_STANDBY"])
            await rig.step(rnd.randint(1, 60))
            await rig.write("CTRL", R["CTRL_ENABLE"])
        elif kind == "ratio":
            await rig.write("RATIO", rnd.randint(0, 4))
        elif kind == "band":
            await rig.write("BAND", rnd.randint(0, 15))
        elif kind == "manual":
            await rig.write("CTRL", R["CTRL_ENABLE"] | R["CTRL_MANUAL"])
            await rig.step(rnd.randint(1, 30))
            await rig.write("CTRL", R["CTRL_ENABLE"])
        else:
            await rig.write("STICKY", 0xF)
    await rig.write("RATIO", 4)
    await rig.write("CTRL", R["CTRL_ENABLE"] | R["CTRL_RESTART"])
    locked = await run_to_lock(rig, 1500)
    seq = dut.dut.u_seq
    c25, c50, c75 = int(seq.c25.value), int(seq.c50.value), int(seq.c75.value)
    t = tab()
    law = law_code(16, c25, c50, c75, 256)
    ok = (locked and rig.ctl["icp"] == law and t.v25 <= rig.last.vctrl <= t.v75)
    report("restart_storm", ok, "%d random events (%s), then a restart: locked %s, band %d code %d (law %d), "
           "vctrl %.3f V" % (len(ev), ", ".join("%s %d" % (k, ev.count(k)) for k in sorted(set(ev))), locked,
                             rig.ctl["band"], rig.ctl["icp"], law, rig.last.vctrl))
