# 005 the transistor loop does not settle at ss_hot: a 1 ns limit cycle
Seen: loop bench, ss_hot, 2026-12-20 (signoff sim ... loop --corner ss_hot): band 0, V800 = 0.803 V
(0.47 vdd), Kvco = 385 MHz/V, code 9; pe0 = 1992 ps, then the phase error swings between -1.0 and +1.2 ns
with a period of about 240 ns to the end of the run (pe_late_ps = 1194, f_out_mhz = 813.2 over the last
100 ns), and vctrl between 0.75 and 0.85 V. The same bench locks at tt (pe_late_ps = 98), sf_cold (6.8) and
fs_cold (155).
Cause: not found yet. A linear estimate of the loop at ss_hot (R = 21.2 kOhm, C1 = 25 pF, the
filter's C2 plus the pump's dummy-buffer gate, f_c about 2 MHz) still gives some 55 degrees of phase margin,
so a large-signal effect is suspected: at ss_hot Icp(9) is about 24 uA, more than the about 20 uA that the
pump's dummy buffer can source or sink (the pump's design figure), and the code-change kick of note 004 is
larger there. Not yet checked by a run.
Fix: open (signoff/pending, kagero:spec:lock). Next: the pump's dummy buffer sized for Icp(15) at every
corner, then the loop at ss_hot again.
