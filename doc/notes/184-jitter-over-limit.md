# 184 integrated jitter over the 12 ps limit: bias noise on the ring's tails, then c2d and ring
Seen: jitter bench (benches/jitter_meas.py, model.noise, model.zdomain; 800 MHz, N = 16, 10 kHz-25 MHz,
reference floor -150 dBc/Hz), runs of 2026-12-21 01:05-01:10 UTC: 22.2 ps at tt, 26.0 at ss_hot, 22.9 at
ff_cold, 30.2 at sf_cold, 36.5 at fs_cold. By source at tt (ps): bias 16.6, c2d 11.0, ring 9.5, filter R 1.8,
pump 1.3, reference 0.26. The ring alone: L(1 MHz) = -88.7 to -90.3 dBc/Hz against the -95 dBc/Hz target.
Cause: nbias carried 95 nV/rtHz at 1 MHz and 50 nV/rtHz at 10 MHz (tt): the beta multiplier's core (XMN1,
XMP2, XMN2 and Rs, thermal; XMN1 and the nbias diode XMNB, flicker) reached every ring tail unfiltered, and
the ring's frequency moves 1.09 GHz/V with nbias (2.0 GHz/V at fs_cold). Referred to vctrl (Kvco 538 MHz/V)
the bias gave 167 nV/rtHz at 1 MHz, the c2d 109 nV/rtHz, where a flat 30 nV/rtHz alone costs 3.4 ps in this
loop (2.2 MHz bandwidth). In the c2d, the split tails XM3, XM4 (W=1 L=0.5 m=4 each, flicker) give 60 % of its
noise at 1 MHz and the replica diodes XMN1, XMN2 (thermal) lead at 10 MHz; the tails' noise is differential,
so it is alpha noise. In the ring, the mux's steering pair leads the white noise, and the steering pair and
the tails of cells 1 and 2 the flicker (corner 55-110 kHz).
Fix: in the blocks: a low-pass on nbias (note 240), the c2d at 4x current with W=4 L=4 tails (note 241),
the ring's cells and bank at 2x. Bias 1.6-2.3 ps, c2d 2.1-3.8, ring 6.2-7.3 (L(1 MHz) -92.0 to -93.5
dBc/Hz); 8.1 ps at tt, 7.1 at ss_hot, 7.6 at ff_cold, 8.8 at sf_cold, 7.5 at fs_cold (runs of 2026-12-21
01:49-01:55 UTC): inside the 12 ps limit at every corner, over the 6 ps target; the ring leads.
