# 326 pfdcp: the dead zone of 2.31 ps at sf_cold is the transient's time-step error
Seen: pfdcp at sf_cold (run.sp of `signoff sim signoff/kagero.toml pfdcp --corner sf_cold --at vdd=1.71 --at
temp=-40 --samples 0 -j 1`, deck of 4735051, 2026-12-22 00:06 UTC) prints dead_zone_ps = 2.3149, the figure of
the README (CI 22:29, limit 5 ps). The same run.sp rerun with `ngspice -b` at trtol 1 and at reltol 1e-5
(00:14-00:20 UTC) prints 0.0000 and 0.0811. Its four charges at phi0 +5, +10, -5, -10 ps: 0.0803, 0.1469,
-0.0377, -0.1514 fC as committed, 0.0789, 0.1558, -0.0802, -0.1563 at trtol 1, 0.0788, 0.1577, -0.0772,
-0.1555 at reltol 1e-5: the -5 ps cycle alone is 0.042 fC off, and the left slope 0.0228 fC/ps against the
right's 0.0133. At tt the three decks print 0 (slopes 0.0153 and 0.0148 as committed, 0.0164-0.0166
converged). With trtol 14 the deck prints 5.2447 at tt and 5.8674 at sf_cold, past the row.
Cause: each of the four charges carries the 0.01-0.04 fC time-step error of a one-cycle transient (note 325),
and the dead zone is read from lines through two charges 5 ps apart, where 0.04 fC is 2-3 ps. The held
currents (icp8_fC_per_ps) are the same to five digits in all the decks.
Fix: none in this work (note 325); the figure is good to a few ps only; converged, the dead zone is 0 to
0.08 ps at tt and sf_cold.
