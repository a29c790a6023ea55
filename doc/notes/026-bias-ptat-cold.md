# 026 bias: unit current 22 % low at sf_cold and fs_cold
Seen: bias bench (2026-12-20): i_diode_n_ua = 10.06 (tt), 9.95 (ss_hot), 10.00 (ff_cold), 7.78 (sf_cold),
7.93 (fs_cold); a dc temperature sweep at tt gave 8.0 uA at -40 C and 12.0 uA at 105 C (first Rs).
Cause: the beta multiplier's pair runs in moderate inversion (Vgs 0.84 V at 10 uA), so its current
leans PTAT; at ff_cold the low resistor corner hides it, at sf_cold and fs_cold (nominal R) it shows.
Tried: a resistor from the core's nfet gate to vss (a CTAT share) in a scratch copy: it gave a second
operating point at 105 C (20-25 uA against 5 uA), so it was dropped.
Fix: none in the core; consumers must hold their function from 0.78x to 1.0x (nbias and pbias move
together). Pending until the ring and divider benches run at the cold corners.
