# 316 preset: v50t's window reads 2.1 % fast at ss, 1.71 V, -40 C
Seen: preset deck at ss, 1.71 V, -40 C, res and cap high (the model bench's extra run; scratch copy with
the ss_hot header at .temp -40, 2026-12-21 20:27 UTC, former and present deck alike): err_v50t_pct 2.107,
err_v75_pct -0.282, err_v25_pct -0.134, err_v50_pct -0.074, so freq_err_pct 2.107 against preset_settle's
1 %, a row that does not run at this combination. vctrl against v50's tap value (20:29 UTC): +213 mV at
tt2 (the step down from v75), +143 mV at the window's start six cycles later, +79 mV at 4.50 us, +24 at
4.70, +1.6 at 5.00, 0.0 at 5.30 us; vcz within 4 mV of vctrl on this step, t8 within 0.3 mV of its dc
value. On the step up to v75, vctrl is 59 mV low at the window's start; slew_v_us 4.1 (6.8 at ss_hot).
Cause: not measured. vctrl itself falls slowly (0.6 V/us over the first 120 ns, then a time constant of
170-230 ns) and vcz follows it, so the cause is the buffer's sinking side or its output switch on about
35 pF, not the filter's R. Note 161 found the first output switch nearly off at 1.0-1.1 V at 1.71 V and
-40 C.
Fix: none yet (the buffer is in cp). The model bench reads these window errors at this corner for its
trim cases.
