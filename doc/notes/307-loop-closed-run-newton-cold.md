# 307 at -40 C a third of the closed run's Newton iterations go to steps that fail
Seen: the closed run of the base ff_cold run (its loop.sp, `ngspice -b` with `rusage all`, 0-300 ns,
2026-12-21 19:55 UTC): 121,592 iterations over 10,292 accepted and 2,360 rejected steps, 9.6 a step, against
52,354 over 8,229 and 2,036 at tt (5.1 a step, 19:42 UTC). Paused after every step (`stop when`, counts from
`rusage`), 28.5-32 ns: 5 steps took about 108 iterations each, 540 of the 1,480; the ring run alone
(ring_4_0.sp, kagero_osc), 15-30 ns: 29 such steps, 3,200 of 6,893 iterations; tt, the same window: none. Each
comes at an edge of the output buffer, div2 or pcount: a step of 28-50 ps across it fails the truncation test,
the 3-6 ps step that follows fails Newton, an eighth of that converges. Four kit inverters in a chain into
100 fF do the same once a cycle at 800 MHz at ff, -40 C (6.1 iterations a step), not at 27 C (3.9) or at tt
(3.7).
Cause: ngspice holds a step's Newton to 100 iterations whatever itl4 is (itl4 = 4 and 30 gave the counts of
10), so a failing step costs about 100. Why the 3-6 ps step fails where a longer and a shorter one converge is
not traced: copies of the kit's fets with rbodymod 0, xpart 0.5 or capmod 0 cut the inverters' count by
5-10 %, gmin 1e-10 and cshunt 1e-17 the ring run's not at all, and Sparse fails as KLU does.
Where the rest of a step goes (tt, 0-300 ns): device load 78 % of the transient's time, factor 9 %, solve 3 %,
truncation 2 %; the bridges and d_cosim 0.2 % of perf's samples; the reference's PWL corners add no points
(0.4 ns after each holds the run's mean density); a fifth of the steps fail the truncation test; tstep (5 ps)
sets only the first step.
Tried (the closed run, 0-300 ns, iterations against the base; reltol 1.001e-3 and 0.999e-3 give the counts'
spread, +0.3 and +0.7 % at ff_cold; 19:42-21:05 UTC): chgtol 1e-13 -21 % at tt, +4.5 % at ff_cold; xtrtol 5
+13 % and -13 %; both -12 % and +6 %; xtrtol 4 with chgtol 1e-13 -3 % at ff_cold; vntol 1e-4 -3 % at tt;
abstol 1e-10 or 1e-8 under 1 %; xmu 0.45 +1 % and +5 %. The ring run at ff_cold, 30 ns (its frequency against
794.08 MHz, iterations against 10,978): max step 25 ps +0.36 % (-15 %), 12.5 ps +0.45 % (-15 %), gear -0.59 %
(-15 %), xmu 0.45 +0.85 %, trtol 5 +0.03 % (-14 %), chgtol 1e-13 -0.05 % (+10 %). The step, gear and xmu move
V800 by 5-11 mV at ff_cold, beyond its 2 mV. The pair by temperature (xtrtol 5 below 0 C, chgtol 1e-13 above,
in the runs of kagero_top only; the open and closed runs pausing alike, doc/notes/305), `signoff sim ... loop
-j 1`, 21:08-21:21 UTC: tt pe0_ps 1994.0 (2004.8), pe_late_ps 80.1 (72.0), settle_ns 158.4, f_out_mhz 799.79
(799.863), power_mw 6.632 (6.634), agree_err_pct 7.32 (7.33), 17,433 closed-run points (21,775); ff_cold
settle_ns 396.5 (156.6), pe0_ps 1980.1 (1993.1), pe_late_ps 74.3 (77.7), f_out_mhz 799.82 (799.719), power_mw
7.257 (7.268), agree_err_pct 6.71 (5.86), 28,558 points (27,241); V800, Kvco, code and band as before.
Fix: none; the closed run stays as it was: every option that saves iterations at one corner costs them at the
other, and each moves pe0, pe_late_ps, agree_err_pct or settle_ns at ff_cold beyond the accuracy, as any
change of numerics does (doc/notes/306).
Open: with the figures' spread taken as their accuracy, xtrtol 5 at -40 C and chgtol 1e-13 above would cut the
closed run's iterations by 13 % at ff_cold and 21 % at tt; the failing steps themselves (a third at -40 C)
need the cause above traced. (Traced in note 335: the step that fails Newton is the 28-50 ps one, an nfet
cycling at the foot of a falling edge from a limit three points old; the 3-6 ps step is its retry. No option
removes it within the accuracy.)
