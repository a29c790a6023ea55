# 023 pfd: pfd_wide stuck at 1 (clear pulse too short)
Seen: pfd bench, tt (2026-12-20): wide_at_0p3ns = 1, although the RC timer node never fell below 1.26 V.
Cause: the operating point left the seen latch at 1, and the clear pulse, NOR of ref delayed by 4 and
by 7 inverters, was 56 ps wide at half vdd: too short to flip the latch.
Fix: clear from ref delayed by 4 and 9 inverters (115 ps at half vdd); pfd_wide now 0 at 0.3 ns and 1 at
1 ns at tt (pfd bench, 2026-12-20).
