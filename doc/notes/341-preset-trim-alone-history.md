# 341 preset deck: the trim alone, from the search's operating point, reads other window errors
Seen: the preset deck as the model bench runs it, with the trim alone (scratch copy, `trim = 1`: the
preset run from the operating point with bias awake, preset on at tap 8, vctrl and C1 at the buffer's dc
output, tap 0 at 41 ns; the static runs unchanged; ngspice -b with the model run's header and cells,
2026-12-22 00:25-00:27 UTC): fstat_* as before to the last digit, but at tt err_v25_pct -0.0183 against
-0.1081, err_v75_pct -0.0709 against -0.0531, err_v50t_pct -0.0274 against -0.0697, code_err_pct 0.130
against -0.263; at ff_cold err_v25_pct -0.0293 against -0.1517, err_v75_pct -0.0663 against -0.0321,
err_v50t_pct -0.0337 against -0.0821. The preset run was 1.3 us (23 %) shorter: 87.8 s of CPU for the
deck at tt against 97.2 s for the whole deck (scratch run of 00:15 UTC).
A first form, with the sequencer's tap switches moved to 41 ns for every run, moved fstat_v25, v50 and
v75 by -0.03, -0.08 and -0.12 % at tt: the switch fell inside the calibration and static runs, and each tap
switch kicks t8, c2d's reference, by 19-66 mV (the preset run at tt, 1.32, 2.78 and 4.24 us).
Cause (likely, not traced to its node): the windows carry the whole sequence's history. vctrl is at v50
to 1 uV well before the search's end (0.899781 V 100 ns before ts0, 0.89978 V over the search window),
so the difference is in a slower state than vctrl's settle: C1, which charges from 0 V through R (R C1
= 0.54 us at tt), or the buffer's own slow tail (note 316); it moves the trim windows by up to 0.12
points, and v50t's too, 2.9 us later.
Fix: none; the model bench runs the whole sequence, as the preset bench does.
Run: scratch decks of 2026-12-22 00:23-00:27 UTC (8-core Xeon shared with other runs), against the model
bench's preset.log of `signoff sim signoff/kagero.toml model --corner tt|ff_cold` (00:02-00:08 UTC).
