# 073 pfd + cp: static phase error 32 ps at tt with the real pfd (4 ps with ideal pulses)
Seen: pfdcp bench on the real pfd (2026-12-20): zero net charge at +32 ps (code 8, v50, tt) against
-3.9 ps with the ideal-pulse stand-in; spe_max_ps 37.2 (tt), 54.2 (ss_hot), 52.5 (sf_cold), 34.1 (ff_cold).
At +32 ps the pfd's up is 32 ps wider than dn (232 and 199 ps at vdd/2): its pulses match, and at equal
widths the pump delivers -0.97 fC (code 8; -0.55 fC at code 4, -1.49 fC at code 15, v50).
Cause: the pump's switching charge depends on its drive; the pfd's edges (20-80 % rise: up 30 ps, upb 37 ps,
dn 30 ps, dnb 37 ps; up overshoots to 1.88 V) are not the stand-in's (18 ps, exactly complementary).
Which switch carries the excess charge was not traced.
Fix: not made: every row passes (limit 100 ps), but the budget for injection and
feedthrough (10 ps) is spent three times over. Pending for the pump: measure the up and down paths'
charge apart (split vctrl at the two enable gates in a scratch copy), then match the out-switches' drive.
