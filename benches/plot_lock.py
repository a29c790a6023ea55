#!/usr/bin/env python3
import sys
import textwrap

import numpy as np

USAGE = """usage: plot_lock.py RUN_DIR CAPTION [OUT.png]   (RUN_DIR holds benches/loop.py's loop_pe_lead.csv, loop_pe_lag.csv)
       plot_lock.py --behav TXT                   (wrdata file of benches/loop_behav.sp)"""
PE0 = 2e-9


def rising(t, v, level):
    i = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def figures(tr, pe, t_end=800e-9):
    """settle: the reference edge after which |pe| stays <= 250 ps; late: max |pe| over 0.7-0.8 us."""
    bad = np.where(np.abs(pe) > 250e-12)[0]
    settle = tr[0] if len(bad) == 0 else (tr[bad[-1] + 1] if bad[-1] + 1 < len(tr) else 10 * t_end)
    late = np.abs(pe[(tr >= 0.7e-6) & (tr <= t_end)]).max()
    return settle, late


def behav(path):
    d = np.loadtxt(path, skiprows=1)
    t, ref, fb = d[:, 0], d[:, 1], d[:, 2]
    tr, tf = rising(t, ref, 0.5), rising(t, fb, 0.5)
    tr = tr[tr > 15e-9]
    pe = np.array([tf[np.argmin(abs(tf - x))] - x for x in tr])
    for a, b in zip(tr, pe):
        print(f"t = {a * 1e9:7.1f} ns  pe = {b * 1e12:8.1f} ps")
    settle, late = figures(tr, pe)
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"pe_late_ps = {late * 1e12:.1f}")


def plot(run_dir, caption, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for key, sign, c in (("lead", "reference leading", "C0"), ("lag", "feedback leading", "C3")):
        path = f"{run_dir}/loop_pe_{key}.csv"
        names = open(path).readline().strip().split(",")
        d = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        col = {n: d[:, i] for i, n in enumerate(names)}
        t = col["t_ref_s"] * 1e9
        a1.plot(t, col["pe_s"] * 1e12, "o-", ms=3, color=c, label=f"transistor loop, {sign} by 2 ns")
        if "pe_model_s" in col:
            # agreement: max_k |pe_model(k) - pe(k)| / 2 ns
            pm = col["pe_model_s"]
            ok = np.isfinite(pm)
            err = 100 * np.max(np.abs(pm[ok] - col["pe_s"][ok])) / PE0
            a1.plot(t[ok], pm[ok] * 1e12, "s--", ms=2.5, color=c, alpha=0.5,
                    label=f"sampled model, same tables and start (max difference {err:.1f} % of 2 ns)")
        a2.plot(t, col["vctrl_v"] * 1e3, "o-", ms=3, color=c, label=sign)
    a1.axhline(250, color="r", lw=0.8, ls="--")
    a1.axhline(-250, color="r", lw=0.8, ls="--")
    a1.axvspan(700, 800, color="0.9", zorder=0)
    a1.set_ylabel("phase error (ps)")
    a1.legend(fontsize=6)
    a1.grid(alpha=0.3)
    a2.set_ylabel("vctrl (mV), transistor loop")
    a2.set_xlabel("time (ns), per reference edge")
    a2.legend(fontsize=6)
    a2.grid(alpha=0.3)
    fig.suptitle("kagero-clk lock transient, N = 16, 800 MHz, from the logic's preset, 2 ns phase error",
                 fontsize=9)
    fig.text(0.01, 0.005, "\n".join(textwrap.wrap(caption, 110)), fontsize=7)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--behav":
        behav(sys.argv[2])
    elif len(sys.argv) in (3, 4):
        plot(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "doc/plots/lock_transient.png")
    else:
        sys.exit(USAGE)
