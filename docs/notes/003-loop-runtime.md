# 003 the loop bench ran 18 minutes at tt, over its 10-minute budget
Seen: loop bench, tt, 2026-12-20 (swap step 2 of note 001, machine shared with five other simulations):
18 min wall clock, 5 of them in the open-loop pre-runs; the 800 ns closed run took 57,380 time points,
a mean step of 14 ps where 25 ps (50 a cycle) was asked, and a 40 ns pre-run 14,347 Newton iterations
with 840 rejected steps. Memory grew to 0.7 GB.
Cause: ngspice lowers trtol from 7 to 1 whenever a deck holds XSPICE devices ("Reducing trtol to 1 for
xspice 'A' devices" in the log): the d_cosim logic and its bridges made the truncation-error test seven
times tighter over the whole transistor loop. reltol 1e-4 (the first deck's) and saving every node
added to it. Options trtol, itl4 and xmu changed nothing, which pointed at the override.
Fix: `.options xtrtol=7` (the analog default; every figure is read off analog nodes, not through a bridge),
reltol 1e-3, `save` of the five vectors the script reads: the same 40 ns pre-run took 8,414 iterations and
105 rejected steps. Pre-runs shortened to 40 ns (secant, on kagero_osc alone) and 80 ns (gain and edges).
Still open: with the real detector (171 transistors) and pump (185) the deck holds 618 transistors, and the
whole bench at tt took 23.2 min wall clock and 19.2 min of CPU (2026-12-20, `time signoff sim ... loop
--corner tt`, with seven other simulations on the machine's eight cores): about twice the 10-minute budget.
The closed 800 ns run is most of it. Next: fewer transistors in the detector and the pump's static parts
(tap tree, comparators), measured against this figure (signoff/pending, bench/loop_runtime).
