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
With the real detector and pump (618 transistors) the whole bench then took 23.2 min wall clock and 19.2 min
of CPU on the machine of that first session (`time signoff sim ... loop --corner tt`, seven other
simulations beside it).
Measured again on the next session's machine (2026-12-20, 22:23 UTC), the same bench: 3 min 53 s wall, 3 min
52 s user, nothing else running (`time signoff sim signoff/kagero.toml loop --corner tt`), and 6.0 min (with
the ladder's .nodeset of note 007) with four other corners' loop benches beside it: load alone does not make
the earlier 23 min; the other machine most likely did, which was not measured. The closed run's 800 ns then
took 190 s and 34,589 time points; its matrix solver, KLU in place of Sparse 1.3 (`.options klu`), took the
closed deck alone from 224 s to 177 s with three other decks running beside it, phase errors within 1.3 ps
and f_out_mhz within 0.001 MHz of Sparse's; device bypass (`bypass=1`) saved another 20 % but moved the late
phase error by more than 500 ps, so it is not used.
Now (benches/loop.py with KLU, the ladder's .nodeset of note 007 and the run at V800 of note 008), `time
make loop` on a clean clone with nothing else running, 2026-12-20, 23:55 UTC: 4 min 6 s wall, 4 min 5 s user
(secant runs 10 s, gain runs 40 s, run at V800 17 s, closed run 177 s), inside the 10 minutes. In the run of
.ci/run of 23:35 UTC, eight cores busy, the bench took 4.6 min at tt and 6.7 min at ff_cold, its longest.
The bench's limit in signoff/kagero.toml is 20 minutes.
