# 331 the tolerances of note 307 by temperature move the loop's figures past their spread
Seen: the copy of benches/loop.py of doc/notes/330 with, in the runs of kagero_top only, xtrtol 5 below 0 C
and chgtol 1e-13 (xtrtol 7) above, run by hand on the base runs' headers (tt 00:34-00:43 UTC, ff_cold
00:34-00:52 UTC, 2026-12-22, side by side). Against the ranges of note 330:
- tt, chgtol 1e-13: closed run 108,806 Newton iterations over 17,426 points, 1,402 rejected (base 138,845
  over 21,775, 5,375; -21.6 % iterations). pe0_ps 1994.0, settle_ns 158.4, pe_late_ps 73.8, f_out_mhz 799.802,
  power_mw 6.633, agree_err_pct 7.37: inside. ref_delay_ps 85.7 (86.1 in all six), ref_rise_ps 85.6
  (81.6-83.8), t_rst_ps 192.8 (189.8-191.3): outside.
- ff_cold, xtrtol 5: 278,165 iterations over 28,597 points, 8,429 rejected (321,971-323,524 over about 27,250;
  -14 %). pe0_ps 1996.5 inside; settle_ns 356.5 (156.5-156.6), pe_late_ps 78.8 (64.2-77.7), power_mw 7.260
  (7.267-7.269), agree_err_pct 7.31 (5.86-6.78), f_out_mhz 799.718 (799.719-799.815), ref_delay_ps 71.9
  (72.3), ref_rise_ps 69.1 (72.7-75.1), t_rst_ps 141.0 (141.4-142.4): outside.
Milder settings, one run each, the same way: tt with chgtol 3e-14 (00:52-00:59 UTC): 122,399 iterations
(-12 %), pe_late_ps 64.8, power_mw 6.624, agree_err_pct 6.45, t_rst_ps 194.1, ref_delay_ps 85.7 outside;
ff_cold with xtrtol 6 (00:59-01:11 UTC): 297,717 (-8 %), pe0_ps 1964.1, power_mw 7.266, ref_delay_ps 70.8,
ref_rise_ps 69.2 outside, pe_late_ps 74.5, settle_ns 156.6, agree_err_pct 6.50 inside.
Cause: these options change the truncation test itself, where a change of reltol by 0.1 % leaves the step
control as it was and moves only where the steps fall. ngspice's truncation tolerance for a capacitor is
reltol max(|q|, chgtol) / h at least: chgtol 1e-13 raises that floor from 10 fC to 100 fC, up to ten times
looser at every node holding less: in 600-800 ns the reference's edge at ref_clk is crossed in one 40 ps step
in place of 16-27 ps steps (tt), so every figure read off an edge or a short pulse (the reference driver's delay and rise, the detector's reset pulse) moves by 0.4-2 ps at once. xtrtol 5
tightens the test (5 % more points at ff_cold) and saves the steps whose Newton fails (doc/notes/335), and
moves the power average, agree_err_pct and the late tail; at ff_cold the lock's tail lies at -200 to -250 ps
for 200 ns (note 306), so settle_ns there jumps by 200 ns with any such change. The reltol nulls do not
sample this part of the bench's error: it is a bias of the step, not a scatter.
Fix: none; the runs of kagero_top keep xtrtol 7 and the default chgtol at every temperature. A change of the
step control needs its own accuracy: a reference run at a finer step (a second setting of the tolerances, not
another reltol) to show which of the two settings the figures follow.
Run: as above. Of the rows' figures, the pair kept settle_ns, power_mw and pe_late_ps inside at tt and moved
pe_late_ps outside at ff_cold (78.8 against 77.7 at most); chgtol 3e-14 moved pe_late_ps and power_mw outside
at tt; xtrtol 6 kept pe_late_ps inside at ff_cold. benches/loop.py keeps its tolerances.
