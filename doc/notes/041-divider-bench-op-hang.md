# 041 divider bench hangs in the operating point (ff_cold, m = 2)
Seen: divider bench, ff_cold, 2026-12-20: the runs for M = 4 and 5 passed, then the op of the M = 6 run
failed gmin and source stepping and sat in "Transient op" for over 14 minutes (killed). With KLU on,
the same happened at tt in the first run.
Cause: at DC the ring rests balanced (rp = rn), so div2's push-pull output and squaring inverters sit
mid-rail in their high-gain region and the TSPC and counter states have no defined value: Newton has
several near-solutions to wander between.
Fix: the bench holds div2's clock and flip-flop states (xd2.c1, xd2.q, xpc.ck, xpc.qd0..2) low with
.ic while the op is found; they are released at t = 0 and the first two fb periods are not checked.
The default sparse solver (no KLU) in this bench. Blocks unchanged. The op then converges at once
(scratch op deck, ff_cold, m = 2).
