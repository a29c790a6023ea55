# 070 pfdcp: charge per cycle off by up to 0.7 fC when summed from the saved current
Seen: pfdcp bench on the real pfd, first cut (tt, 2026-12-20): the slope from the charge at 0 and +150 ps
was 0.034 fC/ps at code 8, 0.375 vdd and 0.039 fC/ps at code 15, 0.625 vdd, against 0.027 and 0.050 from
the static currents; the same cycle gave 3.46 or 4.21 fC depending on the runs before it and on the step.
Cause: the charge was a trapezoid sum (meas integ) over the saved points of i(Vvc); after each breakpoint
ngspice takes backward-Euler steps, where that sum is not the simulator's own integral of the current.
Fix: a charge meter in the bench (Fq copies the vctrl current into Cq = 1 pF, Rq = 10 MOhm for a dc path,
its loss added back): the same cycle now agrees within 0.02 fC at 1 ns, 0.2 ns and 20 ps steps, and the
slopes lie within 8 % of the static currents at every point (pfdcp tt, 2026-12-20).
