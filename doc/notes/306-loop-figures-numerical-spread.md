# 306 the loop's phase figures move more than the bench's accuracy under any change of numerics
Seen: the loop bench of 97a682d with reltol 1.001e-3 in place of 1e-3 in the runs of kagero_top only (the ring
runs, hence V800, Kvco, code and band, unchanged), run as signoff runs it on the base run's header, tt,
2026-12-21 21:17-21:22 UTC: pe0_ps 1984.1 against 2004.8, agree_err_pct 7.90 against 7.33, f_out_mhz 799.947
against 799.863, pe_late_ps 71.8 against 72.0, settle_ns 158.4 as before (base: `signoff sim ... loop --corner
tt -j 1`, 19:29 UTC). A change of 0.1 % in one tolerance moves pe0 by 20.7 ps and agree_err_pct by
0.57 points, beyond the accuracy asked of a change to the bench (5 ps and 0.5 points). The same change at
ff_cold (21:35-21:48 UTC): pe0_ps 1999.3 against 1993.1, pe_late_ps 64.2 against 77.7, agree_err_pct 5.99
against 5.86, f_out_mhz 799.740 against 799.719, power_mw 7.269 against 7.268, settle_ns 156.6 as before:
there the late phase error moves by 13.5 ps (the base run's at 19:29 UTC). At ff_cold the tolerances of
doc/notes/307 (signoff sim, 21:08-21:21 UTC) moved settle_ns from 156.6 to 396.5: the lock's tail lies at -200
to -250 ps for 200 ns there (-234.7 ps at 356.6 ns in the base run, -250.1 ps at 376.5 ns in that one), at the
edge of the 250 ps band.
Cause: the ring's phase error at the 50 ps step (0.4 % of its frequency, doc/notes/270) depends on where the
steps fall. The open run and the closed run part at 28-29 ns (the last preamble pulse falls there in the
closed run, at 35 ns in the open run) and their feedback edges at 38-40 ns differ by the difference of two
such errors over 10 ns, which pe0 - 2 ns carries; after the closing edge the transient's phase error carries
the same 10-20 ps, which agree_err_pct reads at 2 ns full scale, and at ff_cold the locked loop's slow tail
(still -40 to -75 ps over 0.7-0.8 us) carries it into pe_late_ps. Any change to the numerics of the runs of
kagero_top, however small, draws another sample of that spread.
Fix: none in this bench: a change to the runs of kagero_top can be held to the accuracy only when it leaves
every step as it was (doc/notes/305). Measuring pe0 and agree_err_pct to 5 ps and 0.5 points needs either a
step at which the ring's phase error is far below 5 ps over 10 ns, or the spread itself measured (a few runs
with null changes, as above) and taken as the figures' accuracy; settle_ns at ff_cold needs the tail's margin.
