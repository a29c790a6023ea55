# 161 preset buffer: a 15 mV static error at v75, then slow settling, a dead output switch and nbias
Seen: preset bench (benches/preset.sp, first runs of 2026-12-21 from scratch decks): with the first
buffer, two 5-transistor followers (nfet_lvt and pfet_lvt inputs, 2 x 120 uA), vctrl held 5.9 mV low at
v50, 2.5 mV high at v25 and 14.8 mV low at v75 (tt): window errors -0.38, +0.16 and -1.55 %, code +12.2 %
(preset_settle missed). A first folded cascode with 240 uA of output met tt but not the trim target at
ss_hot: v75 still 74 mV low after the 6 settle cycles, window -0.32 %, code +3.0 %. At sf_cold v75's
window read -3.4 % (code +21.6 %): po reached the tap in 3 cycles, vctrl 50 cycles later. With the
filter on nbias (2 MOhm, note 184) v25's window read -0.20 % at tt and -0.26 % at sf_cold.
Cause: a 5-transistor follower's gain is gm ro ~ 15, and its mirror's two sides sit 0.2-0.4 V apart at
the ends of the taps' range, so its balance point is 15 mV off there. Then the small-signal time constant
on 34.5 pF (gm ~ 0.7 mS, one input pair active at v75 and 1.71 V) was ~50 ns. The output switch to C1's
plate, nominal-vt devices, is nearly off on both sides at 1.0-1.1 V with 1.71 V and -40 C (~10 kOhm on
30 pF). The buffer took 23 nbias units, whose load on the filtered nbias moved with the tap.
Fix: a folded-cascode follower (nfet_lvt and pfet_lvt pairs, lvt cascodes, low-voltage cascode mirror,
gain ~ 10^3), 180 uA tails and 360 uA fold sources, so the output slews 360 uA either way; lvt devices
in the output switch; its bias from one 20 uA pbias mirror into local diodes, none from nbias. Static
error 0.6 mV at v25 and -1.1 mV at v75 at worst over the five corners (scratch dc decks, 2026-12-21).
Preset bench, signoff sim, 2026-12-21 01:05-01:11 UTC (output switch lvt, before the nbias filter):
freq_err_pct 0.044 / 0.081 / 0.034 / 0.100 / 0.091 and code_err_pct 0.41 / 0.91 / 0.25 / 0.61 / 0.57
at tt / ss_hot / ff_cold / sf_cold / fs_cold. The final buffer (local bias), with the nbias filter's
resistor shorted (scratch, 01:30 UTC): 0.068 / 0.096 / 0.068 at tt / ss_hot / ff_cold and 0.084 at
fs_cold, code 0.53 / 0.89 / 0.42 / 0.56 %. With the filter in place see note 163. Current 0.9 mA
while preset = 1 (tt), nothing otherwise.
