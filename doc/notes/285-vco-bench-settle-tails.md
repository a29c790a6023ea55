# 285 vco bench: a vctrl step settles with two tails; the 4-period windows cost half the run
Seen: vco bench, tt, band 0 and band 15 (scratch transients of 2026-12-21, each step 4 ns + 14 periods,
every period timed): after a 1/16 vdd step of vctrl the period settles with a fast tail at j = 1, 7, 8
(band 0: -2.7 % at 2.1 ns, -0.13 % at 4.5 ns, j = 1) and a slow one of ~6 ns at j = 5..8 (band 0, j = 8:
-0.26 % at 4.0 ns, -0.12 % at 6.2 ns, -0.04 % at 10.7 ns) and, of the other sign, at j = 2, 3 (+0.08 % at
3 ns, +0.03 % at 9 ns); j = 0, from the operating point, is flat (+-0.003 %) from the first period after
the start. The deck's 4-period windows after the settle of note 014 read band 0, j = 8 0.19 % low against
the settled period; the time step (55 steps a cycle at j = 8) reads another 0.12 % low (kept). Windows
and their guards were 65 % of the run's 2875 ns of transient (signoff sim vco, tt: 271 s of CPU).
Cause: c2d: the ap/an filter at the low-current ends (note 014) and the tails' gate node (2.4 pF on the
local diode, note 246), which vctrl's step kicks through the pair's tails.
Fix: the bench times one period (crossings 1 to 3 of v(rp) - v(rn), a window of 1.5 periods with its
guard) after a settle of 2.5 ns + 1.5 pb, 1.5 ns more at j = 1 and j = 6..8, and j = 0 after 1 ns + 1.5 pb:
1631 ns of transient and ~63 thousand time points in place of ~109 thousand. signoff sim vco, tt, ff_cold
and ss_hot (2026-12-21, 14:25-14:45 UTC): every point within 0.07 % of the former deck's, f_high_mhz
within 0.03 %, the overlaps within 0.16 points, band_step_min_pct within 0.005 points; CPU 188, 219 and
156 s against 271, 327 and 239 s (two runs at once, loaded machine); the two decks side by side at tt,
146 s against 238 s. The settle, not the window, is now most of the run: the deck is about 1.6 times
cheaper, not more, at its former accuracy.
