# 300 pfdcp: an operating point cost 700-3300 iterations of gmin stepping on average
Seen: pfdcp deck of 97a682d, each corner's run deck rerun with `ngspice -b` and `rusage` (2026-12-21,
20:27-20:33 UTC, 8-core 2.6 GHz Xeon): of a run's Newton iterations the 34 operating points took tt 25.8k of
46.8k, ss_hot 48.8k of 68.8k, sf_cold 112.8k of 135.1k, ff_cold 55.8k of 77.1k, fs_cold 24.3k of 46.4k, tt
sample 1 38.2k of 58.2k; the 10 ns transients 20-22k a run. Each point started gmin stepping from zero; at
ss_hot 28 of 34 and at sf_cold 30 of 34 failed it and went on to true gmin or source stepping. A phase's
operating point is the same circuit as its point's first (note 275), but ngspice solves each one again, and
the one-cycle charge needs it (note 275).
Cause: Newton from zero does not converge on the pump, and a rough start does not help: with the ladder
alone, or the ladder, the Ru string and the logic rails, Newton still failed at ff_cold and sf_cold; a start
left without the detector's, the bias core's, the preset buffer's or the cascode bias nodes failed at
sf_cold even with every other node exact; a start from another corner's or another vctrl's solution failed
at ss_hot and sf_cold; and gmin stepping forgets its start (it begins from zero at 1e-2/factor).
Fix (benches/pfdcp.sp): a `.nodeset` of the operating point at tt, code 8, 0.5 vdd: the ladder's node k at
k/64 vdd, the Ru string from t0 down, the tap tree at its taps, the enables at vdd/2, 94 rails at 0 or vdd,
the other 69 nodes as solved at tt (265 nodes); Newton first (`noopiter` gone), then gmin stepping in 100x
steps (10x, the default, left two ss_hot points to source stepping, note 301; gmin stepping first in 1e10x
steps, a shunted Newton from the start, cost sf_cold and ff_cold more). Most points at tt, ss_hot and the
samples now converge by Newton, sf_cold and fs_cold by one gmin stepping; no run below used source stepping
or the transient fallback. Iterations a run (`ngspice -b` on the new run decks, 21:29-21:33 UTC): tt 26.9k,
ss_hot 29.3k, sf_cold 50.0k, ff_cold 51.0k, fs_cold 46.0k, tt sample 1 23.5k; ss_hot samples of seeds 1 and
2 (the ss_hot deck with the mismatch switch, ngspice -b, 21:00 and 21:33 UTC) 71.4k -> 31.7k and 74.9k ->
20.7k.
Run: `signoff sim signoff/kagero.toml pfdcp --corner C --at vdd=V --at temp=T --samples 0 -j 1`, the tree of
97a682d and the tree with the new deck side by side, two runs at once (2026-12-21, 21:08-21:28 UTC), CPU s
before -> after: tt 57.6 -> 34.9, ff_cold 97.0 -> 73.2, sf_cold 125.1 -> 60.3, ss_hot 113.0 -> 30.8, fs_cold
89.5 -> 90.9, ff at 1.71 V, 105 C 87.1 -> 53.8; tt with `--samples 3` (four runs) 200.0 -> 101.0; the
planted faults at tt: icp_bit_open 43.8 -> 23.0, pfd_no_delay 37.4 -> 22.5, pump_polarity 37.9 -> 24.0;
icp_bit_open at sf_cold 217.9 -> 48.5, pump_polarity at ff_cold 79.1 -> 64.5. Weighted by the 71 pfdcp runs
of a whole signoff run, about 98 -> 40 core-minutes on this machine. Figures, same runs: every phi0 within
0.03 ps of the deck before at tt (largest 0.004), ss_hot (0.000), sf_cold (0.026), fs_cold (0.000), ff at
1.71 V, 105 C (0.001) and ff_cold but its two points of note 302; spe_max_ps unchanged but sf_cold 52.329 ->
52.303 (ff at 1.71 V, 105 C 134.92 and its row's miss as before); gain_sign and dead_zone_ps unchanged at
every corner; tt samples 1-3 spe_max_ps 90.862 -> 90.851, 36.232 -> 36.232, 34.362 -> 34.387 (phi0 within
0.03 ps), the ss_hot sample decks 125.658 -> 125.658, 35.206 -> 35.217. Every operating point is the deck
before's solution within 0.5 mV (largest at xp.xsmp.s, next to vdd) but those of note 302. The faults still
fail their rows: static_phase_error 150 ps (icp_bit_open, tt and sf_cold), dead_zone 20 ps (pfd_no_delay,
tt), gain_sign -1 (pump_polarity, tt and ff_cold).
Open: the start is tt's solution: after a block changes it costs time (Newton falls back to gmin stepping),
and the phi0 of a point may move by a few hundredths of a ps (note 303). pump.sp holds up or dn high at its
operating points: the start does not fit it, and it keeps its gmin stepping.
