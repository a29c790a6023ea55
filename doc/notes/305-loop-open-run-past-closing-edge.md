# 305 the loop's open run at V800 ran 17-19 ns past the edge it is run for
Seen: loop bench of 97a682d (`signoff sim signoff/kagero.toml loop --corner C -j 1`, 2026-12-21,
19:29-19:49 UTC, 8-core 2.6 GHz Xeon, load 6-9): the open run at V800 ran to its fixed 58 ns, while the
feedback edge that closes came at 40.39 ns at tt and 38.56 ns at ff_cold; the open run took 37.1 and
79.1 CPU s of the bench's 510.1 and 1116.6.
Cause: 58 ns covers the closing edge at every corner (34-54 ns); nothing after that edge is read.
Fix (benches/loop.py): the open run is a `.tran` card whose vectors ngspice writes to its raw file as it runs
(`ngspice -b -r`); the script reads the file every half second, to wrdata's nine digits as before, and ends
ngspice once the closing edge is known (the rule is unchanged; 78 ns at most, the former second try); what it
reads ends at the first point past that edge, wherever ngspice was stopped. The rows up to there are those of
the full run: tt and ff_cold read every vector equal to the 58 ns run's over their 1194 and 1450 rows, and
t_close, the driver's delay and vctrl's largest move equal to the last digit (scratch runs of the open run
through the bench's own functions, 21:29 UTC).
Tried and left: ending the run with ngspice's `stop when` and `resume`. A stop on time adds a breakpoint, and
a pause alone moves the steps after it (the open run left the former one's path at 0.30 ns, its closing edge
13 ps later at tt); making the closed run pause alike keeps the two runs on one path, but the figures then
move as under any change of numerics (doc/notes/306).
Run: the open run alone, the deck of the base run against the same deck ended at the new end (41.28 ns at tt,
39.25 ns at ff_cold), one after the other, the two corners side by side (21:32-21:34 UTC): 19.07
-> 14.99 CPU s at tt, 38.13 -> 27.05 at ff_cold. The same 58 ns deck took 26.0 s and 19.1 s two minutes apart
(21:30, 21:32 UTC): load moves a run's CPU time by a third here, so only runs side by side compare. Whole
bench, the bench before (run as signoff runs it, on the base run's header) and after (`signoff sim` as above)
side by side at each corner, every printed figure and the closed run's vectors equal in all four runs and to
the base runs': tt (22:01-22:08 UTC) 375.8 -> 368.5 CPU s (open run 30.5 -> 21.4, closed run 318.4 and 317.2),
ff_cold (22:11-22:22 UTC) 635.4 -> 622.2 CPU s (open run 38.2 -> 29.0, closed run 550.3 and 545.4): 2 % of the
bench. The first runs of the change (21:34-22:01 UTC) gave the same figures.
Open: the parts of the bench that feed only the model's tables (the ring runs at the range's ends, the pump
deck) can change without moving the closed run; the pump deck steps gmin afresh at each of its 27 dc points
(33 times in all, 8 CPU s of a tt bench), and those runs are 4-8 % of the bench.
