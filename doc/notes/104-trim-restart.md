# 104 A second ratio write during the trim law kept the first ratio's code
Seen: logic bench, ratio_in_band_twice on the tt table with bands widened to f75 / f25 = 1.38: RATIO written for N = 14 and, 5 cycles later, back to N = 12: code 4 where the law gives 5 for N = 12 (run of 2026-12-21, on the trim law as first written).
Cause: kagero_trim took a start only when idle; the second write's start came while the first computation ran, was dropped, and the sequencer took the first computation's code for the second ratio.
Fix: a start restarts the computation with the present inputs in any state; the case gives code 5 and tap 7, the law's (run of 2026-12-21).
