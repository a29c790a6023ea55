# 351 the preset tap: a law by halves, half-taps, and the loop bench's step
Seen: the loop from the logic's own preset misses lock at tt, ss_hot, ff_cold and sf_cold (note 350). The
lock row leaves about 0.3 % of frequency for the preset: the 2 ns step alone is 125-135 ps at 0.7-0.8 us,
and each 0.1 % at the tap adds 26-39 ps (40-70 ps at ff_cold, from its two runs below).
Cause: three parts. (a) The tap law takes 1/f as linear in vctrl across the middle half, 0.4-1.1 taps off
where the ring bends (ff_cold 3.88 against 4.94). (b) A tap is 1/64 VDD, 1.3-1.7 % of frequency at these
bands: even the best of 17 taps is 0.42-0.92 % off at tt, ss_hot and sf_cold. (c) At the bench's 50 ps
step the ring reads 0.4-0.8 % slow, unevenly along vctrl: at ff_cold the same counts put tap 4.5 of the
ring at -0.70 % at 50 ps and -0.25 % at 25 ps, so the bench misjudged the preset by about 0.45 %.
Attempts, each run with `signoff sim signoff/kagero.toml loop --corner C` (pe_late_ps leading / lagging):
1. The law by halves (1/ct interpolated between the two counts of the half that holds it, c25-c50 or
   c50-c75), 17 taps (sim loop 23:45, tt): tap 4, the ring +0.87 %, 416.9 / 125.8 ps; the other corners keep
   their taps (the RTL's law on their counts). Worse at tt, left out alone.
2. The same law with 33 taps, (48 + j)/128 VDD, the odd ones the midpoints of the ladder's segments (cp,
   vsel[5:0]), 50 ps step (sim loop 00:08; its cp took the midpoints from res_xhigh_po halves, now
   res_high_po, 200 kOhm each both): tt 7, +0.19 %, 190.6 / 110.8; ss_hot 13, +0.19 %, 237.1 / 52.2;
   ff_cold 9, -0.70 %, 40.8 / 349.2; sf_cold 19, +0.15 %, 147.4 / 122.8; fs_cold 10, -0.16 %, 69.3 / 226.3.
3. Attempt 2 with a 25 ps step in every deck of the loop bench (sim loop 00:45): tt 6, -0.07 %, 84.8 /
   214.7 (settle_ns 603.2); ss_hot 12, -0.08 %, 100.3 / 181.9; ff_cold 9, -0.25 %, 67.9 / 271.4; sf_cold 19,
   +0.38 %, 178.2 / 60.7; fs_cold 10, +0.13 %, 147.8 / 142.9.
Also weighed, on the model bench's ring tables of the five corners (every ratio and usable band, the
preset windows' errors in the counts; scratch, 2026-12-22 23:30-00:20 UTC): over the 91 cases the law by
halves leaves 0.43 % on average with 33 taps (0.32 % at N = 16), the chord law 0.79 %, a quadratic in 1/f
through the three counts 0.57 % (0.50 % at N = 16). The quadratic would pick tap 10 at ff_cold in the loop
bench's ring, but it is worse over the tables; the law by halves stands.
Fix: the law by halves, 33 taps, and the loop bench at a 25 ps step. ff_cold still misses by 21 ps: its tap
9 is the nearest of the 33 to 800 MHz (tap 10 runs 0.56 % fast: a ring run at 25 ps, scratch, 01:02 UTC), so
a finer step would need more taps and a law within 0.1 tap, which three 64-cycle counts (0.4 % a count)
don't give.
Withdrawn by note 355: that no tap of the 33 holds the ring at ff_cold; these runs closed from one preset
run, and from twelve starts the logic sets tap 8 or tap 9 there.
