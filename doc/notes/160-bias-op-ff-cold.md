# 160 the bias block has no operating point of its own at ff_cold
Seen: bias alone at ff_cold (scratch op decks, 2026-12-21): plain Newton, dynamic and true gmin stepping
all failed and only source stepping found the point; the bias bench's op and its transient's op took the
same path (signoff sim signoff/kagero.toml bias --corner ff_cold). The ladder alone (its two switches and
64 segments, no core) failed the same way; with the bottom switch (nfet W=40, gate at vdd) replaced by a
resistor or cut to W=20 it converged by dynamic gmin stepping. Note 007 met it in the loop decks.
Cause: two wide switches in series with the ladder: from the all-zero start the W=160 pfet at the top
drives tens of mA into a ladder held at vss by a 20 Ohm nfet, and Newton runs away between them. At this
corner even the pd inverters alone fail plain Newton, so gmin stepping is the path a deck takes.
Fix: one switch. The bottom nfet is gone (the ladder's foot is vss) and the top segment is 2.15 um
instead of 2.5 (194 Ohm: the top switch is the other 20 Ohm), so the taps stay ratiometric. The block
converges by dynamic gmin stepping at ff_cold, sf_cold and fs_cold and by Newton at tt and ss_hot
(scratch op decks, 2026-12-21). Bias bench (signoff sim, 2026-12-21): tap_err_max_mv 0.041 at tt and
0.068 at ff_cold (1.13 and 1.44 before), i_diode_n_ua 10.06 / 10.00, t_start_ns 84.6 / 83.8,
i_standby_ua 20.95 / 21.07, as before. The loop decks' ladder .nodeset (benches/loop.py) names a node,
lbot, that no longer exists; ngspice ignores it.
