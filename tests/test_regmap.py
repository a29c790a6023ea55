#!/usr/bin/env python3
"""The RTL register block against sw/kagero_regs.h (Verilator, tests/tb_regmap.sv)."""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEADER = os.path.join(ROOT, "sw", "kagero_regs.h")
RTL = [os.path.join(ROOT, "rtl", f) for f in
       ("kagero_pkg.sv", "kagero_rst_sync.sv", "kagero_fbcount.sv", "kagero_watchdog.sv",
        "kagero_trim.sv", "kagero_lockdet.sv", "kagero_regs.sv", "kagero_seq.sv",
        "kagero_logic.sv")]
TB = os.path.join(ROOT, "tests", "tb_regmap.sv")
BUILD_TESTS = os.path.join(ROOT, "build", "tests")
WORK = None  # this run's own folder under build/tests (runs at once must not share one)

# Register field -> kagero_logic output it drives (the manual path); CTRL is checked bit by bit.
FIELD_OUTPUT = {("RATIO", "MSEL"): "msel", ("BAND", "BAND"): "band",
                ("TRIM", "ICP"): "icp", ("TAP", "VSEL"): "vsel"}
# STATUS field -> kagero_regs input that feeds it (STANDBY comes from pd itself)
STATUS_INPUT = {"LOCKED": "st_locked", "BUSY": "st_busy", "NO_BAND": "st_no_band",
                "NEAR_END": "st_near_end", "STATE": "st_state"}
STICKY_FIELDS = ("LOL", "SEARCH_FAIL", "LOCK_SEEN", "GAP")


def die(msg):
    print("test_regmap: FAIL: " + msg)
    print("regmap_failures = 1")
    sys.exit(1)


def parse_header(path):
    """Return {REG: {addr, reset, rw, w1c, fields: {F: (shift, mask, max)}}} from the #defines."""
    defs = {}
    for m in re.finditer(r"^#define\s+KAGERO_(\w+)\s+\(?(0x[0-9A-Fa-f]+|\d+)u?\)?\s*(?:/\*.*)?$",
                         open(path).read(), re.M):
        defs[m.group(1)] = int(m.group(2), 0)
    regs = {}
    for name, val in defs.items():
        if name.endswith("_ADDR"):
            r = name[:-5]
            if r + "_RESET" not in defs:
                die("%s has an address but no KAGERO_%s_RESET" % (r, r))
            regs[r] = dict(addr=val, reset=defs[r + "_RESET"], rw=defs.get(r + "_RW_MASK", 0),
                           w1c=defs.get(r + "_W1C_MASK", 0), fields={})
    for name, val in defs.items():
        m = re.match(r"(\w+?)_(\w+)_SHIFT$", name)
        if m and m.group(1) in regs:
            r, f = m.groups()
            mask = defs.get("%s_%s_MASK" % (r, f))
            if mask is None:
                die("field %s.%s has a SHIFT but no MASK" % (r, f))
            if mask != (mask >> val << val) or mask >> val & ((mask >> val) + 1):
                die("field %s.%s: MASK 0x%02x is not a run of bits from SHIFT %d" % (r, f, mask, val))
            regs[r]["fields"][f] = (val, mask, defs.get("%s_%s_MAX" % (r, f)))
    addrs = [v["addr"] for v in regs.values()]
    if len(set(addrs)) != len(addrs):
        die("two registers share an address: %s" % sorted(addrs))
    return regs


def stored(reg, w):
    """Value a write of w leaves in a RW register: RW bits only, saturated fields at their MAX."""
    v = 0
    for shift, mask, mx in reg["fields"].values():
        if mask & reg["rw"] != mask:
            continue
        f = (w & mask) >> shift
        if mx is not None:
            f = min(f, mx)
        v |= f << shift
    return v


OUT_SEL = {"band": 0, "icp": 1, "msel": 2, "vsel": 3, "cp_en": 4, "preset": 5, "pd": 6,
           "lock": 7, "reg_rdata": 8, "div_hold": 9}
IN_SEL = {"st_locked": 0, "st_busy": 1, "st_no_band": 2, "st_near_end": 3, "st_state": 4,
          "count_in": 5, "gain_in": 6, "sticky_set": 7}


