# kagero-clk review table

One line per finding of the design review (`../shared/design-review.md`, R1-R12) and per case of the
second review of the plan (issue 4, C1-C2): the test or run that covers it and where it stands. "Not yet
run" names the issue that brings the run. Every figure names the run that made it; runs are
`signoff sim signoff/kagero.toml BENCH --corner C` unless said otherwise, and CI's `signoff run` at the
end of issue 2.

## Design review R1-R12

| finding | covered by | stands |
|---|---|---|
| R1 middle halves must reach 400 and 800 MHz at every corner | vco bench rows range_mid_low, range_mid_high, mid_overlap at every corner; model outside_middle_count at N = 8 and 16 | run at every corner, schematic with wire-load estimates (vco bench, 2026-12-20): mid_low 193.9-252.6 MHz, mid_high 912.2-1411.0 MHz, mid_overlap >= 27.7 %: met at all five corners; outside_middle_count not yet run (model, next issue). CI figures: README |
| R2 extraction spread | marked wire-load capacitors in ring_core (about 0.65 of bare); vco bench on the extracted core at every corner | wire loads in the schematic (issue 2); the extracted run is not yet run: it comes with the ring core's layout (issue of the layout) |
| R3 trim on the local slope, Kvco proportional to f^2 | model bw_min/bw_max over every ratio, band and corner; cocotb case with the target at v25 and v75 | not yet run: the trim and the model come with the next issue. The loop bench already sets its code from the gain measured at its own lock point (benches/loop.py) |
| R4 gain count resolution (both fb edges, delta >= 23) | the same model rows with count windows forced to +-1 | not yet run: counters come with the next issue |
| R5 Icp R follows the trim, not the beta multiplier | pfdcp prints icpr_vdd = Icp(8) R / VDD at every corner; model bandwidth rows at ss_hot and ff_cold | pfdcp prints icpr_vdd: 0.2684 (tt), 0.2692 (ss_hot), 0.2679 (ff_cold), 0.2636 (sf_cold), 0.2657 (fs_cold), -1.5/+0.3 % about tt, inside +-4 % (pfdcp bench with the real detector, 2026-12-20); 0.244-0.282 over 30 mismatch samples at tt; the model rows are not yet run (next issue) |
| R6 preset settling | preset bench, row preset_settle | not yet run: the preset bench is not built (signoff/pending, kagero:spec:preset_settle); the pump's preset buffer and 17-tap tree exist (blocks/cp.spice) |
| R7 settling after CLOSE | model cold_start and relock at every ratio and corner | not yet run: model and sequencer come with the next issue; the filter's zero is at f_c/5 (blocks/lpf.spice) |
| R8 the loop bench finds its own 800 MHz control voltage | loop bench: open-loop pre-runs find V800 within 2 mV, .ic on vctrl and C1, code from the measured gain; prints f_out_mhz | run: loop bench at every corner (`signoff run`, .ci/run on a clean clone, 2026-12-20, 23:35 UTC): V800 by secant and gain pre-runs, code from the measured Kvco, pe0 1976.8-2000.6 ps (note 008), f_out_mhz 799.51-800.10 where locked; met at tt, ff_cold (since the ladder's .nodeset, note 007), sf_cold, fs_cold; ss_hot does not settle (note 005); figures: README |
| R9 lock flag measures phase, not frequency only | pfd's pfd_wide (blocks/pfd.spice); cocotb with the model for the lock detector | pfd_wide built (pfd bench at five corners (2026-12-20): wide at 0.3 / 1 / -1 ns reads 0 / 1 / 1); the lock detector and its cocotb cases come with the next issue |
| R10 count crossing at low fb | cocotb at fb = 15, 25, 50, 143 MHz over 10^4 windows | not yet run: counters come with the next issue |
| R11 standby droop | model relock after 1 ms, 100 ms, 1 s of standby at ss_hot | not yet run: model and standby logic come with the next issue; bias keeps its core alive in standby (blocks/bias.spice) |
| R12 benches that would pass a broken circuit | rows pump_gain_sign, dead_zone, band_step, divider; pfdcp prints the sweep edge when no zero crossing exists; the loop prints f_out_mhz; planted faults pump_polarity, pfd_no_delay, bank_bit_open, divider_slow | rows pump_gain_sign, dead_zone, band_step and divider run at every corner in CI; the loop prints f_out_mhz; pfdcp prints the sweep edge when no zero crossing exists; planted faults bank_bit_open, divider_slow, pump_polarity, pfd_no_delay and outbuf_skew (tests/faults/, signoff/kagero.toml) each checked to fail its row at tt (and divider_slow, outbuf_skew at all five corners) by the helper runs of 2026-12-20; CI runs them all; search_direction, trim_ignores_n, lol_not_sticky come with the logic (signoff/pending) |

## Second review of the plan (issue 4)

Each case was read against the plan (architecture.md) as it stands; nothing of the sequencer exists yet, so
none could be simulated in this issue. Both held for the plan.

| case | what it says, in short | covered by | stands |
|---|---|---|---|
| C1 ratio written in standby, PRESET or CLOSE keeps the old band | the plan restarts the sequence only for writes during SEARCH or TRIM; after a ratio or band write in standby, PRESET or CLOSE, codes_valid stays set and CLOSE (which has no time-out, and in which loss of lock can't be judged) runs on a band that can't reach the new target, with no lock and no failure flag | rule for the sequencer (next issue): in every state a write to RATIO or BAND clears codes_valid unless the new target count lies between the kept c25 and c75; CLOSE has a time-out that returns to SEARCH and sets STICKY.lol. Test: cocotb with the model, lock at N = 16, standby, write N = 8, leave standby: the IP searches again and locks; the same for a write during PRESET and CLOSE | held for the plan; not built yet (pending row case/c1_ratio_write_keeps_band) |
| C2 temperature drift trips vc_lo / vc_hi | vc_lo at 0.3 VDD sits only about 5.5 % of frequency beyond v25; a loop locked near v25 at 105 C that cools to -40 C follows to about 0.27 VDD, still inside the 0.25-0.75 VDD control range, yet 64 cycles of vc_lo declare loss of lock and drop a good clock for about 8 us | rule for the lock detector (next issue): vc_lo and vc_hi set STATUS.near_end only; loss of lock comes from pfd_wide, the fb count and a missing fb, which still catch a control voltage that has really run out. Test: cocotb with the model, a slow temperature ramp from 105 to -40 C while locked: lock stays high and near_end rises | held for the plan; not built yet (pending row case/c2_vc_lo_drops_good_clock) |
