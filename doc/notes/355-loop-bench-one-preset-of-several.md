# 355 The loop bench closed from one of the presets that the logic sets
Seen: issue 28: kagero_logic closed around a sampled loop fitted to ff_cold's transistor runs set tap 9
from half of twelve starts and tap 8 from the other half, as c50 counted 272 or 273, and the transistor
loop missed lock from tap 8 by 44 %; at sf_cold it set tap 18 from every start and missed from it. The
loop bench (CI 01:43) had run the logic's preset once and closed from tap 9 at ff_cold and tap 19 at sf_cold.
Cause: two parts. (a) The sampled loop starts every count window half a ring cycle before fb's rise, so
one preset run gives one count of each window; a count of both fb edges over 64 cycles is 0.37 % of
frequency, and where the tap law's value lies within a count of a rounding point the tap follows the
ring's phase at the windows' releases. (b) The ring table that the logic counted read the IP's ring low:
its deck at 25 ps reads 0.16 % slow (ff_cold, tap 9: 798.005, 798.945, 799.067, 799.232 MHz at 25, 12.5,
10 and 5 ps, scratch, 2026-12-23 07:45 UTC), and its short settle after each vctrl step read v75 0.34 %
low at sf_cold in band 2 (944.76 against 947.95 MHz from a run of kagero_osc from its own operating point,
both at 10 ps; v25 and v50 within 0.02 %; scratch, 07:55 UTC). sf_cold's c75 was 301 where the IP counts
302, and the law gave tap 19 where it gives 18.
Fix (the bench; no change to the circuit or the logic): model/sampled.py counts the ring through every
divider hold when given a start phase (ring_phase), so fb rises at the ring's first rising edge after each
release; the preset case runs twelve starts, the ring's phase at its bias start k/12 of a cycle; the loop
bench takes the search table from the deck at 25 ps, measures again each band where a start ends by
kagero_osc runs from their own operating point at 10 ps, reruns the starts, and closes the transistor
loop from every distinct band, code and tap that the starts set, both signs, the worse counting.
Result, CI 08:39 (.ci/run on a clean clone of 31b6480, 2026-12-23 08:39-09:30 UTC), pe_late_ps with the
reference leading / the feedback leading:

| corner | band, code, tap (starts) | c25, c50, c75 | ring at the tap, 25 ps | pe_late_ps |
|---|---|---|---|---|
| tt | 1, 14, 6 (12) | 245, 275, 317 | -0.07 % | 84.8 / 213.1 |
| ss_hot | 0, 15, 12 (12) | 237, 263, 293 | -0.08 % | 100.0 / 178.0 |
| fs_cold | 1, 11, 10 (12) | 234, 271, 323 | +0.13 % | 149.7 / 143.1 |
| sf_cold | 2, 10, 18 (12) | 219, 249, 302 | -0.68 % | 107.5 / 374.6, missed |
| ff_cold | 3, 11, 8 (5) | 240, 273, 333 | -1.03 % | 121.0 / 489.4, missed |
| ff_cold | 3, 11, 9 (4) | 239, 273, 333 | -0.25 % | 66.9 / 273.2, missed |
| ff_cold | 3, 12, 9 (3) | 240, 272, 333 | -0.25 % | 54.9 / 246.2 |

On the deck's table alone (the first pass of the same runs) every start set tap 9 with code 11 at ff_cold
(c75 331) and tap 19 at sf_cold (c75 301), the presets of CI 01:43. At ff_cold the tap follows c25 as
well as c50: the law by halves takes the lower half, c25 to c50, there. lock now fails at ff_cold from
tap 8 and at sf_cold from the one tap every start sets; it stays listed as unmet, with no change to the
circuit or the logic. A first version of this bench, the deck's table at 10 ps in every band and no
settled runs (signoff sim loop, 2026-12-23 07:47-08:36 UTC), set code 12 tap 8 at ff_cold from 7 starts:
115.7 / 443.6; its code 12 and code 11 tap 9 runs gave the figures above.
The closed runs still hold the ring at their 25 ps step, 0.16 % slower than the ring that the logic
counted at ff_cold's tap 9 (signoff/pending, bench/loop_closed_step). The lock figures are timed from the
deck's start, as the row reads (0.7-0.8 us of the 0.8 us run); the loop closes 79-83 ns into the deck, so
timed from the release the window would be 0.78-0.88 us of the deck, which the bench does not run. The claim of
note 351 that no tap of the 33 holds the ring at ff_cold came from one preset run; tap 9 met the row in
one of its two codes here.
Cost: the ff_cold run closes from three presets, 44.4 min against 17.5 in CI 01:43; loop 89.8 of CI
08:39's 209.7 core-minutes (signoff/pending, ci/core_minutes).
