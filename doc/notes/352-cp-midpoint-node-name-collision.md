# 352 the pump's first 33-tap tree pulled t0 down by 19.7 mV
Seen: a dc deck of bias, cp and lpf with the preset buffer on (scratch, 2026-12-23 00:1x UTC): t0 at 19.7 mV
below 0.375 VDD at tt, and 6 uA more drawn from the ladder than its own current.
Cause: the first level of the new tree named its 16 outputs h0..h15 inside cp, where the vc_hi window
comparator already uses h1, h2 and h3; three mux outputs were tied to the comparator's load and gain
nodes, which then loaded the ladder through the tree.
Fix: the first level's outputs are e0..e15; t0 and t16 now move 0.087-0.093 mV towards t8 over the five
corners, the divider load alone, and every odd tap lies within 3.5 uV of its two taps' average.
