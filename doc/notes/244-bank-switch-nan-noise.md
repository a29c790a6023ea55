# 244 an on band-bank switch of W=8 gives NaN noise at ff_cold
Seen: jitter bench at ff_cold (band 4, scratch run of 2026-12-21), after the bank went to 2x: the ring's
L(f) and jitter read nan; every on XS2 (nfet_01v8 W=8 L=0.15, drain only on its capacitor, Vds = 0) gave
-nan in its thermal noise (.id) in the snapshot .noise runs. The same deck with XS2 as W=4 m=2 gave a
number.
Cause: the kit's model at Vds = 0 and ff_cold for that width; W=4 switches (on in the earlier ff_cold
runs) never met it.
Fix: the bank's switches are W=2 and W=4 units, W=4 m=2 and m=4 for bits 2 and 3: all four on gave finite
noise at all five corners (snapshot deck, scratch of 2026-12-21).
