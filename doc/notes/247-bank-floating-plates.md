# 247 an off bank bit's plate floats: the ring runs 1-2 % slow for microseconds after a start
Seen: bias, c2d and ring in band 1 at v50, tt (scratch transients of 2026-12-21, the 2x ring of note 242):
from the operating point 859.0, 859.0, 858.9 MHz at 0.22, 0.7 and 2.9 us; from standby (pd falling at 1 ns,
kick at 200 ns) 842.8, 845.0, 848.6 MHz: -1.9 % and still -1.2 % at 2.9 us, as note 162 found with the
former ring.
Cause (likely): an off bit leaves its capacitor's bottom plate on the off switch's drain junction alone; its
charge depends on how the ring started and relaxes through junction leakage over microseconds.
Fix: open. A pfet W=0.42 L=20 from each plate to vdd, on while the bit is off, fixed the level but its 8 um2
of gate loaded the plate like an on bit (band 1 at 658.7 MHz instead of 859.0, same run). A tie needs
megohms with femtofarads at the plate (a narrow xhigh_po resistor, or a minimal leaky device).
