"""Simulation cost of a signoff run, from its run folders: runs, core-minutes and longest run of each bench and fault.

A run folder holds run.log.cmd (a deck) or command.log.cmd (a command bench) and no other run folder; a run
lasts from that file to the last file written under the folder. One run is one ngspice (or one command's simulations, one at a time),
so its wall time is its core time. Usage: python3 benches/run_cost.py build/signoff/kagero
"""
import os
import sys


def runs(out):
    """(group, corner, seconds) for every run folder under out; group is the folder's path less its corner.
    A folder holding other run folders (a fault's own signoff run around its benches) is not a run."""
    found = []
    cand = {d: [f for f in files if f in ("run.log.cmd", "command.log.cmd")] for d, _, files in os.walk(out)}
    cand = {d: f for d, f in cand.items() if f}
    for d, start in sorted(cand.items()):
        if any(o.startswith(d + os.sep) for o in cand):
            continue
        t0 = os.path.getmtime(os.path.join(d, start[0]))
        t1 = t0
        for dd, _, ff in os.walk(d):
            for f in ff:
                t1 = max(t1, os.path.getmtime(os.path.join(dd, f)))
        rel = os.path.relpath(d, out)
        found.append((os.path.dirname(rel), os.path.basename(rel), t1 - t0))
    return found


def main():
    if len(sys.argv) != 2 or not os.path.isdir(sys.argv[1]):
        sys.exit("usage: python3 benches/run_cost.py OUT_FOLDER (a signoff run's folder, e.g. build/signoff/kagero)")
    found = runs(sys.argv[1])
    if not found:
        sys.exit(f"no run folder (run.log.cmd or command.log.cmd) under {sys.argv[1]}")
    groups = {}
    for g, c, s in found:
        groups.setdefault(g, []).append((s, c))
    total = {"rows": 0.0, "faults": 0.0}
    print(f"{'group':58s} {'runs':>5s} {'core-min':>9s} {'longest':>22s}")
    for g in sorted(groups):
        rs = groups[g]
        cm = sum(s for s, _ in rs) / 60
        s_max, c_max = max(rs)
        total["faults" if "fault" in g else "rows"] += cm
        print(f"{g:58s} {len(rs):5d} {cm:9.1f} {s_max / 60:8.1f} min {c_max:>12s}")
    print(f"rows = {total['rows']:.1f} core-min")
    print(f"faults = {total['faults']:.1f} core-min")
    print(f"core_minutes = {total['rows'] + total['faults']:.1f} over {len(found)} runs")


if __name__ == "__main__":
    main()