class Ops:
    """The operation file for tests/tb_regmap.sv; every expected value is computed here."""

    def __init__(self):
        self.lines = []   # "op addr data sel exp" in hex
        self.what = []    # one description a line, for the failure report
        self.n = 0        # checks

    def _add(self, op, addr, data, sel, exp, what):
        self.lines.append("%x %x %x %x %x" % (op, addr, data, sel, exp))
        self.what.append(what)

    def wr(self, a, d):
        self._add(0, a, d, 0, 0, "write 0x%02x to 0x%x" % (d, a))

    def rd(self, a, exp, what, dut="logic"):
        self.n += 1
        self._add(1 if dut == "logic" else 2, a, 0, 0, exp, what)

    def chk(self, port, exp, what):
        self.n += 1
        self._add(3, 0, 0, OUT_SEL[port], exp, what)

    def drive(self, port, v):
        self._add(4, 0, v, IN_SEL[port], 0, "drive %s = %d" % (port, v))

    def rst_n(self, v):
        self._add(5, 0, v, 0, 0, "rst_n = %d" % v)

    def wait(self, cycles):
        self._add(6, 0, cycles, 0, 0, "wait %d" % cycles)


def build_ops(regs):
    t = Ops()
    ctrl = regs["CTRL"]
    cb = {f: s for f, (s, m, mx) in ctrl["fields"].items()}
    st = regs["STATUS"]
    s_sb = st["fields"]["STANDBY"][0]

    def outputs_for(state, in_reset=False):
        """Expected analog controls of kagero_logic for register contents {REG: value}; pd is high in
        reset."""
        c = state["CTRL"]
        bit = lambda f: (c >> cb[f]) & 1
        pd = 1 if in_reset else bit("STANDBY")
        if bit("ENABLE") and not bit("MANUAL"):
            return {"pd": pd, "lock": 0}  # automatic: the sequencer drives the rest
        exp = {"cp_en": bit("ENABLE") & bit("MANUAL") & bit("CP_EN") & (1 - bit("STANDBY")),
               "preset": bit("ENABLE") & bit("MANUAL") & bit("PRESET") & (1 - bit("STANDBY")),
               "pd": pd, "lock": 0, "div_hold": 0}
        for (r, f), port in FIELD_OUTPUT.items():
            s, m, _ = regs[r]["fields"][f]
            exp[port] = (state[r] & m) >> s
        return exp

    def check_outputs(state, what, in_reset=False):
        for port, v in sorted(outputs_for(state, in_reset).items()):
            t.chk(port, v, "%s: %s" % (what, port))

    by_addr = sorted(regs, key=lambda r: regs[r]["addr"])
    state = {r: v["reset"] for r, v in regs.items()}

    # -- reset: the analog controls take their reset values while rst_n is low
    t.wait(3)
    check_outputs(state, "in reset", in_reset=True)
    # -- release: the synchroniser lets the registers go at the 2nd rising edge after rst_n
    #    rises, so writes sampled at the 1st and 2nd edges are ignored and the 3rd is taken
    band = regs["BAND"]
    bs, bm, _ = band["fields"]["BAND"]
    t.rst_n(1)
    for k in (1, 2):
        t.wr(band["addr"], 0x01 + k)
        t.chk("band", (band["reset"] & bm) >> bs, "write at edge %d after reset release ignored" % k)
        t.chk("pd", 1, "pd high at edge %d after reset release" % k)
    t.wr(band["addr"], 0x03)
    state["BAND"] = stored(band, 0x03)
    t.chk("band", (state["BAND"] & bm) >> bs, "write at edge 3 after reset release taken")
    t.chk("pd", 0, "pd low from edge 3 after reset release (CTRL.standby = 0)")
    t.wr(band["addr"], band["reset"])
    state["BAND"] = band["reset"]
    for name in by_addr:
        t.rd(regs[name]["addr"], regs[name]["reset"], "%s reset value" % name)

    # -- every RW register: every value of its bits (CTRL: all 256), read back and on the outputs
    for name in by_addr:
        reg = regs[name]
        if not reg["rw"]:
            continue
        top = reg["rw"] | max((m for _, m, _ in reg["fields"].values()), default=0)
        for w in list(range(0, 256 if name == "CTRL" else top + 1)) + [0xFF, reg["reset"]]:
            state[name] = stored(reg, w)
            t.wr(reg["addr"], w)
            check_outputs(state, "%s = 0x%02x" % (name, w))
            t.rd(reg["addr"], state[name], "%s = 0x%02x read back" % (name, w))

    # -- STATUS.standby follows CTRL.standby; every other STATUS field reads 0 out of automatic mode
    for sb in (1, 0):
        w = (state["CTRL"] & ~ctrl["fields"]["STANDBY"][1]) | (sb << cb["STANDBY"])
        state["CTRL"] = stored(ctrl, w)
        t.wr(ctrl["addr"], w)
        t.rd(st["addr"], sb << s_sb, "STATUS with CTRL.standby = %d" % sb)
        check_outputs(state, "CTRL.standby = %d" % sb)

    # -- read-only registers and unused addresses: writes change nothing anywhere
    for name in by_addr:
        reg = regs[name]
        if reg["rw"] or reg["w1c"]:
            continue
        t.wr(reg["addr"], 0xFF)
        exp = (state["CTRL"] >> cb["STANDBY"] & 1) << s_sb if name == "STATUS" else reg["reset"]
        t.rd(reg["addr"], exp, "%s is read-only" % name)
    used = {v["addr"] for v in regs.values()}
    for a in range(16):
        if a not in used:
            t.wr(a, 0xFF)
            t.rd(a, 0, "unused address 0x%x reads 0" % a)
    for name in by_addr:
        if regs[name]["rw"]:
            t.rd(regs[name]["addr"], state[name], "%s kept after writes elsewhere" % name)
    check_outputs(state, "after writes to read-only and unused addresses")

    # -- bare kagero_regs: STATUS field positions, STICKY write-1-to-clear, COUNT, GAIN
    standby_bit = (state["CTRL"] >> cb["STANDBY"] & 1) << s_sb
    for f, port in STATUS_INPUT.items():
        s, m, _ = st["fields"][f]
        t.drive(port, m >> s)
        t.rd(st["addr"], standby_bit | m, "STATUS.%s from %s" % (f, port), dut="regs")
        t.drive(port, 0)
    sk = regs["STICKY"]
    all_set = 0
    for f in STICKY_FIELDS:
        s, m, _ = sk["fields"][f]
        t.drive("sticky_set", 1 << s)  # bit order of sticky_set = header's STICKY fields
        all_set |= m
        t.rd(sk["addr"], all_set, "STICKY.%s set" % f, dut="regs")
    t.wr(sk["addr"], 0x00)
    t.rd(sk["addr"], all_set, "STICKY: writing 0 clears nothing", dut="regs")
    for f in STICKY_FIELDS:
        s, m, _ = sk["fields"][f]
        t.wr(sk["addr"], m)
        all_set &= ~m
        t.rd(sk["addr"], all_set, "STICKY.%s cleared by writing 1, others kept" % f, dut="regs")
    for name, port in (("COUNT", "count_in"), ("GAIN", "gain_in")):
        for v in (0xA5, 0x5A):
            t.drive(port, v)
            t.rd(regs[name]["addr"], v, "%s reads %s = 0x%02x" % (name, port, v), dut="regs")
        t.drive(port, 0)
    t.rd(sk["addr"], 0, "STICKY reads 0 in kagero_logic (no sequence ran)")
    # reg_rdata holds between reads
    t.rd(regs["TRIM"]["addr"], state["TRIM"], "read TRIM")
    t.wait(3)
    t.chk("reg_rdata", state["TRIM"], "reg_rdata held without reg_re")
    # -- reset again: every register back to its reset value
    t.rst_n(0)
    t.wait(1)
    state = {r: v["reset"] for r, v in regs.items()}
    check_outputs(state, "second reset", in_reset=True)
    t.rst_n(1)
    t.wait(2)
    for name in by_addr:
        t.rd(regs[name]["addr"], regs[name]["reset"], "%s reset value after second reset" % name)
    return t


