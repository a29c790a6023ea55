# 302 pfdcp at ff_cold: the transient fallback dropped the detector's held seen latch
Seen: note 276. The deck of 97a682d at ff_cold (`signoff sim ... pfdcp --corner ff_cold --at vdd=1.89 --at
temp=-40`, 2026-12-21 21:08 UTC): four operating points failed gmin and source stepping and ended in
ngspice's transient fallback, the two of code 8 and the two of code 15 at 0.75 vdd; the two of code 8 came
with pfd_wide's seen latch at 1.89 V (xp.seen, held at 0 by the deck's .ic in every other point, note 265),
and those of code 15 with the preset buffer's off node xcp.g2 0.46 V from its dc value.
Cause: the transient fallback is not a dc solution and did not keep the .ic node at its value, so those two
points measured the first cycle with seen = 1, the state note 265 removed.
Fix: the start of note 300: every ff_cold operating point converges by Newton or gmin stepping (no source
stepping, no fallback). phi0 at code 8, 0.75 vdd 21.99 -> 22.61 ps and at code 15, 0.75 vdd 23.37 -> 23.345
ps, the values of the deck of 529939e (note 276); the other 13 points within 0.02 ps; spe_max_ps 24.65 and
dead_zone_ps 0 unchanged (same runs as note 300, 21:09-21:10 UTC).
