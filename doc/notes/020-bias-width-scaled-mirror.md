# 020 bias: a mirror scaled by W, not m, carried 2.25x instead of 2x
Seen: bias bench, tt, first cut (2026-12-20): the pbias diodes carried 11.9 uA a unit against 10.6 uA on nbias,
with the same core; the nfet W=4 L=1 mirror of the W=2 L=1 core diode gave 2.25x its current.
Cause: sky130's narrow-width threshold shift: W=2 and W=4 devices at the same Vgs do not scale by W.
Fix: every mirror ratio is m copies of the core's own device (W=2 L=1 m=2, W=4 L=1 m=4); nbias and
pbias units now agree within 1.2 % (10.40 / 10.28 uA at their diode voltages, bias bench, tt, 2026-12-20).
