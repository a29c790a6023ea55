# 242 ring noise 3-5 dB over its -95 dBc/Hz target: the ring at twice the current
Seen: jitter bench at tt (scratch run of 2026-12-21): the ring 9.5 ps of 22.2 (L(1 MHz) -89.5 dBc/Hz,
flicker corner 71 kHz); with the bias filtered (note 240) and c2d quieter (note 241) the ring alone would
hold the total near 10 ps. The mux's steering pair led the white noise (24 %), it and the tails of cells 1
and 2 the flicker.
Cause: each stage at 160 uA into 2.8 kOhm: the noise charge against the swing's charge sets the ring's
white phase noise, and the loop's 2.2 MHz bandwidth leaves the noise near 1-2 MHz in the output.
Fix: every stage at 2x: pairs and steering pair m=2, tails m=32 (320 uA), loads 1.4 kOhm (res_high_po_1p41
L=4.86), bank capacitors 2, 4, 8, 16 Cu and switches 2x, wire-load estimates 48 fF: the same delays at
twice the current. vco bench (signoff sim, all five corners, 2026-12-21): every row met, the tt figures within 2 %
of the former ones; ring current 1.80 mA instead of 0.79 at tt. Jitter bench with notes 240, 241, 246 and this
(scratch runs of benches/jitter_meas.py through build/tools/scratch_cmd.sh, 2026-12-21, 800 MHz, N = 16,
10 kHz-25 MHz, reference floor -150 dBc/Hz), total / ring / c2d / bias / pump / filter R in ps:
tt 8.06 / 6.70 / 3.62 / 1.45 / 1.31 / 1.77 (L(1 MHz) -92.7 dBc/Hz), sf_cold 8.74 / 7.27 / 3.88 / 1.84 /
1.30 / 1.83 (-91.9), ff_cold 7.54 / 6.20 / 3.50 / 1.47 / 1.02 / 1.71 (-93.3), ss_hot 7.19 / 6.16 / 2.75 /
1.59 / 1.10 / 1.53 (-93.5), fs_cold 7.32 / 6.22 / 2.55 / 2.14 / 1.18 / 1.53 (-93.1). The ring is still
1.5-3 dB over -95 dBc/Hz at 1 MHz; the jitter limit is met without it.
