# 350 the loop misses lock from the logic's own preset at four corners
Seen: loop bench from the preset the logic sets itself (its band, trim code and tap from its own count
windows on the ring at the closed runs' step), a 2 ns phase error of either sign, sim loop 23:24
(`signoff sim signoff/kagero.toml loop --corner C`, one run folder a corner, 2026-12-22 23:24-23:58 UTC):

| corner | band, code, tap | ring at the tap | pe_late_ps leading / lagging | settle_ns |
|---|---|---|---|---|
| tt | 1, 14, 3 | -0.49 % | 41.4 / 336.6 | never (lagging) |
| ss_hot | 0, 15, 7 | +0.80 % | 559.3 / 228.6 | never (leading) |
| ff_cold | 3, 12, 4 | -1.46 % | 214.7 / 564.2 | never (lagging) |
| sf_cold | 2, 10, 9 | -0.92 % | 181.9 / 440.4 | never (lagging) |
| fs_cold | 1, 11, 5 | -0.17 % | 72.3 / 228.0 | 706.7 |

The bench before started from V800, the exact 800 MHz voltage, in its own band with its own code and the
reference leading only: 70.8-136.7 ps (CI 22:29).
Cause: two parts add at 0.7-0.8 us. The 2 ns step alone leaves 125-135 ps (the sampled model on each run's
tables, started in frequency lock: -125 ps leading, +122 ps lagging at tt). The frequency error at the tap
adds 26-39 ps for each 0.1 % (tt 28, fs_cold 30, ss_hot 39; the same model from the tap), with the sign
that the phase step has when the ring is slow and the feedback leads, or fast and the reference leads. The
lock row so leaves about 0.3-0.4 % for the preset. The taps are 1.3-1.7 % of frequency apart at these
bands, and the tap law, tap = round(16 c75 (ct - c25) / (ct Delta)), takes 1/f as linear between v25 and
v75: at ff_cold it gives 3.88 where 800 MHz lies at 4.94 (kagero_osc ring runs at taps 4, 4.5 and 5:
788.30, 794.37, 800.77 MHz, scratch, 23:36 UTC). The model bench's cold starts used these taps too;
nothing held their close to 0.7 us.
The ring the logic counts in this bench is simulated at the closed runs' 50 ps step: the model bench's
ring deck at its own step (about 20 ps) reads band 1 at tt 0.5 % faster than kagero_osc at 50 ps, and at
50 ps within 0.04 % of it (762.44 against 762.76 MHz at v25, 853.58 against 853.56 at v50; scratch, 23:14
UTC), so the counts come from the ring the closed runs hold.
The feedback-leading run first closed on an edge where the detector held an up pulse from the last open
write's reference edge: 5 ns of up current, then an 18 ns pulse, -8.4 ns at 105 ns (tt). The closing
feedback edge is now the third after the open writes, so the detector holds a dn pulse when the pair
begins.
Fix: none in this note; the rows lock and lock_typ stand in signoff/pending with these figures.
