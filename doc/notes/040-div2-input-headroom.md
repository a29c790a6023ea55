# 040 div2's input stage stalls at ss_hot and fs_cold (headroom at the ring's common mode)
Seen: div2 scratch benches (ideal differential source with the ring's levels, 2026-12-20). First cut, a
mirror-loaded nfet pair on nfet_01v8 followers: at ss_hot o1 sat between 0.92 and 1.28 V and c2 stood
still at 1.3 GHz. With lvt followers it divided at 1.3 GHz everywhere but at fs_cold stopped above
0.4 GHz (o1 0.82-1.11 V); the DC sweep showed the pair's tail node at 0.00-0.2 V at every corner.
Cause: the followers shift 0.75-1.0 V (body effect at a 0.7-1 V source; Vth of nfet_01v8 ~0.7 V,
lvt ~0.55 V), so the pair's gates sat at 0.5-0.85 V and its tail source fell into triode; a mirror-loaded
pair's output can't go below that tail node either. A push-pull output with nfet_01v8 pfet diodes
(Vsg ~0.9-1.1 V) put the pair's drains below its tail at sf_cold (o1 0.13-1.57 V in DC).
Fix: no followers; the lvt pair takes rp/rn straight (tail node ~0.6-1.0 V) into pfet_01v8_lvt diode
loads (L 0.35, Vsg ~0.5-0.7 V), whose mirrors push and pull o1 rail to rail (one side turned down by an
nfet mirror). DC: o1 reaches within 0.2 V of both rails at all five corners; div2 divides 0.4-3.2 GHz
at all five corners (scratch sweep, 2026-12-20); Cin 2.8 fF a side (small signal, tt).
