"""The model and loop benches' logic runs: cold start over the five ratios on a given table, the preset
that a cold start at N = 16 reaches, and the trim law on given rows (tests/logic/run_model_cases.py)."""
import csv
import json
import os

import cocotb

from rig import Rig, cold_start, trim_rows


@cocotb.test()
async def cold_starts(dut):
    from model.tables import load
    tab = load(os.environ["MODEL_TABLES"])
    out = []
    for n in (8, 10, 12, 14, 16):
        r = await cold_start(Rig(dut), tab, n, max_cycles=2500)
        out.append(dict(n=n, locked=bool(r["locked"]), state=r["state"], band=int(r["band"]), icp=int(r["icp"]),
                        c25=r["c25"], c50=r["c50"], c75=r["c75"], vctrl=float(r["vctrl"]),
                        cold_us=float(r["cold_us"]), middle=bool(r["middle"])))
    with open(os.path.join(os.environ["MODEL_OUT"], "cold_starts.json"), "w") as fh:
        json.dump(out, fh, indent=1)


@cocotb.test()
async def preset(dut):
    """Cold starts at N = 16 on the table, each run to the sequencer's PRESET: the band, pump code and tap
    that it sets there, from the counts of its own search and trim windows (the pump stays off throughout).
    MODEL_STARTS starts, the ring's phase when its bias comes up k / MODEL_STARTS of a cycle (k = 0, 1, ...),
    counted through every divider hold (model.sampled's ring_phase): a count window's edges, and so a count,
    follow the ring's phase at the window's release."""
    from model.tables import load
    from rig import STATES, enable, new_loop
    tab = load(os.environ["MODEL_TABLES"])
    n_starts = int(os.environ.get("MODEL_STARTS", "1"))
    out = []
    for k in range(n_starts):
        phase = k / n_starts
        rig = Rig(dut)
        k_en = await enable(rig, new_loop(tab, ring_phase=phase), 16)
        while rig.state() != STATES.index("PRESET"):
            if rig.ctl["cp_en"] or rig.state() == STATES.index("FAIL") or rig.k - k_en > 1500:
                raise RuntimeError("no PRESET within 1500 cycles with the pump off (start %d: state %s, cp_en %d)"
                                   % (k, STATES[rig.state()], rig.ctl["cp_en"]))
            await rig.step()
        seq = rig.dut.dut.u_seq
        out.append(dict(start=k, phase=phase, band=rig.ctl["band"], icp=rig.ctl["icp"], tap=rig.ctl["vsel"],
                        c25=int(seq.c25.value), c50=int(seq.c50.value), c75=int(seq.c75.value),
                        preset_us=(rig.k - k_en) * 0.02))
    with open(os.path.join(os.environ["MODEL_OUT"], "preset.json"), "w") as fh:
        json.dump(out, fh, indent=1)


@cocotb.test()
async def trim_law(dut):
    rows = []
    with open(os.environ["MODEL_CSV"]) as fh:
        for row in csv.reader(fh):
            if not row or not row[0].strip() or row[0].strip().startswith("#") or not row[0].strip().isdigit():
                continue
            if len(row) < 5:
                raise ValueError("a trim-law row is N, c25, c50, c75, ct: %s" % ",".join(row))
            rows.append(tuple(int(float(x)) for x in row[:5]))
    rig = Rig(dut)
    await rig.start()
    out = [dict(n=n, c25=c25, c50=c50, c75=c75, ct=ct, code=code, tap=tap)
           for (n, c25, c50, c75, ct), (code, tap) in zip(rows, await trim_rows(dut, rig, rows))]
    with open(os.path.join(os.environ["MODEL_OUT"], "trim_law.json"), "w") as fh:
        json.dump(out, fh, indent=1)


@cocotb.test()
async def relocks(dut):
    """Locked at N = 16: standby of 1 ms, 100 ms and 1 s (the table's leakage, and with vctrl at 0 V and
    at VDD), each exit timed to |pe| <= 250 ps; then a one-step ratio change inside the band, if the
    counts hold one."""
    from model.tables import load
    from rig import R, STATES, settle_k
    tab = load(os.environ["MODEL_TABLES"])
    rig = Rig(dut)
    r = await cold_start(rig, tab, 16, max_cycles=2500)
    out = []
    if not r["locked"]:
        out.append(dict(case="cold start", locked=False, relock_us=r["cold_us"]))
    else:
        for t in (1e-3, 100e-3, 1.0):
            for rail in (None, 0.0, tab.vdd):
                await rig.write("CTRL", R["CTRL_ENABLE"] | R["CTRL_STANDBY"])
                await rig.step(20)
                rig.loop.standby(t)
                if rail is not None:
                    rig.loop.vctrl = rig.loop.vcz = rail
                out.append(await timed(rig, "standby %g s%s" % (t, "" if rail is None else ", vctrl %.2f V" % rail),
                                       "CTRL", R["CTRL_ENABLE"]))
        n2 = 14 if r["c25"] <= 16 * 14 <= r["c75"] else None
        if n2:
            out.append(await timed(rig, "ratio N 16 -> 14 in band", "RATIO", 3))
        else:
            out.append(dict(case="ratio N 16 -> 14: outside the band's counts (c25 %d, c75 %d), not run"
                            % (r["c25"], r["c75"]), locked=None, relock_us=None))
    with open(os.path.join(os.environ["MODEL_OUT"], "relocks.json"), "w") as fh:
        json.dump(out, fh, indent=1)


async def timed(rig, case, reg, value):
    """Write reg, run to lock + 64 cycles; the time from the write's edge to |pe| held within 250 ps."""
    from rig import run_to_lock, settle_k
    rig.trace, rig.rec = [], True
    k0 = rig.k + 1
    await rig.write(reg, value)
    locked = await run_to_lock(rig, 1500)
    rig.rec = False
    ks = settle_k([x for x in rig.trace if x[0] >= k0])
    end = ks if (locked and ks is not None) else rig.k
    return dict(case=case, locked=bool(locked), relock_us=(end - k0) * 0.02)
