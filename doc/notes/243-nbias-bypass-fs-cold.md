# 243 nbias filter's bypass switch near off at fs_cold
Seen: start-up transient of bias, c2d and ring at fs_cold (scratch, 2026-12-21): with the bypass a
nominal-vt nfet W=1, nbias was 0.813 V at 0.5 us and 0.821 V at 1.5 us against the diode's 0.873 V, and
still rising with Rf Cf's 9 us time constant; tt, ff_cold and sf_cold were within 0.3 mV.
Cause: the switch's source sits at nbias (0.87 V) with its body at vss: at -40 C its threshold with the
body effect is near the 0.84 V of gate drive left at 1.71 V, so it passed only a few uA.
Fix: an lvt nfet W=2 (about 2 kOhm at sf_cold): nbias at 0.5 us within 0.4 mV of its value at 1.5 us at
fs_cold, the ring's frequency at 0.62 us within 0.11 % of that at 1.45 us (scratch, 2026-12-21).
