# 321 duty at 150 steps a cycle moves 0.02 % with a 0.03 % change of frequency
Seen: duty bench, tt, 400 MHz, vctrl raised by 0.0003, 0.0006 and 0.0012 vdd after the search (scratch decks
on signoff's run.sp, 2026-12-21, 20:34-20:36 UTC): f400 399.11, 399.24, 399.37, 399.62 MHz read duty_400_pct
50.0537, 50.0699, 50.0739, 50.0699 (note 320's deck) and 50.0519, 50.0702, 50.0722, 50.0683 (the former deck
settled for 250 ns). At tt, -40 C, 400 MHz two starts settle to two solutions at 150 steps a cycle (600 ns
transients, 20:10-20:11 UTC): from sa = vdd/2 free, every period alike, 50.0791 %; from sa held 4 ns, periods
alternating 50.064 / 50.075 %, mean 50.070, sa 14 uV higher. At 200 and 300 steps a cycle both starts give
the same value (50.065 and 50.072).
Cause: the fixed step of 1/150 of the target period: the edges' place on the time grid slides by the
frequency's offset from the target, and the duty read on 6 periods follows it; not the loop (both decks agree
at each frequency within 0.002).
Fix: none in the deck. A duty figure at this step is good to about +-0.01-0.02 %, so "within 0.01 of the
former deck" cannot be met by any change that moves f or the start, and did not hold for the former deck
against itself; note 320 keeps the searches, f and the step, and checks against the settled deck at the same f.
Open: 200 steps a cycle (note 286: 0.012 % from 150) would cost a third more for each duty run.
