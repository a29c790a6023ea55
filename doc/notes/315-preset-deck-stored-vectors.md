# 315 preset deck: a tenth of each run went to storing every unknown
Seen: preset deck at tt with rusage after each tran (scratch copies with signoff's tt header and start-up
file, 2026-12-21 19:36-20:02 UTC): of 155.6 thousand Newton iterations the preset run takes 128.8
thousand over 31.6 thousand time points (4.08 a point), the 20 ps calibration 12.8 thousand (4026
points), the three static runs 4.4 thousand each, the first run 0.9 thousand. The circuit has 1961
unknowns (308 transistors with their inner nodes, 105 resistors), and ngspice stored every one at every
time point. In the preset run: device load 70 %, factor 14 %, solve 5 %, truncation error 3 %. Plain
ngspice side by side at tt (19:53 UTC): 115.0 s of CPU for the deck, 95.5 s with a .save of the nodes the
measures read, every figure the same to the last printed digit.
Cause: a run costs its time points times about four loads and factors of the 1961-unknown matrix. The
static runs pin the step (fstat within 0.01 %) and the sequencer pins the preset run's 5.66 us, so only
the stored vectors (about 0.5 GB over the preset run) and time past the last measure could go.
Fix: a .save of rp, rn, vctrl, t0, t8, t16; each static run stops at 28 periods of v75 times 1.6, 1.4,
1.2 for v25, v50, v75 (1.6 for all before; v25's and v50's periods are at most 1.49 and 1.26 of v75's, at
ss, 1.71 V, -40 C); the preset run ends one reference cycle past the last window (three before). 153.6
thousand iterations at tt. Every figure is the same to the last printed digit at tt, ss_hot, ff_cold,
sf_cold, fs_cold and at ss, 1.71 V, -40 C (the model bench's extra run; scratch run, 20:27 UTC).
Run: `signoff sim signoff/kagero.toml preset --corner C -j 1`, the former deck (97a682d) and this one side
by side (8-core 2.6 GHz Xeon, load 6-8 from other runs), CPU s former / new: tt 103.1 / 93.8 (20:13 UTC)
and 163.6 / 148.7 (20:20), ff_cold 124.7 / 112.6 (20:15) and 196.9 / 173.5 (20:23), ss_hot 165.6 / 140.3
(20:17), sf_cold 114.5 / 106.3 (20:31), fs_cold 118.3 / 103.4 (20:33): 7-15 % less.
Tried and left:
- bypass=1: the calibration read 0.40 ns for 10 ring periods (28.96 ns); the preset run ran past 10 min.
- reltol 2e-3: 1 % fewer iterations; fstat_v75 0.005 % and err_v75 0.0023 points off.
- vntol 1e-4: as many iterations; err_v25 0.0057 and code_err 0.024 points off.
- abstol 1e-10: 2.2 % fewer iterations, figures within 0.0006 points (code_err 0.002): not worth a
  tolerance.
- calibration at 40 ps: a step 0.049 % longer moved fstat_v25 by 0.007 %, err_v25 by 0.0041 and code_err
  by 0.018 points, about six times what trap's h^2 error alone predicts; the step stays as it was.
- calibration stopped two periods past rise 15 (stop when time > t, resume): 46 % fewer of its
  iterations at tt and fb within 1e-6, but ngspice prints "Too many iterations without convergence" and
  "simulation interrupted" at each stop, and the model bench's ngspice() takes the latter for a failure.
- the sparse solver in place of KLU: no faster on the calibration run, and fb moved by 8 %.
- vstat by `alter @Vst[dc]` with no reset (note 296): four resets of 0.42 s of CPU each saved, but the
  operating point from the last run's solution starts the ring later (calibration fa 12.8 ns against
  7.0), the step 0.1 % longer: fstat_v25 0.006 %, err_v25 0.0033 and code_err 0.011 points off.
Open: the preset run is 83 % of the deck; a much cheaper deck needs fewer unknowns a time point, which
are the blocks' netlists and the kit's models, not the bench.
