# 270 the loop bench ran past its 20-minute time-out on a slower machine
Seen: loop bench on an 8-core 2.0 GHz Xeon shared with other benches (load 8-13), 2026-12-21, 13:52-14:29 UTC
(`signoff sim ... loop --corner ff_cold -j 1`, the bench of 4c8fe7c): the three secant runs took 174 s, the
two gain runs 146 s and the open run at V800 291 s of wall time, and the closed run had used 1079 CPU s in
22 min when it was stopped, 35 min into the bench. At tt the pre-runs took 6.1 min of wall time (secant and
gain runs of kagero_osc with the logic, 40 ns each, 31-43 s).
Cause: the closed run, 800 ns of kagero_top with the logic, 663 transistors (oscillator and feedback path 296,
pump 196, detector 171): a time point costs 2.5 times one of kagero_osc alone, and every point is 4-6 Newton
iterations of every device. The max step sets the points (three in four at 25 ps, kagero_top at V800, tt),
and the iterations a point grow as the step does (kagero_osc, tt, 15 ns: 2643 iterations in 631 points at a
25 ps max step, 1894 in 367 at 50 ps, 1625 in 244 at 100 ps; trtol 1 with a 100 ps max step took 3872 with 289
rejected steps), so a longer step gains little. The pre-runs were seven 40 ns runs with the logic, an
80 ns run of kagero_top and the pump deck.
Fix (benches/loop.py): the secant and the gain runs are one search of ring runs in pairs at -+10 mV, the first
pair about the vco bench's 800 MHz point in that band, then one run more for each miss, mirroring a point
about the new V800 (2 runs at tt and ff_cold, 5 before); a ring run is kagero_osc alone with its band, msel,
pd and div_hold from sources (no logic, no reference), 30 ns, its frequency read from 12.5 ns after its swing
is up to the end (from its operating point it reads 0.11 MHz, 0.014 %, high over 8-15 ns and settles to the
logic run's 798.29-798.30 MHz after 19 ns: tt, vctrl 0.9932 V); the open run at V800 stops at 58 ns, past the
first feedback edge that can close; every deck's max step is 50 ps. tt, scratch runs of 14:17-14:51 UTC on
the same machine, load 8-9: with 25 ps the bench took 1380 CPU s (ring runs 19-22 s each, open run at V800
94 s, closed run 1128 s, pump deck 31 s) and gave v800_v 0.99626, kvco 520.33, code 11, pe0_ps 1993.2,
settle_ns 158.4, pe_late_ps 74.3, f_out_mhz 799.8, power_mw 6.629, agree_err_pct 7.26 (CI 08:22: 0.996,
517, 11, 1995, 158.4, 76.9, 799.794, 6.63); with 50 ps 1086 CPU s (ring runs 16-18 s, open run 79 s, closed
run 903 s, pump deck 30 s): v800_v 1.0026 (the ring's own frequency 0.4 % lower at the longer step, alike in
every run), kvco 521.04, code 11, pe0_ps 2004.8, settle_ns 158.4, pe_late_ps 72.0, f_out_mhz 799.86, power_mw
6.634, agree_err_pct 7.33.
The bench as committed (50 ps), scratch runs of 14:57-15:41 UTC, same machine, load 8-9: ff_cold 2196 CPU s,
43.7 min wall (ring runs 30-46 s, open run 163 s, closed run 1841 s, pump deck 39 s): v800_v 1.005, kvco
620.12, code 9, band 4, pe0_ps 1993.1, settle_ns 156.6, pe_late_ps 77.7, f_out_mhz 799.72, power_mw 7.268,
agree_err_pct 5.86 (before: V800 1.0002, Kvco 620.5 from that run's gain runs; band 4, code 9, settle_ns 155.5,
pe_late_ps 67.1, agree_err_pct 6.12 in CI 08:22); ss_hot 864 CPU s, 16.8 min (closed run 705 s): v800_v
0.81066, kvco 365.67, code 15, band 0, pe0_ps 1997.5, settle_ns 183.0, pe_late_ps 135.7, f_out_mhz 799.87,
power_mw 5.996, agree_err_pct 9.08 (CI 08:22: band 0, code 15, settle_ns 183.0, pe_late_ps 131.9,
agree_err_pct 8.45); tt (`make loop`) 1008 CPU s, 21.4 min, the figures of the 50 ps run above.
Open: the closed run is still 82-84 % of the bench, 705-1841 CPU s a corner here, against 2.5 min a corner
for the whole bench; ngspice 45 here has no option that cuts its Newton iterations without moving the
figures (device bypass moved pe_late by 500 ps, doc/notes/003). pe_late_ps moved +10.6 ps at ff_cold, +3.8 at
ss_hot and -4.9 at tt against CI 08:22; at tt -2.6 of it came with the ring runs and -2.3 with the step, and
the split at the other corners was not run.
