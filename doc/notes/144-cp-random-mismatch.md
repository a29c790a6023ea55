# 144 pump: up and down currents part by up to 15 % under mismatch
Seen: pfdcp bench, tt, 30 mismatch samples (signoff sim --samples 30, 2026-12-21): mismatch_max_pct runs
0.74-14.9 (median about 5) against the 3 % target; the corners without mismatch give 0.66-1.57.
Cause: with no replica loop, up and down match only through mirrors: the up unit group of each bit, and
the cascoded copy of Iref into the down reference and the down unit group, four independent draws (the
kit draws one mismatch for an instance whatever its m). The units run at Vov ~ 0.15 V (gm/I ~ 13 /V) in
8 um2 (pfet) and 4 um2 (nfet), about 3 % of current each.
Fix: not made. Four times the unit area at the same W/L (pfet W=16 L=2, nfet W=4 L=4) would halve it; it
quadruples the gate load on pr (about 3 pF more, an estimate), so the reference op-amp's compensation has to be redone
with it. The static phase error under the same samples is 22.0-90.6 ps against the 100 ps limit.
