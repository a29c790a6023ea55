# 294 CTRL.cp_en and CTRL.preset reached the pins with enable = 0
Seen: logic bench, manual_disabled: CTRL = manual | cp_en | preset with enable = 0 drove cp_en 1 and preset 1, where the register description says they stay 0 (the six new logic cases on the RTL before the repairs, 2026-12-21 14:40 UTC: 6 failures); tests/cosim_smoke.sp expected the same 1s.
Cause: the manual values of cp_en and preset were gated by manual and standby only, not by enable.
Fix: both also need CTRL.enable (rtl/kagero_regs.sv), so a disabled IP never runs the pump or the preset buffer; band, icp, msel and vsel still follow their registers with enable = 0. manual_disabled passes (0 with enable = 0, 1 with it, 0 again when it drops); tests/test_regmap.py and tests/cosim_smoke.sp expect the new rule; the loop bench's vector (open writes with CTRL = 0, then enable | manual | cp_en) drives the same controls as before (make logic, 2026-12-21 14:56 UTC: tests = 53, failures = 0; make test-logic, 14:51 UTC: 4 passed).
