# 322 a "stop when time" check moved the duty 0.004 %; a behavioural hold with exp() cost 10 % of a run
Seen: duty bench with the balance test of note 320, tt, 400 MHz (scratch decks, 2026-12-21, 19:51-19:53 UTC):
checks every 5 ns from 20 ns by `stop when time > t` and `resume` read 50.0562 %, the same deck without
checks 50.0519 at the same 100 ns window; the time points show a breakpoint at every stop (a step to t, then
1.7 ps, 3.3 ps, ...). Separately, ss_hot, -40 C (20:30-20:31 UTC): the hold of sa as a B source whose
conductance was a function of time (exp(), two comparisons) made the 800 MHz run 15.9 s against 14.3 s
without it (same points, 40814 against 39916 iterations).
Cause: ngspice sets a breakpoint at a stop's time, and a breakpoint cuts the order to one (backward Euler)
and the next step to a tenth; each check is a different grid and one first-order step. A B source is
evaluated with its derivatives at every iteration, and the exp() terms cost about a tenth of the run.
Fix (benches/duty.sp): checks by `stop after N` (a count of time points, no breakpoint): 50.0524 against
50.0519 without checks. The hold's conductance is a PWL source (in S) and the B source multiplies it, the
PWL shifted beyond the searches by td so that they see no breakpoints; each pause costs ~15 ms, so the checks
are 2.5 ns apart.
Run: ss_hot, -40 C, both duty runs to 100 ns (no balance at 800 MHz), side by side with the former deck,
20:33 UTC: 28.7 against 29.1 CPU s.
