# 353 A reference slower than every band kept the sequencer in TRIM
Seen: logic bench, slow_ref_unreachable: a 12.5 MHz reference at N = 8 (target 100 MHz, below band 15's 331.8-478.2 MHz at v25-v75) on tests/cases/tables_ff_cold.json (`make tables TABLES_CORNER=ff_cold`, 2026-12-23 00:50 UTC). 393.7 µs (4921 reference cycles, the case's bound) after the enable the sequencer was still in TRIM: STATUS 0x62 (busy, no_band clear), STICKY.search_fail clear, pump off. The run had 3320 gap events and 63 voided windows (one search window, then band 15's v75 trim window 62 times running) against 5 taken (tests/logic/run_logic.py on the RTL before the fix, 2026-12-23 00:52-00:53 UTC: tests = 54, failures = 1).
Cause: the watchdog reads 4 quiet fb cycles without a reference edge as a stopped reference (2 after a run of edges every fb cycle). In band 15's trim windows at N = 8, fb runs 3.3-4.8 cycles a reference period, so the watchdog flags a gap on most reference cycles. Each gap voids the open window, and the sequencer repeated a voided window whole with no bound. It never reached trim_check, so it never reached the miss that goes to FAIL. The bench's unreachable cases run the ring at half speed on the tt tables (targets above every band), where fb is slower than the reference and the watchdog stays quiet.
Fix: a search or trim window voided four times in a row ends the sequence as a miss (rtl/kagero_seq.sv, voids and void_window). It goes through fail_or_retry: after a gap the search is retried once, then FAIL. A real stop gives one gap event and voids one try. With the reference stopped in three tries of one window, the window is repeated and the run locks as the clean one (tt, N = 16, band 1 code 14). A fourth stop retries the search, which locks in the same band with the same code (scratch cocotb run on the same build, 2026-12-23 01:03 UTC). slow_ref_unreachable: FAIL 94.8 µs after the enable, path BIAS-SEARCH-TRIM-SEARCH-TRIM-FAIL, with STATUS.no_band, STICKY.search_fail and the pump off. The 53 earlier lines are unchanged (tests/logic/run_logic.py, 2026-12-23 01:11-01:12 UTC: tests = 54, failures = 0). The watchdog still reads a gap whenever fb runs four or more cycles a reference period, which a 50 MHz reference never meets (fb at most 143 MHz).
