# 261 the duty deck found no operating point at ff_cold under the outbuf_skew fault
Seen: .ci/run on a clean clone, 2026-12-21 03:14 UTC, fault outbuf_skew: the duty run at ff_cold failed
dynamic and true gmin stepping and source stepping, fell into ngspice's transient operating point and
had not finished after 10 minutes, so the fault showed nothing (the same deck without the fault
converged at every corner).
Cause: as in the loop decks (note 006): nodes that float with their switches off give the matrix no DC
path at ff_cold; the fault's skewed pair in the output buffer tipped this deck's operating point over.
Fix: the duty deck has rshunt = 1 TOhm (1 pA at 1 V) from every node to ground, like the loop bench:
with the fault, ff_cold converges in 65 s and duty_high reads 58.3 % (missed, as the fault must);
without it, ff_cold reads 50.05 / 50.13 % as before (signoff sim duty --corner ff_cold --samples 0,
2026-12-21 ~04:00 UTC).
