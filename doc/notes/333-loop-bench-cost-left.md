# 333 the loop bench after note 332: the closed run's transient is 86 % of it, and nothing else is large
Seen: the bench by hand on one header, HEAD's and note 332's side by side (tt, 2026-12-22 01:39-01:43 UTC,
load 1): 218.9 and 212.7 CPU s; by deck (after): ring runs of the search 3.3 and 3.4 s, open run at V800
12.4 s, closed run 182.3 s, ring runs at the range's ends 3.4 and 3.4 s, pump 0.6 + 2.1 s, the script itself
1.8 s. Inside the closed run (ngspice's rusage, reltol 0.998e-3 null of note 330, 01:20 UTC, load 2): reading
and expanding the deck 2.8 s, the operating point 961 Newton iterations (dynamic gmin stepping, about 2.3 s),
the transient 208.8 s for 138,907 iterations; in a ring run reading 0.7 s, operating point 903 iterations
(0.6 s), transient 2.5-2.8 s.
Cause: the closed run's cost is its time points and their Newton iterations; its options cannot change
without moving the figures past their spread (notes 330, 331). The rest, measured and left:
- the open run at V800 (6 % of the bench) ends at the closing edge; ngspice's raw file grows in 4 kB blocks
  (85 rows, about 3 ns of the run), so it runs at most that far past the edge; the closed run repeats its
  first 28-29 ns; starting it from the open run's state there was not tried.
- the ring runs (6 %) are half reading and operating point; four runs a bench, adaptive, each its own deck.
- what the closed run saves: seven vectors, 21,775 rows written once (2.8 MB); the length: 800 ns, which the
  rows read (0.7-0.8 us for pe_late_ps, the last 100 ns for f_out_mhz and power_mw).
- d_cosim and the bridges: 0.2 % of perf's samples (doc/notes/307).
- the script's polling of the open run's raw file: 1.8-3.5 s of the script's CPU on a quiet machine, up to
  20 s where the open run took 4 minutes of wall time (ff_cold, 00:17-00:21 UTC, load 5).
- the operating points by gmin stepping in the open, closed and ring runs: about 7 s a bench at tt; a
  different start point gives another operating point within tolerance, which moves the closed run like any
  change of numerics (note 330).
Fix: none here beyond note 332. What would cut the closed run: the failing Newton steps at -40 C traced to the
build's predictor (doc/notes/335), which no option reaches, or a change of the step control with an accuracy
of its own (note 331).
Run: as above.
