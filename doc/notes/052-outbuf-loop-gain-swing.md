# 052 the duty loop rang at fs_cold: the ring's swing is 0.25 V there, not 0.45 V
Seen: duty bench on the real ring, fs_cold, 2026-12-20: duty_800_pct = 51.59 %; per cycle the duty swung
46 -> 53 % with a ~30 ns period while the ring's own differential duty was 50.00 % (1250.4 ps periods).
sf_cold read 50.69 %.
Cause: at fs_cold in band 1 rp/rn swing 1.42-1.67 V (0.25 V, against the 0.45 V of the interface), so
the edges at g1 are half as steep and the loop gain (~1/slope) near doubled: with Rb = 100 kOhm and an
LPF of 150 ns the crossover reached the g1 pole (Rb x ~40 fF ~ 4 ns).
Fix: Rb 100 -> 50 kOhm (half the gain, g1 pole at ~2 ns) and LPF 150 -> 230 ns; fs_cold settles with
one 0.7 % overshoot by 45 ns; all five corners 50.06-50.19 % (duty bench, real ring, 2026-12-20).
The bench's measuring window moved from 50 ns to 100 ns (tau ~ 30 ns at tt).
