# 313 model bench: a ring table point moves by a period's drift when the ring's phase moves
Seen: model bench, ring deck, two cheaper forms tried against the deck of HEAD (tables of the runs of
2026-12-21 19:29 UTC, `signoff sim signoff/kagero.toml model --corner tt|ff_cold -j 1`; the decks rerun with
ngspice -b, 20:00-20:12 UTC):
- the first step 2 ns + 3 pb earlier, j = 0 read 2.5 ns + 1.5 pb after the operating point (j = 0 is flat
  from the first period, note 285; 7 % less transient): at tt 8 of the 144 points moved by more than 0.02 %
  (b4 j1 +0.052 %, b11 j4 -0.050 %, b9 j8 -0.047 %), at ff_cold 14 (b1 j8 +0.070 %, b2 j8 +0.052 %,
  b6 j8 -0.051 %); the median point 0.004 %. With those tables the trim and the z-domain loop gave at tt
  bw_min_mhz 1.8998 -> 1.8928 and one trim code of 153 changed, at ff_cold bw_max_mhz 3.2591 -> 3.2576 and
  one code of 207 changed.
- band bits and vctrl's steps altered into the sources with no reset (the netlist parsed once, not 16
  times; 0.4-0.5 s a parse): at tt all 144 points as before to six digits, at ff_cold b0 j8 -0.041 % and
  three more over 0.01 %; bw_max_mhz 3.2591 -> 3.2614, codes the same. The PWL's times and levels differ
  from numparam's in the last bit (ngspice's control language reads and adds numbers otherwise), enough to
  move the ring's phase 60 ns later.
Cause: each point is one period from the first rising crossing after a settle of 2.5 ns + 1.5 pb, and at
some points the period still drifts by about 0.05 % a period there (c2d's tails, note 285). When the ring's
phase at the window's start moves by a few picoseconds, such a point reads the next period: band 14, j = 7
at tt, a crossing 6 ps after the window's start was read in one run and missed in the other (4.00609e8
against 4.00400e8 Hz). The table's points thus carry a spread of up to 0.05 % at tt and 0.07 % at ff_cold
that any change of the ring's phase shows; the trim codes follow it.
Fix: none in the deck's method: it keeps its timing and its reset per band, and saves only v(rp) and
v(rn) (every point as before; about 4 % less CPU, two bands side by side three times, 14.7 against 14.1 s).
A cheaper table needs either the spread above accepted, or a reading without the settle drift (each point
from its own operating point: by estimate, not run, about a fifth less transient, with 144 operating
points to make cheap) and new tables (tests/cases/tables_tt.json).
Run: the ring decks of `signoff sim ... model` at tt and ff_cold (2026-12-21 19:29 UTC) in both forms with
ngspice -b (20:00-20:12 UTC); trim codes, bw_min_mhz and bw_max_mhz from the run's tables with the other
ring table through benches/model.py's trim_cases, rtl_trim and bandwidths (20:43 UTC).
