#!/usr/bin/env python3
import argparse
import datetime
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

LINE = re.compile(r"^\s*f_b(\d+)_j(\d)\s*=\s*([-+0-9.eE]+)\s*$")


def read_table(path):
    """f[b][j] in MHz from the bench's printout; raises if a point is missing."""
    f = {}
    with open(path) as fh:
        for line in fh:
            m = LINE.match(line)
            if m:
                f[(int(m.group(1)), int(m.group(2)))] = float(m.group(3))
    missing = [(b, j) for b in range(16) for j in range(9) if (b, j) not in f]
    if missing:
        raise SystemExit(f"{path}: {len(missing)} table points missing, first {missing[0]}")
    return f


def main():
    ap = argparse.ArgumentParser(description="tuning curves of the ring from a vco bench log")
    ap.add_argument("log", help="run.log of the vco bench")
    ap.add_argument("--corner", help="corner name for the caption (default: from the log's path)")
    ap.add_argument("--out", default="doc/plots/tuning_curves.png")
    ap.add_argument("--run", default="vco bench", help="the run that made the log, for the caption")
    a = ap.parse_args()

    f = read_table(a.log)
    corner = a.corner
    if not corner:
        parts = os.path.normpath(os.path.abspath(a.log)).split(os.sep)
        corner = parts[-2] if len(parts) >= 2 else "?"
    date = datetime.datetime.fromtimestamp(os.path.getmtime(a.log), datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")

    x = [0.25 + j / 16 for j in range(9)]
    fig, axis = plt.subplots(figsize=(7.5, 5.2), dpi=110)
    axis.axvspan(0.375, 0.625, color="0.92", label="middle half v25..v75")
    cmap = plt.get_cmap("viridis")
    for b in range(16):
        axis.plot(x, [f[(b, j)] for j in range(9)], "-o", ms=2.5, lw=1.1, color=cmap(b / 15),
                  label=f"band {b}" if b in (0, 5, 10, 15) else None)
    for fmark in (400, 800):
        axis.axhline(fmark, color="r", lw=0.8, ls="--")
    axis.set_xlabel("vctrl / vdd")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_xlim(0.25, 0.75)
    axis.set_title("kagero-clk ring_core tuning curves, 16 bands (schematic with wire-load estimates)",
                   fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="upper left")
    fig.text(0.01, 0.01, f"run: {a.run}, corner {corner}, log of {date}", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    fig.savefig(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
