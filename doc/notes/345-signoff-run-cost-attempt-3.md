# 345 one whole signoff run: 126.3 core-minutes at single-run speed, attempt 3
Seen: CI 01:53 (`.ci/run` on a clean clone of 8bcba1b, 2026-12-22, 01:53:48-02:12:49 UTC, 8-core 2.6 GHz
Xeon, nothing else running): exit 0, SIGNOFF OPEN, nine faults caught, 19.0 min of wall time, 126.3
core-minutes over 142 runs (`python3 benches/run_cost.py build/signoff/kagero`): rows 93.9 (loop 27.7, model
23.2, pfdcp 20.6 with its 50 samples, duty 9.2, preset 6.9, vco 3.6, divider 2.1, logic 0.6), faults 32.4;
the whole .ci/run 113.8 core-minutes of CPU (user 6785 s, system 45 s). All 218 values of spec/values.csv
equal to CI 23:07's (and CI 22:29's). The vco deck at tt took 0.71 min in CI 01:53 and 42.7 s alone
afterwards (02:20 UTC), against 1.23 min in CI 23:07 and 43.2 s alone then: CI 01:53's runs ran at about
the speed of one run alone, CI 23:07's at 1.2-1.8 times that (173.6 core-minutes for nearly the same
benches, CI 22:29 211.0).
Cause: the cost of a run on this machine is mostly the machine's load: a loop run at tt took 212.8-342.9 s
of CPU for the same Newton iterations (doc/notes/330), and the three CI runs of 22:29-01:53 gave 211.0,
173.6 and 126.3 core-minutes where the benches' own iterations moved by a few per cent. What the benches
themselves still cost, by the work of this attempt (four helpers, one bench or question each, every change
checked with every figure before and after side by side):
- pfdcp (notes 325, 326): a run's transients are 21-22 thousand of its 27-51 thousand Newton iterations,
  set by the truncation test through the clock edges. Any change of that step control moves phi0 by
  1-5 ps, where note 303 asked 0.01-0.04 ps; the deck's phi0 is itself 0.6-4.8 ps off two converged decks,
  and dead_zone_ps 2.31 at sf_cold is that error alone (0.00-0.08 converged). Nothing changed. Also left:
  a sample that skips the second transient of points whose first charge bounds |phi0| below the largest
  found (377 of the 600 points that are not their code's largest first charge, in CI 23:07's 50 sample
  logs, with spe_max_ps unchanged in all 50): the bound needs the
  point's slope at least half its code's largest, which the droop at the range ends that R22 describes
  would break, so the sample would stop seeing the failure it is there for.
- loop (notes 330-333): the figures' spread under null changes of reltol measured (pe_late_ps 13.5 ps,
  settle_ns 0.1 ns, power_mw 0.002 mW, pe0_ps 22 ps, agree_err_pct 0.95 points); note 307's tolerances
  by temperature cut the closed run's iterations by 14-22 % but move the figures off an edge past that
  spread in one direction (a bias of the step, not a scatter). Kept: the pump deck's 27 points each an
  operating point from a .nodeset (note 332), 1-3 % of a run, every figure and the closed run's vectors
  byte-identical. The closed run's transient is 86 % of the bench.
- the failing Newton steps at -40 C (note 335): this ngspice is built with --enable-predictor, so the first
  load of a time point limits each fet against a state three points old, and at -40 C an nfet at the
  foot of a falling edge then cycles to the 100-iteration cap (43 % of the ff_cold ring run's iterations,
  21 of its 47 failing steps at the output buffer's open dummy output). No simulator option or model-card
  option removes it within the accuracy.
- model (notes 340-342): the jitter sources without the loop's own decks and the nbias gain in one ngspice
  (about 4 % of a run, every figure and table to the last digit); the preset deck with the trim alone or
  split in two moves its window errors by 0.02-0.12 points, left.
- faults: each fault's own signoff run is given one core (`-j 1`) yet runs two simulations at once, so
  the fault phase ran 12 simulations on 8 cores for two minutes (CI 01:53 and CI 23:07), which the
  core-minutes, read from wall time, count in full.
Fix: none reaches 100. The cost that is left sits in three runs of the whole transistor set whose step
control sets the figures: the loop's closed run, the pfdcp cycle and the model's ring and preset decks.
Each was checked against its figures' accuracy and is at the point where a cheaper run is a less accurate
one. ci/core_minutes stays in signoff/pending with the three attempts' records, and out_of_reach is asked
for it in the closing note.
Run: CI 01:53 as above; the helpers' runs are in the notes named.
