# 010 c2d's first cut bent the tuning curve: flat below v25, twice the gain in the middle
Seen: vco bench (bands 0 and 15), tt, 2026-12-20: band 0 read 783, 787, 804 MHz at j = 0..2 and
1129 MHz at v75: the middle half spanned x1.40 (target x1.22) and the gain at v50 was ~0.8 f per volt
(target 0.44 f/V); in DC the mux's alpha ran 0.96 -> 0.025 and reached 0.88 already at v25.
Cause: a resistor-loaded degenerated nfet pair with source followers drove the mux's steering pair
directly, so alpha followed that pair's tanh of ap - an (steep in the middle, saturated at the ends), and
the vctrl-side device turned off below ~0.65 V.
Fix: c2d rebuilt as a degenerated pair whose two branch currents are mirrored into lvt diodes with a
common source, scaled replicas of the steering pair (half W at half current): the steering pair then
splits its tail in the ratio of the diode currents, alpha = I(v50 side)/80 uA, linear in vctrl where the
pair is linear. DC at tt: alpha 0.70 at v25, 0.50 at v50, 0.33 at v75 (run of 2026-12-20).
