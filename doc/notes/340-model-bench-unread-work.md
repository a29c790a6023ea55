# 340 model bench: decks whose figures no row or table of the run reads
Seen: model bench of 4735051, `signoff sim signoff/kagero.toml model --corner tt --at vdd=1.8 --at temp=27`
and ff_cold at 1.89 V, -40 C, side by side (2026-12-22 00:02-00:08 UTC, 8-core Xeon shared with other
runs): 286.6 and 371.7 s of CPU. Wall time by deck, tt / ff_cold: ring 94 / 134, pump 6 / 11, detector
8 / 9, preset 99 / 149, trim law and bandwidths 3 / 1, cold starts 6 / 11, relocks 8 / 6, spurs 5 / 5,
jitter sources 55 / 45 (tt: pre-run 2, kicks 15 + 11, ring noise 1 + 4, nbias gain 3 + 4, detector
overlap 5, loop noise 10). The ring and preset decks are two thirds of a run and stay as they are (notes
313, 341, 342; the ring deck at tt, rusage a band: 16.5 thousand Newton iterations, 860 of them its
operating point, 195-324 rejected time points, parsing 2 % of the deck). At ss, 1.71 V, -40 C (the same
with --corner ss_hot --at temp=-40, 00:37-00:47 UTC): 433.6 s, of it 62 s of wall time for cold starts,
relocks, spurs and jitter.
Cause: jitter_meas.measure also measured the loop as its own decks see it (the detector's overlap deck,
an ac run for R, C1, C2 and the ring's gain, one for the gate loads on vctrl; each ac run an operating
point by gmin stepping, about 600 iterations), which only the jitter bench prints: the model bench's loop
is its tables' (noise.pump_psd takes the table's t_rst). The nbias gain's two transients were two ngspice,
each reading the kit. The run at ss, 1.71 V, -40 C is there for bandwidth_low_ss_cold and
bandwidth_high_ss_cold alone: no row reads that run's cold start, relock, spur or jitter.
Fix (benches/jitter_meas.py, benches/model.py): measure(..., loop_values=False) from the model bench: no
overlap deck, no ac runs; the nbias gain's second run after a reset in the same ngspice. A stop after
the bandwidths at ss, 1.71 V, -40 C (the bench reading the limits file for the rows of its run) was written
and left out of the commit: it repeats signoff's choice of rows in the bench, and the loop's figures at
that crossing are wanted for "Bias by reference"; the ss -40 C figures below are with it.
Figures: every printed figure and tables.json as before, to the last digit, at tt and ff_cold (runs
below); at ss, 1.71 V, -40 C every figure it prints and tables.json as before (bw_min_mhz 1.613,
bw_max_mhz 3.614, peak_max_db 1.13). The jitter bench (`signoff sim ... jitter --corner tt`, 01:07-01:09
UTC, HEAD beside this change): every figure as before (jitter_ps 7.706, k_nbias_mhz_per_v 1118.1,
t_on_ps 208.2), 48.4 against 46.4 s of CPU.
Run: the jitter decks of the tt run, old and new side by side (ngspice -b, 01:06-01:08 UTC): the overlap
deck's 3.2 s of CPU gone; nbias gain 2.1 + 2.1 -> 3.7 s; loop noise 6597 -> 5291 Newton iterations,
5.3 -> 4.3 s. The bench, HEAD and this change side by side: tt 01:08-01:13 UTC 244.4 -> 240.6 s of CPU
(jitter step 39.1 -> 33.5 s); ff_cold 01:13-01:18 UTC 318.1 -> 313.1 s (39.6 -> 35.7 s); ss, 1.71 V,
-40 C 00:37-00:47 UTC 433.6 -> 373.4 s (with the stop left out of the commit; without it that run
saves only the jitter step's few seconds, as tt and ff_cold do). The same HEAD bench at tt took 286.6 s at 00:02 and 370.4 s at
00:49 UTC: a deck's CPU time moves by a third with the machine's other work, more than these changes.
Tried and left: the filter resistor's noise at two frequencies in place of 61 (its cost is its operating
point: the same CPU); KLU in the detector deck (8.4 -> 7.9 s, inside the spread; t_rst and q_cycle as
before).
