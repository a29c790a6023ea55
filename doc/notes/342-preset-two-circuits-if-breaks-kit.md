# 342 preset deck: vctrl and the ring in two runs would cost half, and reads the windows 0.02 points off
Seen: preset deck at tt with rusage (scratch copy, 2026-12-22 00:15 UTC): the preset run is 127.8 thousand
Newton iterations over 31358 time points, 73.8 s of the deck's 97.2 s of CPU. The pump (cp with its
subcircuits, about 190 transistors) is 60 % of the 308 transistors and moves only at the tap switches;
the ring (59) sets the step. Split by hand into two decks (scratch, model run's header and cells,
01:13-01:22 UTC): the preset path alone (bias, pump, filter, c2d's input; no ring) at 0.5 ns steps, 12.5
s of CPU at tt, gives vctrl within 0.2-23 uV of the whole deck's on average over each window; the ring
alone (bias, c2d, ring) with that vctrl read back by a B source pwl(time, ...), the calibration and
static runs as before, 30 s at tt and 40 s at ff_cold: 42.5 s in all against 97.2 s. fstat_* within
0.01 %, but the windows off: with bias awake from the start, at tt err_v25_pct -0.0040 against -0.1081,
err_v50_pct -0.0111 against -0.0845; with the standby exit at tb0 as in the whole deck, at tt err_v50
-0.0800 / -0.0845, err_v25 -0.0892 / -0.1081, err_v75 -0.0478 / -0.0531, err_v50t -0.0679 / -0.0697,
code_err_pct -0.206 / -0.263; at ff_cold err_v25 -0.1328 / -0.1517, err_v75 -0.0269 / -0.0321, err_v50t
-0.0827 / -0.0821, code_err_pct -0.372 / -0.422.
Cause: the windows carry the standby exit's history (note 162's slow start, 0.1 points here in band 15),
and what is left, 0.019 points at v25 at both corners, is what the ring alone no longer sees: the pump's
loads on nbias and the ladder, and the tap switches' kicks (t8 19-66 mV at each switch, settled within
7 uV by the window). A deck, besides, switches circuits between runs only by `.if` on a parameter that
alterparam and reset change (works in a bare deck), and any `.if` in a deck that includes the kit gives
"Undefined parameter [rrdl]", [cp1f], [cl1f] ... at every model card (ngspice 45, libs.tech/combined; a
deck of one source, two resistors and `.if (1 == 0)`, 00:21 UTC), wherever it stands. The read-back
source: a PWL set from the vector (`alter @vst[pwl] = vec` works) puts a breakpoint, a time point and a
first-order step at each of its points (55 % more time points on a 300 MHz test at 0.18 ns steps); the
XSPICE filesource sets none, but its presence alone added 18 % and it rewinds its file at each rejected
step; a B source's pwl(time, ...) adds nothing, but only a script can write it. `{1-stat}*pwl(...)` in a
B source reads as if stat were 0 after alterparam and reset; `({1-stat})*pwl(...)` is right.
Fix: none; the deck is as before. The model bench could run the two decks from its script, at about
0.02 points from the preset bench's windows and 0.05 points of code_err, a choice of accuracy for the lead.
Run: scratch decks under build/work/mq (2026-12-22 00:15-01:22 UTC), against the model bench's preset.log
of `signoff sim signoff/kagero.toml model --corner tt|ff_cold` (00:02-00:08 UTC).
