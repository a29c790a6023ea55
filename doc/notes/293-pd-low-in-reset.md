# 293 pd low in reset: the bias started during the supply ramp
Seen: bias bench deck (doc/notes/240): with pd low through a 2 us supply ramp the nbias filter's bypass timer runs out before the mirrors reach their current, and nbias starts 9.7 mV low, settling over about 10 us; rtl/kagero_logic.sv reset pd to 0, so that is the power-up of the IP held in reset (logic bench, pd_in_reset: pd 0 at rst_n's fall and through the reset, the six new logic cases on the RTL before the repairs, 2026-12-21 14:40 UTC: 6 failures).
Cause: pd took CTRL.standby's reset value; nothing held the bias off until the logic left reset.
Fix: pd resets to 1 and falls at the first reference edge after the release (CTRL.standby = 0), so the bias and its filter start from the release; a write of enable lands on that edge at the earliest, so the cold BIAS wait (25 cycles) runs from pd's fall at worst, the case the preset bench runs (pd's fall with C1 at 0 V). pd_in_reset passes (pd 1 from rst_n's fall through the second edge after it rises, 0 from the third), tests/test_regmap.py checks pd in both resets and at the first three edges after the release, tests/cosim_smoke.sp reads pd 1 at 45 and 105 ns (make logic, 2026-12-21 14:56 UTC: tests = 53, failures = 0; make test-logic, 14:51 UTC: 4 passed).
