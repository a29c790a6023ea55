# 008 the loop closes on a phase error other than 2 ns at fs_cold
Seen: loop bench, fs_cold, 2026-12-20: pe0_ps = 2326.6 in the run of .ci/run on a clean clone (23:01 UTC) and
1410.1 in a scratch run of the same bench before KLU, against 1990-2024 ps at the other corners. In the closed
run vctrl rose from its .ic of 0.794 V to 0.815 V between 10 and 30 ns, with the pump still off.
Cause: two. The gain pre-runs wrote pump code 8 and the closed run its own code (6): the code's write moves
vctrl with the pump off (note 004), by an amount that depends on the code, so the closed run left the gain
runs' trajectory before it closed. And the closing edge was interpolated between the feedback edges of the two
gain runs at V800 -+ 10 mV, which missed the closed run's own edges by 0.1-0.2 ns even before any write (first
feedback edge at 6.84 ns in the closed run, 6.66 and 6.76 ns in the gain runs).
Fix (benches/loop.py): the gain runs write the closed run's code, taken from the secant's slope and, when
their own gain gives another code, run once more with that one; a third open run at V800 itself gives the
feedback edges. Scratch runs of the bench at five corners, 2026-12-20, 23:57 UTC: pe0_ps = 1992.4 (tt),
2000.6 (ss_hot), 1976.8 (ff_cold), 1984.5 (sf_cold), 2000.3 (fs_cold). With the code written before the gain
runs, tt now settles at 318.4 ns (418.5 before) and pe_late_ps is 68.3 (98.3 before).
