# 143 pump: static phase error grows toward the ends of the control range
Seen: pfdcp bench, signoff sim, 2026-12-21: spe_max_ps = 33.2 (tt), 59.7 (ss_hot), 27.1 (ff_cold),
52.5 (sf_cold), 33.2 (fs_cold); the zero crossing moves from -33 ps (code 4, 0.25 vdd) to +30 ps (code 4,
0.75 vdd) at tt and from -57 to +60 ps at ss_hot, and sits at +14..+27 ps at 0.5 vdd (codes 4-15, five
corners).
Cause: two. The follower that holds d at vctrl has a systematic offset of +13 to -9 mV from 0.25 to
0.75 vdd (tt, ss_hot) (each input pair runs out of headroom at its end of the range; longer channels did not lower it,
scratch decks 2026-12-21), and ps and ns (~30 fF) jump by that offset at every pulse: about 0.3 fC, most
at code 4. The constant +14..+27 ps at mid-range comes from the detector's real edges: with ideal
complementary pulses the same pump delivers +0.04 fC at zero phase (ss_hot, code 15, 0.8 V, a first sizing of this pump; note 073).
Fix: partly. The cascodes at ps and ns were halved to W=22.5 (pfet) and 11.2 (nfet): ss_hot 82 -> 59.7 ps.
Narrower steering switches lowered the slope but raised the constant part (ss_hot 66 ps). Under mismatch
(tt, 30 samples, 2026-12-21) spe_max_ps runs 22.0-90.6 against 93.2 for the pump before. Open: a follower
with a rail-to-rail input of lower offset, and the detector-pump edge asymmetry.
