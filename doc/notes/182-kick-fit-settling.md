# 182 jitter bench: kick shifts biased by the ring's slow settling at ss_hot
Seen: jitter bench, ss_hot, 2026-12-21: edge-train fit residual 45 fs against 0.4 fs at tt; the kick shifts
moved by up to 0.2 ps with the number of cycles left out after each kick; ISF symmetry check 20 %.
Cause: bias and c2d still settle after 20 ns at ss_hot; the period drifts by about 0.001 ps a cycle, some
10 ps over a 140-cycle run, and a straight edge train pushed that drift into the kick shifts.
Fix: the fitted train carries a smooth trend (powers 2 to 5 of the edge index) beside the kicks' steps:
residual 0.2 fs, shifts the same to 1 fs whether 1.5 or 3 cycles are left out, symmetry 1.7 % (ss_hot, run of
2026-12-21).
