# 290 STICKY.gap set by a plain reset release
Seen: logic bench, r25_reset_release: rst_n released 16 times at each fb rate with the reference running and CTRL = 0 (band 0, N = 16): STICKY.gap set after 0 of 16 releases at fb 50 MHz, 2 at 57, 7 at 65, 10 at 73, 16 at 100 and 16 at 143 MHz (the six new logic cases on the RTL before the repairs, 2026-12-21 14:40 UTC: 6 failures).
Cause: the feedback domain leaves reset after two fb edges, the reference domain after two reference edges; until the reference count moves, the watchdog sees only quiet fb cycles, with an empty history that allows 4 of them, and flags a gap. The faster fb runs, the more of them fit before the first reference edge reaches it.
Fix: the watchdog arms at the first change of the reference count after its reset (rtl/kagero_watchdog.sv, armed); r25_reset_release: no STICKY.gap after any of the 96 releases, and a 10-cycle reference stop after the last release at each rate still sets it; the 47 earlier lines unchanged (make logic, 2026-12-21 14:56 UTC: tests = 53, failures = 0).
