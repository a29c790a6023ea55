# 262 the chord trim law misread the ring's gain at the cold corners
Seen: clean-clone CI run of 2026-12-21 04:04 UTC, model bench: bandwidth_low 1.540 MHz (ff_cold) and 1.556
(sf_cold) against 1.7, bandwidth_high 3.697 (ff_cold) against 3.4. With the counts as rounded and no spread,
the crossover after trim ran 0.76-1.28 of the target at ff_cold, 0.88-1.18 at tt.
Cause: the law code = round(K N c25 c75 / (Delta ct^2)) takes Kvco at the lock point from the chord of 1/f
between v25 and v75, exact only where 1/f is linear in vctrl. The ring's 1/f is S-shaped over the middle
half at the cold corners: at ff_cold band 12 the steps of 1/f a 1/16 VDD are -152, -180, -219, -238 ps
from v25 to v75, so the local slope is 0.77 of the chord at v25 and 1.13 at v75 (0.94 and 1.12 at tt, within
4 % at ss_hot; the run's tables). Besides, the model's closed-loop bandwidth is 1.34-1.41 f_c at every
corner, not the 1.6 first assumed, so f_c = 1.7 MHz put the centre near 2.3 MHz.
Fix: a third count at v50 (tap 8), taken after the middle-half check so a band step still costs two
windows, and the law
  code = round(K N c25 c75 c50^2 Delta / (ct^2 c50^2 Delta^2 + 4 G ct c25 c75 E (c50 - ct))),
  E = c50 (c25 + c75) - 2 c25 c75,
the chord law divided by 1 + G times the slope correction of a quadratic in 1/f through the three counts,
at the first-order lock position. The full quadratic (G = 1) overstates the curvature at the window's ends,
where the curve is closer to a cubic; G = 5/8 fits every corner best. FC_TARGET 1.8 MHz. Over the five
corner tables of that CI run (z-domain loop, counts rounded, R15's spreads: Delta 2 high with the code one
step low and the reverse), the bandwidth after trim spans 1.760-3.259 MHz, against 1.540-3.697 with the
chord law (a scratch script over the run's tables.json files, not kept, 2026-12-21 06:00 UTC; G 0.5:
1.779-3.426, G 0.75: 1.737-3.171 at 1.8 MHz). The model bench on the new law: bw_min_mhz 1.760-1.935,
bw_max_mhz 3.031-3.259, peak_max_db 0.930-1.581, cold_start_max_us 10.48-10.76 over the five corners
(.ci/run on a clean clone, 2026-12-21 08:22 UTC).
