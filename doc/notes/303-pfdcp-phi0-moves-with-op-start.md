# 303 pfdcp: a point's phi0 moves by up to 0.04 ps with the operating point's start
Seen: pfdcp at ss_hot, the start of note 300 written with four digits and without the resistors' inner nodes
(scratch run, 2026-12-21 21:03 UTC): code 4 at 0.375 and 0.5 vdd gave phi0 6.856 and 22.839 ps against 6.897
and 22.881 with the committed start and the deck before (q0 -0.04347 fC against -0.04373); a start with the
tap tree and the enables as solved moved tt's spe_max_ps by 0.018 ps; with the committed start the tt
samples' points moved by up to 0.028 ps (note 300).
Cause: both operating points pass the convergence test; they differ by 10-20 uV, in nodes held only by
leakage (the off bits' sink nodes xcp.sn0..sn3, the off preset buffer's xcp.f1, f2, tnp), and the first
cycle's charge follows them by 2-3e-4 fC, 0.04 ps at code 4's 0.0063 fC/ps. The deck before carries the same
spread: its value is wherever its gmin stepping stopped.
Fix: none in the bench; of the four starts tried, the committed one kept every point within 0.03 ps of the
deck before at every corner and sample run. A change of the operating point's method or start is judged
against about 0.04 ps of phi0 at code 4 (0.02 at code 8, 0.01 at code 15), not to the last digit.
