# 006 the whole loop has no operating point at ff_cold
Seen: loop bench, ff_cold, 2026-12-20: the first gain pre-run of kagero_top (detector and pump in) failed
dynamic gmin stepping, true gmin stepping and source stepping, then sat in ngspice's transient operating
point for 34 minutes; the same deck at tt, and kagero_osc alone at ff_cold, converged by gmin stepping.
Cause: nodes with no DC path while their switches are off: the internal nodes of the pump's 17-tap
transmission-gate tree (preset off) and the feedback counter's dynamic nodes; with the fast, cold devices'
low leakage the matrix was near singular at every gmin step.
Fix: `.options rshunt=1e12` in the loop decks (1 TOhm from every node to ground, 1 pA at 1 V, far below the
1 nA leakage limit of the pump): the same deck then converged by source stepping in seconds. The blocks
are unchanged (benches/loop.py).
