# 120 model bench misread the ring's gain at the middle-half edges (7-point table)
Seen: model bench, ff_cold, with the ring's table at 7 control points (0.25, 0.375, 0.4375, 0.5, 0.5625,
0.625, 0.75 VDD): peak_max_db = 2.184, bw_min_mhz = 1.256, both at a lock point on v25 (scratch run of
benches/model.py through build/tools/scratch_cmd.sh, 2026-12-21 00:50 UTC).
Cause: Kvco at v25 is the slope of 1/f interpolated across the points about it, and with no point between
0.25 and 0.375 VDD it leaned on the segment below v25, where the c2d flattens (at ff_cold band 4's
d(1/f)/dvctrl is 0.52 ns/V there against 0.73 ns/V just above v25). The loop locked at v25 was modelled
with 0.86 of its gain (crossover 0.83 against 0.96 MHz in the worst case).
Fix: the table holds all 9 points of the vco bench (j = 0..8, 0.0625 VDD apart); at ff_cold
peak_max_db = 1.973, bw_min_mhz = 1.416 (scratch run, 2026-12-21 00:55 UTC). The ring deck takes about
60 s instead of 44 s at tt.
