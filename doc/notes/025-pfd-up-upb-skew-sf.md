# 025 pfd: up/upb crossing skew 10 ps at sf_cold
Seen: pfd bench (2026-12-20), |up - upb| at vdd/2: 1.3 ps (tt), 3.0 (ff_cold), 4.0 (ss_hot), 10.5 ps (sf_cold).
Cause: up comes through two inverters, upb through an always-on pass gate and one inverter; the pass
gate pulls low mostly through its nfet, so with slow nfets and fast pfets the two paths part.
Tried: pass gate 2x nfet, 2x pfet, a 2x first inverter, a keeper on the middle nodes, a keeper at
half the driver strength (quick decks, tt and sf_cold): none below 5 ps at sf_cold without moving tt.
Fix: not made; pending. Next: a split whose two paths are the same gates (e.g. a differential latch
stage driven from q and from a matched complement), judged by the pump's glitch on the pfdcp bench.
