# 100 A gap case failed on a search decision at the count's resolution
Seen: logic bench, r18_gap_n8_10: the reference stopped 10 cycles in each of the six search and trim windows, N = 8 locked in band 10 with code 5 against band 9 and code 6 in the clean run (run of 2026-12-21, logic.failures = 1).
Cause: not a missed gap: every gapped window raised gap_evt and was discarded and repeated. The repeated window at trial band 10 came out on the other side of the target 2N = 16 than the clean run's did; the search count resolves one edge (6 % at N = 8), and a band whose count sits at the target goes either way with the feedback phase at the window's start. The case's rule "band and code as the clean run" judged the count's resolution, not the gap handling.
Fix: the case compares every window count the sequencer takes with the clean run's count of the same window (within one), checks that each gapped window was discarded and repeated, that the code is the law's for the run's own counts and the band within one of the clean run's; the four gap cases pass (run of 2026-12-21).
