# 332 the loop bench's pump deck stepped gmin at all 33 of its operating points
Seen: the pump deck of the loop bench (pump.sp of `signoff sim signoff/kagero.toml loop --corner C -j 1`,
2026-12-22 00:01 UTC): "Starting dynamic gmin stepping" 33 times, at tt and at ff_cold, and at ff_cold 16 of
them "Dynamic gmin stepping failed" and then true gmin stepping; 7.7 CPU s at tt and 17.0 at ff_cold in those
runs, 2 % of the bench, and from the model's pump deck the same cause was known (doc/notes/311).
Cause: `noopiter` sends every point of the deck's three dc sweeps (27 points) to gmin stepping, not only the
first operating point.
Fix (benches/loop.py): two decks, as the model bench's: pump_op, the first operating point by gmin stepping
as before, every node printed; pump, the same circuit with a .nodeset of each node (not those a source sets),
Newton first, each vctrl point an operating point of its own at the dc sweep's values (its start and step as
the former deck wrote them), i(vvc) appended to the same files by wrdata at the same nine digits. Then, besides
pump_op's own, 3 operating points of 33 step gmin at tt and 1 at ff_cold, none of them down to true gmin.
Run: pump_filter of the bench before and after on the inputs of the base runs (their code, v_lo, v_hi and
vctrl), one after the other (01:22 UTC): tt 6.9 -> 0.6 + 2.1 CPU s, ff_cold 11.4 -> 0.7 + 1.8; R, C1, C2, leak,
v25, v75, vlo, vhi and i_preset equal to every digit, icp_up and icp_dn within 0.9 pA of 20 uA, leak_on within
0.05 fA (under abstol 1e-13). The whole bench (`signoff sim signoff/kagero.toml loop --corner C -j 1`, tt and
ff_cold side by side, 01:23-01:33 UTC): every printed figure equal to the base runs' of 00:01 UTC and the closed
run's vectors byte for byte; pump deck 7.7 -> 0.7 + 2.1 CPU s at tt, 17.0 -> 0.8 + 1.8 at ff_cold. ss_hot,
sf_cold and fs_cold once (01:28-01:37 UTC): pe_late_ps 136.7, 70.8 and 128.8, the first two the ends of
CI 22:29's range, and at ss_hot every printed figure and the closed run's vectors equal to a run of the bench
before (00:52 UTC); pump deck 15.1 -> 0.8 + 1.8 CPU s at ss_hot. The bench before and after by hand on one
header, side by side, every figure and the closed run's vectors equal: tt (01:39-01:43 UTC, load 1) 218.9 ->
212.7 CPU s (pump deck 6.8 -> 0.6 + 2.1, every other deck within 1.5 s); ff_cold (01:43-01:52 UTC) 516.7 ->
511.5 (pump deck 11.4 -> 0.6 + 1.6, the closed run 444.9 and 448.7 for the same work). 1-3 % of the bench.
