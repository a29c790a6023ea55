# 354 the 33-tap tree slowed v50's trim window at ss, 1.71 V, -40 C
Seen: the model bench at ss, 1.71 V, -40 C with the 33-tap pump (sim model, 2026-12-23 01:03 UTC): the
preset deck's v50t window 2.77 % fast against 2.11 % with the 17-tap tree (CI 22:29), and the bandwidth
after trim there 1.504-3.751 MHz against 1.613-3.614.
Cause: the tap reaches the preset buffer's input pair (about 0.5 pF of gate) through six transmission
gates in series, one more than before, each W 1/2 at mid-rail, where at 1.71 V and -40 C both devices are
barely on; the input then trails the tap when the buffer slews, the cause note 316 left unmeasured.
Fix: the tree's gates W 4/8. The preset deck there (signoff sim preset --corner ss_hot --at temp=-40,
01:1x-01:3x UTC): v50t window 2.77 % at W 1/2, 0.512 % at W 2/4, 0.262 % at W 4/8; at the five corners
0.094-0.151 % at W 4/8 (0.095-0.152 % before). The wider gates load the midpoints more: a preset from VDD
to tap 1 at ss_hot is 2.7 mV off its dc value at 320 ns (1.9 mV at W 1/2 and W 2/4), to tap 31 from 0 V
1.8 mV as before, even taps within 0.4 mV (scratch decks of bias, cp and lpf, 01:3x UTC).
