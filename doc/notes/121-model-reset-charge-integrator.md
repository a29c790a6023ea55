# 121 model bench read the reset's charge as 0 (integrator at -10 kV)
Seen: model bench, tt: q_rst_fc = -0.003, where the scratch runs of 00:45 UTC read -1.006 (signoff sim
signoff/kagero.toml model --corner tt, 2026-12-21 01:00 UTC; the pfd deck's log shows v(qn) = -10013 V
at both ends of the cycle).
Cause: the charge integrator Cq (1 pF) had only a 1 TOhm path to ground, so any dc current into vctrl at
the operating point set qn to volts or, here, kilovolts; at -10 kV the solver's relative tolerance
(1e-3 of the node) is 10 V, far above the cycle's fC / 1 pF.
Fix: Rq = 10 MOhm as in the pfdcp bench (qn at -0.36 mV), its loss over the cycle added back as the
integral of v(qn) / Rq; q_cycle = -0.348 fC at tt (scratch run of the pfd deck, 2026-12-21 01:12 UTC).
