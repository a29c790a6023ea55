"""Each block's shortest bench at the crossing corners that signoff's five corners leave out."""
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

# name: (fet corner, resistor and capacitor corner, vdd, temp)
CROSSINGS = {
    "ss_cold": ("ss", "high", 1.71, -40),
    "ff_hot": ("ff", "low", 1.71, 105),
    "tt_rc_high": ("tt", "high", 1.80, 27),
    "tt_rc_low": ("tt", "low", 1.80, 27),
}

# bench: (deck, blocks it is the shortest bench of, figures without a row printed beside the rows')
BENCHES = {
    "bias": ("benches/bias.sp", "bias", ["i_diode_n_ua", "tap_err_max_mv", "t_start_ns"]),
    "pfd": ("benches/pfd.sp", "pfd", ["reset_pulse_ps", "up_upb_skew_ps"]),
    "divider": ("benches/divider.sp", "div2 pcount", ["fring_mhz"]),
    "preset": ("benches/preset.sp", "lpf (cp's preset)", ["err_v25_pct", "err_v75_pct", "code_err_pct"]),
    "pfdcp": ("benches/pfdcp.sp", "cp", ["mismatch_max_pct", "leak_max_na"]),
    "duty": ("benches/duty.sp", "outbuf", []),
    "vco": ("benches/vco.sp", "ring_core c2d", []),
}
CELLS = ["bias", "ring_core", "c2d", "pfd", "cp", "lpf", "div2", "pcount", "outbuf"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
TIMEOUT_S = 1200
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def header(name, fet, rc, vdd, temp):
    """The corner's model header: signoff's, with this crossing's corner files, supply and temperature."""
    rc_file = f"res_{rc}__cap_{rc}"
    inc = [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{rc}.spice",
           f"continuous/parameters_cap_{rc}.spice"]
    inc += [f"continuous/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors",
                                                    "capacitors")]
    inc += [f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice", f"rescap/{rc_file}.spice",
            f"rescap/{rc_file}__lin.spice"]
    lines = [f"* {name}: {fet}, resistors and capacitors {rc}, {vdd} V, {temp} C"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                      "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {os.path.join(LIB, f)}" for f in inc]
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def cells():
    """The leaf cells, ring_core's included subcircuits expanded."""
    out = []
    for cell in CELLS:
        out.append(f"* {cell}")
        if cell == "ring_core":
            for sub in ("scfl_delay", "scfl_mux", "band_bank"):
                out.append(open(os.path.join(ROOT, "blocks", f"{sub}.spice")).read())
            text = open(os.path.join(ROOT, "blocks", "ring_core.spice")).read()
            out.append("\n".join(l for l in text.splitlines() if not l.startswith(".include")))
        else:
            out.append(open(os.path.join(ROOT, "blocks", f"{cell}.spice")).read())
    return "\n".join(out) + "\n"


def run(outdir, crossing, bench):
    """One deck at one crossing: (figures, seconds, error or None)."""
    d = os.path.join(outdir, crossing, bench)
    os.makedirs(d, exist_ok=True)
    deck = open(os.path.join(ROOT, BENCHES[bench][0])).read().splitlines()
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(f"* {bench} at {crossing}\n.include ../header.spice\n.include ../cells.spice\n")
        f.write("\n".join(deck[1:]) + "\n")
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True,
                           timeout=TIMEOUT_S)
        log, err = p.stdout + p.stderr, None if p.returncode == 0 else f"ngspice exit {p.returncode}"
    except subprocess.TimeoutExpired as e:
        log, err = (e.stdout or b"").decode(errors="replace"), f"time-out {TIMEOUT_S} s"
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(log)
    figs = {}
    for line in log.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs, time.time() - t0, err


def rows():
    """The locked rows by bench: (row, figure name, min, max)."""
    lim = tomllib.load(open(os.path.join(ROOT, "signoff", "kagero.limits.toml"), "rb"))
    out = {}
    for s in lim.get("spec", []):
        bench, fig = s["figure"].split(".")
        if "samples" in s or s.get("corners", ["all"]) == ["tt"] or bench not in BENCHES:
            continue
        out.setdefault(bench, []).append((s["name"], fig, s.get("min"), s.get("max")))
    return out


def main():
    args = sys.argv[1:]
    jobs = 2
    if "--jobs" in args:
        i = args.index("--jobs")
        jobs = int(args[i + 1])
        del args[i:i + 2]
    outdir = os.path.abspath(args[0] if args else os.path.join(ROOT, "build", "crossings"))
    netlist = cells()
    for name, (fet, rc, vdd, temp) in CROSSINGS.items():
        os.makedirs(os.path.join(outdir, name), exist_ok=True)
        with open(os.path.join(outdir, name, "header.spice"), "w") as f:
            f.write(header(name, fet, rc, vdd, temp))
        with open(os.path.join(outdir, name, "cells.spice"), "w") as f:
            f.write(netlist)
    todo = [(c, b) for c in CROSSINGS for b in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        done = dict(zip(todo, ex.map(lambda cb: run(outdir, *cb), todo)))
    spec = rows()
    failed = 0
    print(f"{'crossing':<11} {'bench':<8} {'row / figure':<22} {'value':>11}  {'limit':<9} result")
    for c, b in todo:
        figs, secs, err = done[(c, b)]
        items = [(r, f, lo, hi) for r, f, lo, hi in spec.get(b, [])]
        items += [(f, f, None, None) for f in BENCHES[b][2]]
        if err or not any(f in figs for _, f, _, _ in items):
            failed += 1
            print(f"{c:<11} {b:<8} {'(run)':<22} {'-':>11}  {'':<9} ERROR {err or 'no figures'} "
                  f"({secs:.0f} s; {os.path.join(outdir, c, b, 'run.log')})")
            continue
        for r, f, lo, hi in items:
            v = figs.get(f)
            limit = f">= {lo:g}" if lo is not None else (f"<= {hi:g}" if hi is not None else "")
            if v is None:
                res = "MISS (no figure)" if limit else "-"
            elif limit:
                ok = (lo is None or v >= lo) and (hi is None or v <= hi)
                res = "met" if ok else "MISS"
            else:
                res = "-"
            val = "-" if v is None else f"{v:.4g}"
            print(f"{c:<11} {b:<8} {r:<22} {val:>11}  {limit:<9} {res}")
        print(f"{c:<11} {b:<8} {'run time':<22} {secs:>10.0f}s")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
