"""The RTL closed around the sampled loop for the model and loop benches: cold start at N = 8..16 on a
table, relock after standby and an in-band ratio change (--relock), the preset of cold starts at N = 16
from one or more ring phases (--preset, --starts), or the RTL's trim law on given rows (--trim-law
CASES.csv: N, c25, c50, c75, ct a row)."""
import argparse
import glob
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SIM = os.path.join(ROOT, "build", "logic", "tb_logic")
TREF_US = 0.02


def fail(msg):
    print("run_model_cases: " + msg, file=sys.stderr)
    sys.exit(1)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tables", help="corner tables (JSON) for the cold starts")
    ap.add_argument("--out", required=True, help="folder for the run")
    ap.add_argument("--trim-law", dest="trim_law", help="CSV of N, c25, c50, c75, ct rows")
    ap.add_argument("--relock", action="store_true", help="relock runs at N = 16 instead of the cold starts")
    ap.add_argument("--preset", action="store_true", help="cold starts at N = 16 to their PRESET state")
    ap.add_argument("--starts", type=int, default=1,
                    help="--preset: starts, the ring's phase at its bias start k / STARTS of a cycle")
    a = ap.parse_args()
    if not os.path.exists(SIM):
        fail("%s is missing: run 'make logic-sim' first" % SIM)
    # a build older than its sources would run an old trim law or constant
    srcs = glob.glob(os.path.join(ROOT, "rtl", "*.sv")) + glob.glob(os.path.join(HERE, "*.sv"))
    stale = sorted(os.path.relpath(x, ROOT) for x in srcs if os.path.getmtime(x) > os.path.getmtime(SIM))
    if stale:
        fail("%s is older than %s: run 'make logic-sim'" % (os.path.relpath(SIM, ROOT), ", ".join(stale)))
    if not a.trim_law and not a.tables:
        fail("give --tables T.json or --trim-law CASES.csv")
    os.makedirs(a.out, exist_ok=True)
    out = os.path.abspath(a.out)
    env = {"MODEL_OUT": out}
    if a.trim_law:
        env["MODEL_CSV"] = os.path.abspath(a.trim_law)
        case = "trim_law"
    else:
        env["MODEL_TABLES"] = os.path.abspath(a.tables)
        case = "relocks" if a.relock else "preset" if a.preset else "cold_starts"
        env["MODEL_STARTS"] = str(a.starts)
    for p in (ROOT, HERE) + tuple(filter(None, [os.environ.get("LOGIC_MODEL_DIR")])):
        if p not in sys.path:
            sys.path.insert(0, p)
    os.environ.update(env)
    from cocotb_tools.runner import get_runner
    res = os.path.join(out, case + ".json")
    if os.path.exists(res):
        os.remove(res)
    sys.stdout.flush()
    with open(os.path.join(out, "cocotb.log"), "w") as log:
        fd_out, fd_err = os.dup(1), os.dup(2)
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
        try:
            get_runner("verilator").test(test_module="model_cases", hdl_toplevel="tb_logic",
                                         hdl_toplevel_lang="verilog", build_dir=os.path.dirname(SIM),
                                         test_dir=out, results_xml=os.path.join(out, "results.xml"),
                                         testcase=case, extra_env=env, seed=1)
        finally:
            os.dup2(fd_out, 1)
            os.dup2(fd_err, 2)
    if not os.path.exists(res):
        fail("the simulation wrote no result (log: %s)" % os.path.join(out, "cocotb.log"))
    with open(res) as fh:
        rows = json.load(fh)
    if a.trim_law:
        for r in rows:
            print("N=%d c25=%d c50=%d c75=%d ct=%d code=%d tap=%d"
                  % (r["n"], r["c25"], r["c50"], r["c75"], r["ct"], r["code"], r["tap"]))
        return
    if a.preset:
        for r in rows:
            print("preset start=%d phase=%.4f band=%d code=%d tap=%d c25=%d c50=%d c75=%d preset_us=%.2f"
                  % (r["start"], r["phase"], r["band"], r["icp"], r["tap"], r["c25"], r["c50"], r["c75"],
                     r["preset_us"]))
        return
    if a.relock:
        for r in rows:
            if r["locked"] is None:
                print("relock %s" % r["case"])
            else:
                print("relock %s: %s in %.2f us" % (r["case"], "locked" if r["locked"] else "not locked", r["relock_us"]))
        timed = [r["relock_us"] for r in rows if r["locked"] is not None]
        print("relock_max_us = %.2f" % max(timed))
        return
    if len(rows) != 5:
        fail("%d of 5 ratios ran" % len(rows))
    for r in rows:
        print("N=%d band=%d code=%d c25=%d c75=%d vctrl=%.4f cold_start_us=%.2f state=%s"
              % (r["n"], r["band"], r["icp"], r["c25"], r["c75"], r["vctrl"], r["cold_us"], r["state"]))
    print("cold_start_max_us = %.2f" % max(r["cold_us"] for r in rows))
    print("outside_middle_count = %d" % sum(1 for r in rows if not r["middle"]))


if __name__ == "__main__":
    main()
