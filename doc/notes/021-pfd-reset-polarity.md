# 021 pfd: reset held high at rest
Seen: pfd bench, tt, first cut (2026-12-20): both flip-flops held in reset from the operating point on; the
transient then failed with "timestep too small".
Cause: NAND followed by four inverters gives NAND, not AND: rst was 1 with both outputs low.
Fix: NAND and one driver inverter (odd count); the reset pulse came out at 195 ps (pfd bench, tt, 2026-12-20).
