# 122 model ring table 1.6 % fast and its gain 9 % low against the transistor loop
Seen: model bench's ring table at tt (bias, c2d, ring_core and 5 fF on rp and rn, as the vco bench): band 2
at 0.99717 V read 813.0 MHz and Kvco 465 MHz/V, where the transistor loop measured 800.0 MHz and 511 MHz/V
at the same control voltage (tests/cases/tables_tt.json of 2026-12-21 01:48 UTC against the loop bench's
scratch run of 01:41 UTC); the model's step response then differed from the transistor loop by 11.1 % of
the 2 ns step.
Cause: the 5 fF estimate of the divider's and output buffer's inputs on rp and rn: their real input
stages load the ring more (the frequency falls) and change the slope of 1/f in vctrl (the gain rises).
Fix: the ring deck holds div2 and outbuf into 100 fF on rp and rn, as kagero_osc does: 800.8 MHz and
515 MHz/V at 0.99717 V, and the step response within 7.0 % of the transistor loop (signoff sim
signoff/kagero.toml model --corner tt, 2026-12-21 02:30 UTC). div2 is held in reset (its input stage loads
the ring as when it runs, within 0.007 % at tt): running, its operating point at sf_cold fell through to a
transient op that had not ended after 10 minutes. The deck is about twice as slow; each band's step
lengths and time step now follow the periods its neighbour measured.
