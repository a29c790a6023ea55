# 310 model bench: its cost by deck, and what could go at the same figures
Seen: `signoff sim signoff/kagero.toml model --corner tt --at vdd=1.8 --at temp=27` and the same at ff_cold,
1.89 V, -40 C (tree of HEAD, 2026-12-21 19:29 UTC, the two side by side on an 8-core 2.6 GHz Xeon, load 6-7):
406 and 544 s of CPU, 441 and 581 s of wall time. Wall time by step, tt / ff_cold: ring deck 138 / 206,
pump deck 20 / 31, detector deck 9 / 21, preset deck 166 / 219, trim and bandwidth 2 / 3, cold starts 11 / 9,
relocks 12 / 8, spurs 7 / 4, jitter sources 72 / 78. The ring and preset decks are 69 % and 73 % of the run.
The same deck's CPU time moved by up to a third between runs on this machine as other work came and went
(ring deck at tt 134-177 s, the first ISF transient 10.3-13.8 s), so a change is judged by old and new run
side by side and by ngspice's Newton iterations, which do not move.
Cause: the ring deck's cost is its method (note 280: 16 bands x 9 points, 52 steps a period, about 4 Newton
iterations a time point, about 262 000 iterations at tt) and its figures follow the ring's phase at the window
(note 313); the pump deck stepped gmin at every point (note 311); the nbias gain ran at 10 ps and the loop
noise made three operating points for three ac runs (note 312).
Fix (benches/model.py, benches/jitter_meas.py): the pump deck's points start from a .nodeset of its first
operating point (311); the ring, detector and every transient deck of the jitter sources save only what they
read; the nbias gain at 20 ps and one ac run in the loop noise (312). Every table value and every printed
figure as before, but jitter_bias_ps (tt 1.812 -> 1.810, ff_cold 1.939 -> 1.931), jitter_ps at ff_cold (6.380
-> 6.378) and the pump's idle current at v50, which is zero under abstol (leak_on -2.8e-17 -> -4.2e-17 A at
tt, 1.4e-17 -> 4.2e-17 A at ff_cold). The ring deck's timing, step and reset are kept (313), the preset deck
is as it is.
Run: HEAD and this change side by side from two copies of the tree with the same preset deck (2026-12-21):
tt 20:50-20:56 UTC, 331.7 -> 311.2 s of CPU (ring deck 162 -> 154 s wall, pump 15 -> 7, detector 8 -> 8,
jitter 45.8 -> 37.2); ff_cold 20:55-21:04 UTC, 530.6 -> 485.6 s (ring 186 -> 172, pump 27 -> 11, detector
18 -> 8, jitter 63.7 -> 63.6); the earlier pair of 20:18-20:34 UTC gave 462.5 -> 429.7 at tt and 431.2 ->
401.4 at ff_cold. Newton iterations: pump 31368 -> 7152 (tt), 55773 -> 19246 (ff_cold); nbias gain 22906 ->
14813, 25393 -> 15050; loop noise 7903 -> 6597, 13995 -> 12075; ring, detector and ISF decks unchanged.
Open: the bench falls by 6-9 %, not by half, at the same figures. What would cut more: the ring table with
its 0.05-0.07 % spread accepted or read without its settle drift (313), the 70 ISF kicks in one transient
(312), and, outside this bench, a .nodeset from a first operating point for the pfdcp deck's 31 operating
points a run (note 295: 500-700 gmin-stepping iterations each).
