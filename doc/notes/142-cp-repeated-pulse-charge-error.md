# 142 pump: a short pulse after large steps misses up to half its charge (R14 open)
Seen: pfdcp bench, repeated-pulse case (code 15, from v50, the filter on vctrl; phases 2, 2, 1, 0.5, 0.2,
0.1, -0.1, -0.2, -0.5, -1, -2, -2, 0.1 ns, one a cycle), signoff sim, 2026-12-21: step_charge_err_pct =
26.6 (tt), 49.0 (ss_hot), 8.8 (ff_cold), 17.5 (sf_cold), 18.2 (fs_cold) against the 2 % of R14. At four
corners of five the worst cycle is the 0.1 ns pulse right after the two -2 ns pulses; the 0.5-2 ns cycles
are within 0.0-4.7 %, the other 0.1-0.2 ns cycles within 1.3-13.3 %.
Cause: two, both at the switching nodes ps and ns (cascode drains and switches, ~30 fF together, from the
slope in note 143). The dummy node d follows vctrl with a time constant of about 13 ns (4 pF over
~0.3 mS, an estimate; the 4 pF hold the code-change kick down, note 141), so after a 40-50 mV step of
vctrl d still lags by some millivolts at the next pulse, and ps or ns jumps by that lag when it switches
to vctrl. And while a 2 ns pulse runs, vctrl moves 40-50 mV on C2 and d the other way, so the other leg's
node jumps by that sum at the reset overlap.
Fix: not made. A faster follower (less capacitance on d, more tail current) trades against the kick and
its offset at the range ends (note 143); the lock rows do not see the error (loop bench at 5 corners:
pe_late_ps 85-127, settle_ns 176-183, 2026-12-21). Pending (cp/repeated_pulse_charge).
