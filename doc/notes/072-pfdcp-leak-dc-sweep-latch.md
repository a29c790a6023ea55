# 072 pfdcp: leak_max_na = 4745 at ff_cold from a dc sweep through the pfd's latch states
Seen: pfdcp bench, ff_cold (2026-12-20): leak_max_na = 4745 nA (cp_en = 0). A dc sweep of vctrl at
cp_en = 0 showed up and dn both at 1.89 V at some points and 4.6 uA at code 8, 1.18 V and 4.7 uA at code
15, 1.42 V; the same points, each its own operating point with the pfd's flip-flops held at rest, up or
dn by .ic, gave 0.005 nA (pfd + cp + bias, ff_cold).
Cause: a dc sweep carries the latch states from point to point; at ff_cold the solver reached each point
only by source stepping and left the pfd's latches in states it cannot hold (up and dn both high, which
its reset forbids). The path of the 4.7 uA in those states was not traced; it is not a state of the part.
Fix: every leakage point is its own operating point with the pfd held by .ic (rest at 5 vctrl points,
up and dn at 0.25 and 0.75 vdd, code 15); no dc sweep is left in the bench.
