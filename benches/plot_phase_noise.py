#!/usr/bin/env python3
import argparse
import json
import math

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABEL = {"ring": "ring (free-running, shaped by 1 - H)", "bias": "bias (nbias, v50) via c2d and tails",
         "c2d": "c2d", "pump": "pump", "resistor": "filter R", "ref": "reference floor -150 dBc/Hz x N^2"}


def main():
    ap = argparse.ArgumentParser(description="output phase noise by source from jitter_meas's jitter.json")
    ap.add_argument("json", help="jitter.json written by benches/jitter_meas.py")
    ap.add_argument("run", help="the run that made it (command, corner, date), for the caption")
    ap.add_argument("--out", default="doc/plots/phase_noise.png")
    a = ap.parse_args()
    d = json.load(open(a.json))
    f = np.array(d["out_f"])
    S = {k: np.array(v) for k, v in d["out_S"].items()}
    per = d["per_source_ps"]

    fig, axis = plt.subplots(figsize=(7.5, 5.0), dpi=100)
    for k in sorted(S, key=lambda k: -per[k]):
        axis.semilogx(f, 10 * np.log10(S[k] / 2), lw=1.2, label=f"{LABEL.get(k, k)}: {per[k]:.2f} ps")
    total = sum(S.values())
    axis.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label=f"total: {d['jitter_ps']:.2f} ps rms")
    fr = np.array(d["f"])
    sel = (fr >= f[0]) & (fr <= f[-1])
    axis.semilogx(fr[sel], 10 * np.log10(np.array(d["L_ring"])[sel]), "k:", lw=1,
                  label="ring free-running L(f)")
    lp = d["loop"]
    axis.set_xlabel("offset from 800 MHz (Hz)")
    axis.set_ylabel("output phase noise L(f) (dBc/Hz)")
    axis.set_xlim(f[0], f[-1])
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("kagero-clk output phase noise by source, 10 kHz-25 MHz: an estimate from sensitivities "
                   "(ISF) and device noise (.noise)", fontsize=8)
    axis.set_ylim(-160, -60)
    fig.text(0.01, 0.035, f"{a.run}; corner {d['corner']}, schematic", fontsize=6.5)
    fig.text(0.01, 0.01, f"loop: N = {lp['N']}, Icp = {lp['Icp'] * 1e6:.1f} uA, R = {lp['R'] / 1e3:.1f} kOhm, "
             f"C1 = {lp['C1'] * 1e12:.1f} pF, C2 = {lp['C2'] * 1e12:.2f} pF (gate loads included), "
             f"Kvco = {lp['Kvco'] / 1e6:.0f} MHz/V, reset overlap {lp['t_rst'] * 1e12:.0f} ps", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(a.out)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
