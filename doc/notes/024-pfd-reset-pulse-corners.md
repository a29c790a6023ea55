# 024 pfd: reset pulse 284 ps at ss_hot (target 150-250 ps)
Seen: pfd bench (2026-12-20): reset_pulse_ps = 203 (tt), 151 (ff_cold), 188 (sf_cold), 284 (ss_hot).
Cause: the pulse is seven gate delays (NAND, rst driver, NOR to q, the output split); CMOS gate delay
spreads 1.9x from ff_cold to ss_hot, wider than the 150-250 ps window (1.67x), so no centring fits every
corner. The dead zone is not at risk (dz_5ps_ps 6.0-6.5 ps for a 5 ps error at every corner run); the
longer pulse costs pump noise and mismatch x pulse width in the static phase error at ss_hot.
Fix: not made. Kept centred near 200 ps at tt (the block's target); pending until the
pfdcp bench shows whether ss_hot's 284 ps matters for spe_max_ps.
