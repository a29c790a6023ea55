# 240 bias noise on every tail: an RC low-pass at the bias's nbias output
Seen: jitter bench (benches/jitter_meas.py at tt, scratch run of 2026-12-21, band 2, V800 1.004 V): 22.2 ps
in all, of which the bias 16.6 ps; nbias carried the beta multiplier's noise (XMN1 flicker and thermal,
XMP2, XMN2, Rs) and the nbias diode's flicker to every ring, c2d, pump and divider tail, and the ring
moves 1.09 GHz/V with nbias (note 184).
Cause: the nbias diode's node was the consumers' gate line itself, so the only pole on it was the diode's
1/gm against the gates, far above the 2.2 MHz loop bandwidth.
Fix: the diode's node (nbd) reaches nbias through Rf = 2.0 MOhm (res_xhigh_po_0p35 L=270) into Cf (nfet
gate 20 x 20 um, ~3.3 pF) and the tails' gates (~1.5 pF): pole near 20 kHz; Rf's own noise has the same
pole. An lvt switch (note 243) shorts Rf in standby and after pd falls while nbias starts; a timer (a
1/160 copy of MP2's current into 50 fF) opens it 0.27 us (ff_cold) to 0.46 us (ss_hot) after pd falls. Jitter
at tt, the bias alone changed: 22.2 -> 14.7 ps, bias 16.6 -> 1.4 ps; with notes 241, 242 and 246 the bias is
1.5-2.1 ps at the five corners (scratch runs of 2026-12-21). Start-up, bias, c2d and ring from pd's fall
(scratch transients of 2026-12-21): nbias at 0.5 us within 0.1 mV of its value at 1.5 us at every corner;
the ring's frequency at 0.62 us within 0.14 % of that at 1.45 us (tt), 0.25 % (ss_hot), 0.02 % or less at
the cold corners; the unfiltered bias with the former ring and c2d gave 0.10 % at tt and 0.20 % at ss_hot.
Bias bench deck (a scratch copy, tt, 2 pF on nbias as the bench has it, 2026-12-21): t_start_ns 148 (102
before), t_powerup_ns 156 (62), powerup_dv_mv 9.7 (0): with pd held low through the bench's 2 us supply
ramp the timer runs out before the mirrors reach their final current, and the rest settles with Rf's
~10 us. Open: pd held high while the logic is in reset would restart the timer at every start.