def compile_header(regs):
    """The header compiles as C++ (the bring-up code is g++) and the compiler reads the same
    addresses and reset values as the parse above."""
    if shutil.which("g++") is None:
        die("g++ not found on PATH (the header's compile check cannot run)")
    src = os.path.join(WORK, "header_values.cpp")
    exe = os.path.join(WORK, "header_values")
    body = "".join('    std::printf("%s %%u %%u\\n", (unsigned)KAGERO_%s_ADDR, (unsigned)KAGERO_%s_RESET);\n'
                   % (r, r, r) for r in sorted(regs))
    with open(src, "w") as fh:
        fh.write('#include <cstdio>\n#include "kagero_regs.h"\nint main() {\n%s    return 0;\n}\n' % body)
    r = subprocess.run(["g++", "-std=c++17", "-Wall", "-Wextra", "-Werror", "-I", os.path.dirname(HEADER),
                        src, "-o", exe], capture_output=True, text=True)
    if r.returncode != 0:
        die("sw/kagero_regs.h does not compile:\n" + r.stderr[-2000:])
    out = subprocess.run([exe], capture_output=True, text=True).stdout
    for line in out.splitlines():
        name, addr, reset = line.split()
        if (int(addr), int(reset)) != (regs[name]["addr"], regs[name]["reset"]):
            die("%s: the compiler reads addr %s reset %s, the parse 0x%x 0x%02x"
                % (name, addr, reset, regs[name]["addr"], regs[name]["reset"]))


