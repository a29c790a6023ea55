# 164 crossing corners: duty at ss_cold, static phase error at ff_hot, bias start-up
Seen: make crossings (benches/crossings.py, the blocks of 2026-12-21 01:21 UTC, one run at a time, 30
core-minutes): each block's shortest bench at ss 1.71 V -40 C (resistors and capacitors high), ff 1.71 V
105 C (low), tt 1.8 V 27 C with high and with low resistors and capacitors. Misses against the locked
limits: duty_high 111.4 % at ss_cold (its 800 MHz case measured f800_mhz = -99.2: clk_out gave the
deck no usable edges there; duty_800_pct is then no duty); static_phase_error 135 ps at ff_hot (limit
100). Every other row met: divider 0 errors (ring 1213-1516 MHz), preset_settle 0.086-0.283 %, pump gain
sign, dead zone <= 0.68 ps, every oscillator row (mid_low 195-333 MHz, mid_high 1003-1293 MHz). Without a
row: the bias unit current is 6.75 uA at ss_cold and 14.55 uA at ff_hot (10.0 at tt, note 026); the
bias start-up (pd release to nbias within 2 mV, nbias filter in) took 234 ns at ss_cold, 164 and 922 ns
with high and low R and C at tt, and at ff_hot nbias did not settle within 1 us (t_start_ns unmeasured).
The trim windows read 0.28 % at ss_cold, above the 0.2 % target (note 163).
Cause: not found here; each is for its block's bench: the output buffer at 800 MHz, 1.71 V and -40 C with
slow devices and high R and C; the pump's static error at 1.71 V and 105 C with fast devices; the bias
core's PTAT lean (note 026) and the nbias filter's bypass time (note 163).
Fix: open, each a row of signoff/pending (crossing/...). Rerun: make crossings.
Rerun on the blocks of 2026-12-21 03:02 UTC (pump of note 140, nbias filter of notes 240 and 246, ring of
note 242; make crossings with four runs at a time): duty_high 100 % at ss_cold (the 800 MHz case again gave
no usable edges) and static_phase_error 135 ps at ff_hot still miss; every other row met (preset_settle at
0.086-0.270 %, the v75 window at ss_cold 0.27 % above the 0.2 % target); bias unit current 6.75 uA (ss_cold) and 14.55 uA (ff_hot), start-up
234 ns (ss_cold), 133 ns (ff_hot), 133 ns (tt, low R and C).
