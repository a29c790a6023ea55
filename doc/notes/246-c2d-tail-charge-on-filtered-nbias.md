# 246 c2d's tail gates moved the filtered nbias by millivolts on every preset step
Seen: preset bench (note 163, runs of 2026-12-21 with the nbias filter of note 240 and c2d's long tails
of note 241): freq_err_pct 1.4-3.5 % at ss_hot, ff_cold, sf_cold and fs_cold against at most 0.10 % before,
nbias 6.6 mV (v50) and 16 mV (v25) below the diode's node at fs_cold. Scratch transient (bias, c2d, ring
in band 15, vctrl v50 -> v25 -> v75 at 0.3 and 1.8 us, fs_cold, 2026-12-21): nbias - nbd -9.9 mV 0.3 us into
the v25 step and -8.5 mV at its end, +6.0 mV and +5.0 mV in the v75 step.
Cause: the vctrl-side tail falls into triode near v25 and its drain follows vctrl; c2d's tails had 2 x 144
um2 of gate on nbias, so each step moved tens of fC of channel charge onto a node that
Rf (2 MOhm) drains with a ~10 us time constant, and every ring tail saw the error.
Fix: c2d's tails take their gate from a local diode (nbc, a stack of the tails' own units fed through a
1:1 pfet mirror from a stack on nbias at a fixed drain); the filtered nbias sees only gates whose drains
do not move. Same transient: +0.12 / +0.17 mV in the v25 step, +0.05 / +0.01 mV in the v75 step (tt and
sf_cold within 0.26 mV). c2d's
noise referred to vctrl 36 nV/rtHz at 1 MHz (35.6 without the local diode), tails 145 uA at tt, 4.0-4.1x
the former tails' current at the five corners (scratch, 2026-12-21). Cf went back to 20 x 20 um (3.3 pF),
since the tails' 2.4 pF no longer load nbias.
Preset bench deck (a scratch copy of benches/preset.sp run by ngspice on the final blocks, 2026-12-21):
freq_err_pct 0.108 (tt), 0.096 (ss_hot), 0.151 (ff_cold), 0.147 (sf_cold), 0.144 (fs_cold); code_err_pct
-0.37, +0.20, -0.65, +0.02, -0.34.
