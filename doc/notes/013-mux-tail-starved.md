# 013 the mux tail was starved by a low steering common mode
Seen: ring quick test, tt, 2026-12-20: mux tail node at 0.03-0.08 V (nfet L=0.5 tail in deep triode)
with ap/an at 0.69-0.82 V and a W=4 L=0.5 lvt steering pair (Vgs ~0.74 V at 80 uA with body bias).
Cause: follower-shifted outputs of the first c2d sat too low for a small steering pair.
Fix: steering pair lvt W=16 L=0.5 (Vov ~0.13 V) and, in the rebuilt c2d (note 010), replica diodes on a
common source lifted to 0.24 V by a res_high_po: the mux tail node now sits at ~0.3 V (tt).
