# 291 STICKY.gap set and a trim window repeated by a BAND write from lock
Seen: logic bench, r26_band_write_gap: locked at N = 16 in band 1 (fb 50 MHz), BAND = 0 written: the trim's first window (band 0, v25, N = 8, fb 111 MHz) was discarded as gapped and repeated, STICKY.gap 1 (the six new logic cases on the RTL before the repairs, 2026-12-21 14:40 UTC: 6 failures). BAND = 2 (fb 84 MHz at v25) set nothing.
Cause: locked at fb = reference, every fb cycle holds a reference edge, so the watchdog's history of the last 8 edges allows only 2 quiet fb cycles. The dividers are held through the write's settle, which freezes the feedback domain with that history; released at N = 8 above twice the reference, two fb cycles in a row pass with no reference edge, and the watchdog flags a gap that never was.
Fix: the history restarts while the dividers are held and when the ratio changes (hist_clr = div_hold or a ratio change with the dividers running, an asynchronous clear released through two fb flops, since fb stands still in the hold); r26_band_write_gap: 5 trim windows (band 0 at v25 and v75, the step, band 1 at v25, v75, v50), none repeated, STICKY.gap 0, locked (make logic, 2026-12-21 14:56 UTC: tests = 53, failures = 0).
