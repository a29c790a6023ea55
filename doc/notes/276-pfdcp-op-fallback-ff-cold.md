# 276 pfdcp: two operating points at ff_cold need ngspice's transient fallback
Seen: CI 16:06 (.ci/run on a clean clone of f8cae81, 2026-12-21), pfdcp at ff_cold: the 8 operating points
of codes 8 and 15 at 0.75 vdd failed gmin and source stepping and converged by the transient fallback
(signoff's note: "an operating point converged only by ngspice's transient fallback"); the same in tt sample
13. The deck of 529939e, rerun at ff_cold (signoff sim, 2026-12-21 17:38 UTC), converged at every point by
gmin stepping: phi0 22.61 and 23.35 ps there against 21.99 and 23.37 now; spe_max_ps 24.65 in both.
Cause: not measured. The cheaper deck sets code and vctrl by controlled sources (gain altered) in place of
altered dc sources, starts every point from the detector's flip-flops low with no held-state points before
it, and no longer resets between sections; which of these leaves gmin stepping without a path at those
two points is not known.
Fix: none yet (signoff/pending, bench/pfdcp_op_fallback); the row's figure is 24.65 ps against 100.
Later: note 302 found the cause (the transient fallback does not hold the detector's .ic, so code 8 ran with
pfd_wide's seen latch set), and the deck of note 300, Newton from a nodeset, reaches those points with no
fallback; the pending row went with it.
