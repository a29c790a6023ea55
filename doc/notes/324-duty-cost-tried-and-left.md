# 324 duty bench: what else was tried for its cost, and left
Seen: after note 320 a duty run at tt is 16148 time points (searches 4448, duty runs to balance 4500 and
7200), and the loop still takes 45-80 ns to balance (checks of 2026-12-21, 20:05-20:30 UTC); an outbuf_skew
run or ss_hot at -40 C runs to 100 ns as before.
Tried (scratch decks on signoff's run.sp, tt unless named, 19:33-20:36 UTC):
- Settle at 75 or 50 steps a cycle, window at 150: sa's balance at 75 steps is 3.6 uV from 150's, at 50
  steps 90 uV (~0.07 % of duty through the loop), but ngspice cannot change the max step within a run (a
  resume reads the .tran's again) and snsave/snload keep it too; a second run from the first's sa and vref
  restarts the ring (note 320).
- sa and vref held ideally, released at once: the release lands at any phase of their ripple (2.5 and 4.7 mV
  at 800 MHz) and shifts their means by up to half of it; sa held ideally reads its balance 16 uV off and
  the duty 0.016 % off (the ripple gone); vref held ideally and then let go over ~9 ns swung the duty
  0.02-0.06 %.
- sa held 10 ns in place of 4: no gain (400 MHz tail from the hold itself). A one-step correction of sa from
  the held current (1 + A taken as 14): the step kicks the loop's ~4.5 ns inner mode and the duty overshoots
  0.025 %; balanced at 53 ns against 56.
- One check passing alone: at tt -40 C, 800 MHz it passed at 33.5 ns on an overshoot (50.1113 against
  50.1161); two checks in a row now.
- A tolerance of 0.005 % in place of 0.003 %: 5-10 % fewer points, duty within 0.003 of the tighter test.
- Shorter searches (band ends as two runs from the operating point, 1 ns + 1 period before the timed period;
  vctrl runs of 1 ns + 3 periods): search points 4448 -> 2933 at tt, same bands at tt and tt -40 C, but
  vctrl and f move within the search's 0.5 % (tt f400 399.11 -> 398.30 MHz) and the duty with f by up to
  0.02 % (note 321). Left so that the duty's change is the settle's alone; worth ~10 % of a run more.
Open: the fault runs (5 of 31, 14.0 of 45.1 core-minutes in CI 16:06) do not reach a balance in 100 ns; the
bench as a whole is about a quarter cheaper, not half (note 320).
