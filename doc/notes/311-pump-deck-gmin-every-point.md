# 311 model bench: the pump deck stepped gmin at every one of its 62 operating points
Seen: model bench, pump deck (`signoff sim signoff/kagero.toml model`, runs of 2026-12-21 19:29 UTC, the deck
rerun alone with Newton counts at 20:47 UTC): 31368 Newton iterations at tt and 55773 at ff_cold for 62
solutions, 18.6 and 34.0 s of CPU; every point of its dc sweeps printed "Starting dynamic gmin stepping", 26
of them at ff_cold also "Dynamic gmin stepping failed" and then true gmin stepping.
Cause: `noopiter` sends every point of a dc sweep to gmin stepping, not the first only (one nfet and a
resistor swept by 1 mV: gmin stepping at each point); without it, Newton from the last point's solution
still fails on this circuit (Vrt, a source on a separate filter, swept by 1 mV: 1794 iterations for three
points; bias, c2d and filter alone, without the pump: 54). An operating point whose .nodeset holds every node
at a neighbouring solution converges at once (Va 0.90 -> 0.91 V: 8 iterations). The sweep's `if $st = up`
compared the vectors v(up) and v(dn) of the last plot, not the names, and chose right only because the
plot before held them unequal.
Fix (benches/model.py): two decks. pump_op: the former first operating point (gmin stepping at once),
every node voltage printed; pump: the same circuit with a .nodeset of each node (not the nodes a source
sets nor the models' internal nodes, which KLU cannot take), each static point its own operating point,
Newton first, gmin stepping only where Newton fails (9 of 61 at tt, 20 at ff_cold); only the vectors read
are saved; the up and down blocks written out by the script. Every value as before to its six printed
digits but the idle current at v50 (-2.8e-17 -> -4.2e-17 A at tt, 1.4e-17 -> 4.2e-17 A at ff_cold, under
abstol 1e-13: zero; the table's leak_on) and the idle currents at ff_cold within 0.001 %.
Run: decks of signoff sim model at tt and ff_cold (2026-12-21, 20:46-20:49 UTC, ngspice -b, two at a
time): tt 31368 -> 497 + 6655 Newton iterations, 18.6 -> 0.8 + 5.8 s of CPU; ff_cold 55773 -> 656 + 18590,
34.0 -> 1.2 + 16.3 s. In the bench (signoff sim model, old and new side by side, 20:18 and 20:27 UTC) the
step took 27 -> 14 s at tt and 27 -> 14 s at ff_cold.
