# 071 pfdcp: a cycle's charge depends on the cycle before it
Seen: pfdcp bench drafts (tt, code 8, v50, 2026-12-20): with several phases in one transient (10 ps steps), the
charge at zero phase was -0.95 fC after a zero-phase cycle, -0.76 fC after a +200 ps cycle and -1.17 fC after a
-200 ps one; at -5 ps it was -0.111 fC after a +10 ps cycle against -0.152 fC from its own operating point.
The vctrl current after a pulse does not end with it: +20 nA decaying over tens of ns after the +200 ps
cycle, -5 nA after a zero-phase one: 4 to 13 % of a cycle's net charge lands in the next cycle.
Cause: a slow tail in the pump's output current that follows each cycle's net charge (not traced to a
node; the pump's slow loops, such as the follower holding the dummy node d, are the likely source); in a
locked loop the net charge is near zero, so the tail is too.
Fix: every phase is measured as the first reference cycle after its own operating point (one short
transient per phase); the crossing, where the net charge and its tail are both zero, does not move.