def main():
    if shutil.which("verilator") is None:
        die("verilator not found on PATH (the check cannot run)")
    regs = parse_header(HEADER)
    for r in ("CTRL", "RATIO", "BAND", "TRIM", "TAP", "STATUS", "STICKY", "COUNT", "GAIN"):
        if r not in regs:
            die("register %s missing from %s" % (r, HEADER))
    for r in ("ENABLE", "STANDBY", "MANUAL", "RESTART", "CP_EN", "PRESET"):
        if r not in regs["CTRL"]["fields"]:
            die("CTRL.%s missing from the header" % r)
    print("header: " + ", ".join("%s@0x%x reset 0x%02x" % (r, v["addr"], v["reset"])
                                 for r, v in sorted(regs.items(), key=lambda x: x[1]["addr"])))
    global WORK
    os.makedirs(BUILD_TESTS, exist_ok=True)
    WORK = tempfile.mkdtemp(prefix="regmap.", dir=BUILD_TESTS)
    compile_header(regs)
    ops = build_ops(regs)
    ops_path = os.path.join(WORK, "ops.txt")
    with open(ops_path, "w") as fh:
        fh.write("\n".join(ops.lines) + "\n")
    obj = os.path.join(WORK, "obj_dir")
    cmd = ["verilator", "--binary", "--timing", "-Wall", "-Wno-fatal", "-Wno-DECLFILENAME",
           "--top-module", "tb_regmap", "--Mdir", obj, "-o", "tb_regmap"] + RTL + [TB]
    r = subprocess.run(cmd, cwd=WORK, capture_output=True, text=True)
    if r.returncode != 0:
        print(r.stdout[-3000:] + r.stderr[-3000:])
        die("verilator build failed")
    r = subprocess.run([os.path.join(obj, "tb_regmap"), "+ops=" + ops_path], cwd=WORK,
                       capture_output=True, text=True)
    out = r.stdout + r.stderr
    fails = [l.split() for l in out.splitlines() if l.startswith("FAIL ")]
    for f in fails[:40]:
        print("FAIL %s: got %s, expected %s" % (ops.what[int(f[1]) - 1], f[3], f[5]))
    m = re.search(r"^regmap_failures = (\d+)$", out, re.M)
    n = re.search(r"^regmap_checks = (\d+)$", out, re.M)
    if r.returncode != 0 or not m or not n:
        print(out[-3000:])
        die("testbench did not finish (rc %d)" % r.returncode)
    print("regmap_checks = %s" % n.group(1))
    print("regmap_failures = %s" % m.group(1))
    if int(n.group(1)) != ops.n:
        die("testbench ran %s checks, %d generated" % (n.group(1), ops.n))
    if int(m.group(1)) == 0:
        shutil.rmtree(WORK, ignore_errors=True)  # kept when a check failed, for the log
        sys.exit(0)
    print("test_regmap: work folder kept: " + WORK)
    sys.exit(1)


if __name__ == "__main__":
    main()
