# 061 d_source reads nothing from a vector file with comments after the data
Seen: tests/cosim_smoke.sp, first run (2026-12-20): "D_SOURCE: source.in file was not read successfully ...
dsource will return only its initial state"; the run went on, every bus stayed at 0, no write reached the
logic and the deck's checks failed (exit 1).
Cause: ngspice's d_source takes a line as time plus one state a column; a `* comment` after the states on
the same line counts as more columns than the instance has outputs, and then the whole file is dropped.
Fix: comments on lines of their own, above the row they describe (tests/cases/cosim_smoke.vec); the deck
checks reset values and every write, so a dropped file fails loudly. 207 of 207 checks pass.
