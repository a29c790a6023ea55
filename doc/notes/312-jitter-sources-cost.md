# 312 model bench: the jitter sources' decks, where their time goes
Seen: model bench, jitter step (`signoff sim signoff/kagero.toml model`, 2026-12-21 19:29 UTC): 72 s at tt and
78 s at ff_cold of the run's 441 and 581 s. Its decks rerun alone (ngspice -b, 19:36-19:54 UTC), CPU s at
tt / ff_cold: ISF kicks 20.6 + 14.1 / 12.5 + 14.3, unkicked run 3.9 / 2.3, ring noise 1.2 + 5.1 / 0.8 + 5.0,
nbias gain 4.4 + 6.0 / 3.5 + 3.5, detector overlap 5.1 / 3.9, pump, c2d, bias and filter noise 7.2 / 10.2.
Cause: the nbias gain's two transients ran at 10 ps (125 steps a cycle) for a difference of two
frequencies; every transient kept every node; the loop-noise deck made three ac runs, each with its own
operating point (gmin stepping there, 500-600 iterations each).
Fix (benches/jitter_meas.py): each transient deck saves only what it reads (the kick run's edges as before,
byte for byte); the nbias gain at 20 ps: 9.020e9 -> 9.005e9 rad/s per V at tt (-0.16 %), 10.521e9 ->
10.484e9 at ff_cold (-0.36 %), inside the 0.45 % that its six-digit edge times resolve; the ring's gain
at 1 kHz and the filter at 1 kHz and 1 GHz from one ac run (dec 1, 1 kHz-1 GHz: kvc, zlo and zhi as
before to six digits). Newton iterations, tt / ff_cold: nbias gain 22906 -> 14813 / 25393 -> 15050
(7040 -> 3540 time points), loop noise 7903 -> 6597 / 13995 -> 12075.
Figures (signoff sim model, HEAD against this change, same preset deck): tt jitter_ps 6.348 -> 6.348,
jitter_bias_ps 1.812 -> 1.810; ff_cold jitter_ps 6.380 -> 6.378, jitter_bias_ps 1.939 -> 1.931; every
other part as before. The jitter bench at tt (`signoff sim ... jitter --corner tt`, 21:05 UTC, HEAD beside
this change): k_nbias_mhz_per_v 1122.8 -> 1118.1 (-0.42 %), jitter_bias_ps 1.380 -> 1.376, jitter_ps 7.707
-> 7.706, every other figure as before; 52.6 -> 48.5 s of CPU.
Tried and left: KLU in the transient decks (the same Newton iterations, the CPU inside this machine's
spread, and the unkicked run's snapshots moved: jitter_c2d_ps 2.296 -> 2.299 at tt); 70 steps a cycle
(the kick fit's residual 5.3 fs against its 5 fs limit at tt); the 70 kicks in one transient (ISF step
about 18 % shorter, jitter_ps 6.3487 against 6.3484 at tt, but the parts moved by up to 0.069 ps: ring
5.393 -> 5.345, c2d 2.296 -> 2.351, bias 1.812 -> 1.881, the ISF's own spread between two kick plans).
Run: signoff sim model --corner tt --at vdd=1.8 --at temp=27 and --corner ff_cold --at vdd=1.89 --at
temp=-40 (2026-12-21, 20:36-20:45 UTC, tree of HEAD with this change); decks with Newton counts
(20:44-20:49 UTC); the jitter step alone from a run's tables and N = 16 lock (19:58-20:20 UTC).
