# 014 vco bench read band 0 at j = 1 low by 0.7 % (settle too short)
Seen: vco bench, tt, 2026-12-20: with a settle of 0.4 ns + 1.5 periods after each vctrl step, f_b0_j1 read
830.9 MHz against 836.6 MHz with 0.5 ns + 2 periods (f_b0_j8 -0.14 %); every other point agreed within 0.03 %.
Cause: where c2d's branch current is least (j = 1, and the other side at j = 8) its pfet and replica diodes
(1/gm ~ 5-7 kOhm) and the 100 fF ap/an filter settle with tau ~ 1 ns, not within the first band-0 periods.
Fix: settle 2.5 ns + 1.5 periods in every step (the window grows by 2.1 ns); the time constant is
irrelevant to the loop (pole ~ 0.2-0.5 GHz against a 2.5 MHz bandwidth), so the block is unchanged.
