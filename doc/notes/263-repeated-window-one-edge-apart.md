# 263 A repeated count window read one edge apart
Seen: logic bench, r18_same_n8_10 and r18_same_n8_20: with the reference stopped 10 or 20 cycles in every search and trim window at N = 8, the run locked in band 9 with code 10 against code 11 in the clean run (c25 114 against 115, c75 153 and 154 against 154); every gapped window had been discarded and repeated (run of 2026-12-21 05:50 UTC, logic.failures = 2 of 45).
Cause: the fb counters run free, so a repeated window starts at another fb phase from the first; its start sample, taken through the two-flop synchroniser, falls on the other side of an fb edge and the count moves by one. At N = 8 one count of c25 moves the code by a step.
Fix: the dividers are held (div_hold) from each search and trim window's first edge through its 6-cycle settle and released on the edge that starts the count; the snap 3 cycles later reads the counter of that edge, standing still, and the end sample reads it 32 or 64 cycles after the release. A gapped window is repeated whole, hold included. Every window of the gap runs now equals the clean run's and the fb edges counted from its release; r18_same_n8_10, r18_same_n8_20 pass (run of 2026-12-21 06:10 UTC, logic.failures = 0 of 47). A gap wholly inside a hold stops every clock of the logic: the counts are untouched but STICKY.gap stays clear (r18_settle_gap_n8, r18_settle_gap_n16, same run).
