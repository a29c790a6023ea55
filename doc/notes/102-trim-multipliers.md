# 102 The trim law took six multipliers
Seen: make synth-logic (yosys generic synthesis, no library): 9013 cells, most of them kagero_trim's products at the divider's 44-bit width (run of 2026-12-21).
Cause: each product of the law (K N, c25 c75, ct^2, Delta ct^2, X) and of the tap (c75 (ct - c25), ct Delta) had a multiplier of its own, evaluated in two cycles.
Fix: one 20 x 10 multiplier stepped over the eight products, one a cycle (CALC takes about 24 cycles, 0.5 us, inside the cold start's 8.7-9.0 us); 7208 cells (5287 with abc), the trim law's cases unchanged (run of 2026-12-21).
