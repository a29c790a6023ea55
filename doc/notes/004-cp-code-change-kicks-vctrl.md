# 004 a pump-code change with the pump off moves vctrl by 15 mV
Seen: loop bench, tt, 2026-12-20, first run of the whole transistor loop with secant and gain pre-runs
of kagero_osc (no detector, no pump): the loop locked (settle_ns = 179.1, pe_late_ps = 27.0) but the phase
error at the closing edge was 956 ps, not 2 ns: vctrl, set to 1.0092 V by .ic, rose 15 mV in the 35 ns
before the loop closed, while cp_en was still 0. A pump alone (bias, cp; vctrl and vcz forced, cp_en = 0,
code stepped 0 -> 6 at 5 ns) drew +0.81 uA into vctrl over 10-50 ns, -1.06 uA over 50-100 ns and
+0.20 uA over 100-200 ns, and 1 nA after 250 ns; the static leakage with up held high is 0.7 pA.
Cause: the code steps at the logic's first clock (reset values) and at the TRIM write switch the pump's
sources on; the dummy node and the replica loop settle over ~200 ns, and the dummy buffer's input pair
(nfet_lvt W=8 L=4, pfet_lvt W=16 L=4: 96 um2 of gate on vctrl, 0.5-0.8 pF by the oxide capacitance, an estimate not simulated: more than C2) couples its tail's move
into vctrl. The same gate area adds to C2 in the loop.
Fix in the bench: the two gain pre-runs hold the whole kagero_top, so the closed run starts as they did
and pe0 is again 2 ns (benches/loop.py). Open in the pump: a smaller or cascoded dummy-buffer input, so that
a code change with the pump off leaves vctrl within 1 mV (signoff/pending, cp/code_change_kick).
