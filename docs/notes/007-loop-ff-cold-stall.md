# 007 the loop bench stalls at ff_cold in its second gain pre-run
Seen: loop bench, ff_cold, 2026-12-20 (with rshunt, note 006): the secant runs (kagero_osc) and the first
gain run of kagero_top (V - 10 mV, 80 ns) ended in 2.2 min; the second gain run (V + 10 mV) found its
operating point in 27 s and then had not ended its 80 ns transient when signoff stopped the bench at its
40-minute limit: no figure at ff_cold.
Cause: not found in this issue; the transient, not the operating point, is what stalls (a step far
smaller than the 25 ps asked, over tens of minutes), at the fast, cold corner only.
Fix: open (signoff/pending, kagero:spec:lock). Next: the step and iteration record of that run
(`rusage all`, `option` interp off) to find the node that holds the step down.
