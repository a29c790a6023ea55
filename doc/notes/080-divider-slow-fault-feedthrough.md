# 080 divider_slow fault first cut also failed at low speed (TSPC clock feedthrough)
Seen: pcount alone on an ideal c2 (scratch sweep, M = 4..8, 2026-12-20): with the
flip-flops' evaluating stacks made long (XT5 XT6 XT8 XT9 W=1 L=1.0, or XT8 XT9 W=0.42 L=8) the counter
miscounted at c2 = 0.1 GHz too (tt, ff_cold); XT8 XT9 W=1 L=10 drove the dynamic q nodes to -0.6 V and
+2.5 V at each ck edge. A fault that fails at every speed is not the case R12 asks the bench to catch.
Cause: a long clocked device carries tens of fF of gate (W=1 L=10: ~80 fF) against ~3 fF of dynamic node,
so ck's edges kick q (feedthrough); a slow stage-2 evaluation also loses the race against db's change
after the edge (hold). Neither depends on the clock rate.
Fix: the fault slows the static next-state logic instead (every pc_aoi22 device L=1.0): a pure setup
path. Divides right at c2 <= 0.3 GHz (tt, ff_cold) and <= 0.2 GHz (ss_hot), fails at >= 0.5 / 0.3 GHz;
divider bench div_errors 45 at tt, ss_hot, ff_cold, fs_cold and 44 at sf_cold (2026-12-20).
