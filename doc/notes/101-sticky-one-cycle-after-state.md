# 101 STICKY lands one cycle after the state that sets it
Seen: logic bench, r18_ratio_reject: STATUS.state read FAIL but STICKY.search_fail read 0 in the same cycle (run of 2026-12-21, logic.failures = 1).
Cause: the sequencer registers its set pulses and the register block registers STICKY, so a STICKY bit reaches the register one reference cycle after the state change that caused it.
Fix: kept (one cycle, 20 ns, and no event is lost: a set wins over a clear written in the same cycle); the datasheet gives the latency and the bench reads STICKY two cycles after the event; the case passes (run of 2026-12-21).
