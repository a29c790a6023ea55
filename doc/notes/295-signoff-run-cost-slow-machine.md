# 295 one whole signoff run costs several times its 100 core-minutes on a 2.0 GHz machine
Seen: on an 8-core Intel Xeon of 2.0 GHz (2026-12-21), the vco deck at tt alone took 220 s (3 min 40 s wall,
`signoff sim signoff/kagero.toml vco --corner tt -j 1`, tree 529939e), against about 80 s a run with eight
runs at once in the run of 08:22 UTC on the faster machine of that session: this machine is 2.5-3 times
slower alone, and eight runs at once cost each run 1.3-2 times more again. The benches of 529939e, one at
a time at tt on this machine with other benches beside them (2026-12-21, 13:52-14:30 UTC): loop 25-33 min
(ff_cold stopped past 35 min), model over its 10-minute time-out at tt and ff_cold, a pfdcp mismatch
sample 3.6-4 min with eight at once, vco 4.3-7.5 min, divider 5.9 min, duty 3.9 min.
Cause: the benches were sized on a machine several times faster; a whole run holds about 150 runs
(71 pfdcp runs with the 50 samples and three faults at five corners, 31 duty, 10 vco, 10 divider, 6 model,
5 loop, 5 preset, 4 logic), and the costliest decks are limited by their method, not their options:
- loop: the closed run, 800 ns of kagero_top with 663 transistors, is 82-84 % of the bench; a time point is
  4-6 Newton iterations and longer steps raise the iterations a point (note 270).
- pfdcp: each of the 31 phases of a run is its own operating point (500-700 iterations of gmin stepping)
  and a 10 ns transient; a later cycle in the same transient does not give the first cycle's charge
  (note 275); about 7 s of a run is the expansion of the netlist.
- model and preset: the ring deck (16 bands x 9 points, about 900 ring periods at 52 steps) and the
  preset deck (the sequencer's 285-cycle timeline at 16 steps a period) are three quarters of the model
  bench, and the preset deck runs in 11 runs of a whole run (note 280).
- vco and duty: the settle after each vctrl step (c2d's two tails, note 285) and the duty loop's
  100-130 ns settle (note 286).
Fix, each change checked with the figures before and after (notes 270, 275, 280, 285, 286):
- loop: the secant and gain runs become ring runs of kagero_osc alone in pairs at -+10 mV (2 runs in place
  of 5, each 12-46 s against 31-76 s), the open run at V800 stops at 58 ns, every deck's max step is 50 ps.
  tt: 1380 -> 1086 CPU s (closed run 1128 -> 903); figures at tt, ff_cold, ss_hot in note 270 (pe_late_ps
  74.3 -> 72.0 at tt, 67.1 -> 77.7 at ff_cold, 131.9 -> 135.7 at ss_hot, limit 250).
- pfdcp: measures only what its rows read; the pump's currents, mismatch, leakage and the repeated-pulse
  case move to the pump bench, which signoff run leaves out; no reset between sections; the 150 ps step on
  the crossing side only; samples skip the dead zone and the far-side check. tt 203 -> 149 CPU s, ss_hot
  about 340 -> 236, ff_cold 590 -> 285 wall; spe_max_ps and every phi0 within 0.03 ps but one point
  0.62 ps at ff_cold. icp_bit_open fails static_phase_error (150 ps at every corner) in place of
  bandwidth_low: five pfdcp runs in place of five model runs.
- vco: one period a point (crossings 1 to 3) in place of four, 1631 ns of transient in place of 2875:
  side by side at tt 238 -> 146 CPU s; every point within 0.07 %.
- divider: KLU, 3 checked fb periods in place of 8: side by side at tt 197 -> 91 CPU s; div_errors 0.
- duty: one-period band and vctrl searches, 6 periods at both targets: 95 -> 84 CPU s at tt; duty within
  0.005 points.
- model: the jitter sources at 100 steps a cycle and the pump's noise for the loop's code and its
  neighbours: the jitter step 434 -> 142 s wall at tt, jitter_ps 6.362 -> 6.348; the bench 16-20 %
  cheaper at tt; every other figure identical.
- logic: six cases more (53), about 10 % longer.
Open: the budget is not met (signoff/pending, ci/core_minutes). What would cut further, not tried yet:
each pfdcp phase's operating point from its point's first (a .nodeset, or one operating point and the
phases as transients from it); the preset deck's ring measured only in its windows; the ring deck's
points on one period, with tests/cases/tables_tt.json made again.
Run: CI 16:06 (`.ci/run` on a clean clone of f8cae81, 2026-12-21, 16:06-17:35 UTC, 8 cores): exit 0, SIGNOFF
OPEN, 89.2 min of wall time, 628.5 core-minutes of simulation over 142 runs (rows 460.9, faults 167.6;
benches/run_cost.py), 529.0 core-minutes of CPU for the whole .ci/run. The rows' phase took 65 min, the
model bench at ff_cold (16.8 min, started last) its tail with one core busy; the faults then 24 min.
