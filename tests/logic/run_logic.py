"""The logic bench: the cocotb cases (build/logic/tb_logic, `make logic-sim`) and the reset test in Icarus."""
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SIM = os.path.join(ROOT, "build", "logic", "tb_logic")
RTL = ["kagero_pkg.sv", "kagero_rst_sync.sv", "kagero_fbcount.sv", "kagero_watchdog.sv", "kagero_trim.sv",
       "kagero_lockdet.sv", "kagero_regs.sv", "kagero_seq.sv", "kagero_logic.sv"]


def fail(msg):
    print("logic: " + msg, file=sys.stderr)
    sys.exit(1)


def cocotb_run(work, module, env_extra, cases=None):
    """Run the cocotb module on the prebuilt simulator; return {case: (ok, line)} from the report file."""
    from cocotb_tools.runner import get_runner
    for p in (ROOT, HERE) + tuple(filter(None, [os.environ.get("LOGIC_MODEL_DIR")])):
        if p not in sys.path:
            sys.path.insert(0, p)
    report = os.path.join(work, module + ".report.txt")
    env = {"LOGIC_REPORT": report, "PYTHONPATH": HERE + os.pathsep + ROOT}
    env.update(env_extra)
    os.environ.update(env)
    runner = get_runner("verilator")
    xml = os.path.join(work, module + ".xml")
    # the simulator's own output goes to a log: only the case lines and the figures are printed
    sys.stdout.flush()
    with open(os.path.join(work, module + ".log"), "w") as log:
        fd_out, fd_err = os.dup(1), os.dup(2)
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
        try:
            runner.test(test_module=module, hdl_toplevel="tb_logic", hdl_toplevel_lang="verilog",
                        build_dir=os.path.dirname(SIM), test_dir=work, results_xml=xml,
                        testcase=cases, extra_env=env, seed=1)
        finally:
            os.dup2(fd_out, 1)
            os.dup2(fd_err, 2)
            os.close(fd_out)
            os.close(fd_err)
    lines = []
    if os.path.exists(report):
        with open(report) as fh:
            lines = fh.read().splitlines()
    res = {}
    for l in lines:
        m = re.match(r"(PASS|FAIL) (\S+): ", l)
        if m:
            res[m.group(2)] = (m.group(1) == "PASS", l)
    names = []
    if os.path.exists(xml):
        for tc in ET.parse(xml).getroot().iter("testcase"):
            names.append(tc.get("name"))
            if tc.get("name") not in res:
                res[tc.get("name")] = (False, "FAIL %s: no result (the case stopped: %s)" % (
                    tc.get("name"), (tc.find("failure") if tc.find("failure") is not None else tc).get("message", "")))
    return res, names


def reset_test(work):
    """kagero_logic from reset in Icarus: no unknown output."""
    if shutil.which("iverilog") is None:
        return False, "FAIL reset_icarus: iverilog not found on PATH"
    vvp = os.path.join(work, "tb_reset.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + [os.path.join(ROOT, "rtl", f) for f in RTL]
                       + [os.path.join(HERE, "tb_reset.sv")], capture_output=True, text=True)
    if r.returncode != 0:
        return False, "FAIL reset_icarus: iverilog failed: " + r.stderr[-300:]
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=work)
    m = re.search(r"reset_x_checks = (\d+)\s+reset_x_failures = (\d+)", r.stdout)
    if r.returncode != 0 or not m:
        return False, "FAIL reset_icarus: the testbench did not finish: " + r.stdout[-300:]
    ok = int(m.group(2)) == 0 and int(m.group(1)) > 0
    return ok, "%s reset_icarus: %s samples of every output 1 ns apart from reset, %s unknown" % (
        "PASS" if ok else "FAIL", m.group(1), m.group(2))


def main():
    t0 = time.time()
    # the simulator of this tree's RTL (make rebuilds it only when a source is newer)
    r = subprocess.run(["make", "-s", "--no-print-directory", "-C", ROOT, "logic-sim"], capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(SIM):
        fail("make logic-sim failed: " + (r.stdout + r.stderr)[-1000:])
    # signoff's folder for the run, else build/logic/run (emptied)
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "run")
    if not os.environ.get("SIGNOFF_DIR"):
        shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    lines = []
    ok, line = reset_test(work)
    lines.append(line)
    only = os.environ.get("LOGIC_CASES")      # a comma list of cases, while debugging
    res, names = cocotb_run(work, "test_logic", {}, only.split(",") if only else None)
    if not names:
        fail("the cocotb run reported no case (see %s)" % work)
    for n in names:
        lines.append(res[n][1])
    for l in lines:
        print(l)
    nfail = sum(1 for l in lines if not l.startswith("PASS"))
    print("tests = %d" % len(lines))
    print("failures = %d" % nfail)
    print("wall_s = %.0f" % (time.time() - t0))


if __name__ == "__main__":
    main()
