# 162 the ring runs 1-2 % slow for microseconds after a standby exit in band 1
Seen: preset bench with the ring in band 1 (scratch copy of benches/preset.sp, tt, 2026-12-21, before the
nbias filter): every window read low against the static runs, v50's too: -1.30, -1.08, -1.04 % at 20
steps a period and -1.32, -1.09, -1.04 % at 50; 100 pF on c2d's input changed nothing, so neither the
preset nor ripple on vctrl. Band 15 reads within 0.1 %. Ring, c2d and bias alone at v50, band 1 (scratch
decks, tt): from the balanced operating point 853.28 MHz at 30 ns and 853.30 MHz at 1.4 us; from standby
(pd falling at 1 ns, start-up kick at 200 ns) 838.0 MHz at 0.23 us, 839.9 at 0.7 us, 843.9 at 2.9 us.
Cause (likely, not proven): a bank bit that is off leaves its capacitor's bottom plate floating behind
the off switch (band_bank.spice); its charge depends on how the ring started and relaxes over
microseconds. Band 15 has every switch on and no floating plate.
Fix: none in this note's blocks. The preset bench runs band 15; the oscillator bench and the model's
tables start the ring from its operating point, so in bands with off bits they may read 1-2 % fast
against a cold start or a standby exit (SEARCH and TRIM count in that time).
