# 325 pfdcp: the 10 ns transients cannot get cheaper within 0.01-0.04 ps of the deck before
Seen: pfdcp deck of 4735051, each corner's run.sp from `signoff sim` rerun with `ngspice -b` and `rusage`
after every tran (2026-12-22, 00:03-00:26 UTC): of a corner run's Newton iterations the 34 transients took tt
21.1k of 26.9k (17.0 of 23.1 s of analysis), sf_cold 22.3k of 50.0k, ff_cold 21.4k of 51.0k; the rest are the
operating points (at sf_cold and ff_cold every one by gmin stepping, 730-1017 and 535-1457 iterations). A
10 ns transient is 130-160 time points and 500-650 iterations; a quarter of its points are rejected, all by
the truncation test (itl4 = 40 left every count and figure equal). By stop points at tt (code 4 and 15):
before the edges (0-1.9 ns) 4 % of the iterations, clock drivers and input buffers (1.9-2.2 ns) 25 %,
flip-flops to up and dn (2.2-2.45 ns) 27 %, pulse and reset (2.45-2.8 ns) 33 %, the tail to 10 ns 10 %. The
charge still moves after 3 ns: up to 7e-4 fC after 5 ns at tt (code 15, 0.625 vdd; 0.023 ps) and 3.2e-4 fC
after 5 ns at code 4 (sf_cold, 0.25 vdd; 0.05 ps), so the tail stays.
Cause: the steps through the edges are set by the truncation test on device charges below chgtol, held to
reltol x chgtol / step, and a cycle's charge is the small difference of about 1.3 fC flowing each way in
200 ps: its time-step error is 0.01-0.04 fC, 1-5 ps of phi0 at code 4. trtol 7.05 in place of 7 moved phi0 at
code 4, 0.25 vdd by 1.8 ps at tt and 5.0 ps at sf_cold, and at code 15, 0.75 vdd by 0.37 and 0.35 ps; trtol
6.6 to 7.4 spread code 4, 0.25 vdd over 4.2 ps at tt. Against two converged decks (trtol 1; reltol 1e-5;
within 0.11 ps of each other at tt, 0.36 at sf_cold) the deck's phi0 is off by up to 0.65 / 2.92 / 0.79 ps at
codes 4 / 8 / 15 at tt and 4.00 / 4.80 / 2.63 ps at sf_cold; spe_max_ps by 0.64 ps at tt (32.455 against
33.091) and 0.07 at sf_cold; dead_zone_ps at sf_cold, note 326. Any change of the edges' steps moves phi0 by
tens of times the 0.01-0.04 ps of note 303. Changes below the step control left every figure equal: a node
added, two lines swapped, the meter's Rq at 1e5 or 1e6, both edges 1 ps later.
Tried and left (tt, eight transients at codes 4, 8, 15 unless named; point counts of those eight, 1115
before):
- tmax 2n: 1095 points (2 %), phi0 within 0.004 ps. vntol 1e-5: 2 % fewer iterations, within 0.0012 ps, and it
  changes every operating point's convergence test. Both too small to show in CPU time.
- Edges at 0.3 ns, end at 8.3 ns (the same 8 ns after them): 1099 points; code 4, 0.25 vdd at -60 ps moved
  0.018 fC (phi0 1.4 ps): its steps before the fb edge differ.
- trtol 14: 851 points; every figure of a whole deck off the converged one by up to 3.7 ps at tt and 9.4 at
  sf_cold, dead_zone_ps 5.24 (tt) and 5.87 (sf_cold) against its 5 ps row. chgtol 1e-13: 518 points, phi0
  10.8 ps off at code 4. chgtol 1e-15 with trtol 70, chgtol 1e-16 with trtol 700, reltol 1e-3 with chgtol
  1e-15: 785, 467, 785 points, up to 13.6, 50.6, 13.6 ps off. Gear: 1508 points, 2.6 ps off.
- bypass=1: the charges wrong (code 4, 0.25 vdd: -7.96 fC against 0.227). The meter taken out and the charge
  read as integ(i(Vm)): the same steps (the meter limits none), the same charge to 1e-8 fC in one run.
Fix: none; benches/pfdcp.sp is as before.
Open: the accuracy of note 303 is below the transient's own error; a cheaper transient needs another measure,
such as a converged deck with the present deck's error as the tolerance, and a more accurate one costs about
twice as much (trtol 1: 2204 points). The operating point of a point's second transient, and of the dead
zone's four, is its first's: 19 of 34 a corner run, about 30 % of the iterations at sf_cold; ngspice 45 solves
each again, and a tran cannot start from a given state without .ic on every node. At sf_cold the 100 Newton
iterations before each gmin stepping fail every time (five points tried at itl1 = 400 too) and are about 12 %
of an operating point; a lower itl1 leaves a run's figures equal only where no Newton that converges needs
more.
Run: `signoff sim signoff/kagero.toml pfdcp --corner C --samples 0 -j 1` on a clone of 4735051, with `--at
vdd=V --at temp=T` but for tt: tt with its 1.71 V, 105 C variant 67.7 CPU s (00:01 UTC), sf_cold 51.4 (00:06),
ff_cold 131.2 and ff at 1.71 V, 105 C 96.6 side by side (00:20); the figures as in the README (CI 22:29). The
scratch decks are those run.sp files with the control section cut to the points named, 00:04-00:30 UTC.
