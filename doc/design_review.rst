kagero-clk review table
=======================

One row for each finding of the design review (R1-R19, R25-R27) and each case (C1-C5): the failing case, its
severity, the fix (or the reason for none), the test or run that covers it, and its result as far as a
run shows it today. Runs named in the table:

- **CI 08:39**: ``.ci/run`` on a clean clone of 31b6480, 2026-12-23, started 08:39 UTC: the loop bench
  closed from every preset that the logic sets (row C5).
- **CI 08:22**: ``.ci/run`` on a clean clone, 2026-12-21, started 08:22 UTC, as CI 04:04 below, on the
  three-point trim law (doc/notes/262), the count windows that start from a divider release
  (doc/notes/263) and the faster benches. Rows whose result it changed name it.
- **CI 04:04**: ``.ci/run`` on a clean clone, 2026-12-21, started 04:04 UTC, which runs the logic's
  tests and ``signoff run signoff/kagero.toml`` (every bench at every corner, the mismatch samples and
  the planted faults). Its transistor figures are the schematic's: every block as transistors, the ring
  core with wire-load estimates; no layout is drawn. Its model figures are the sampled and z-domain loop
  on tables measured on the schematic at each corner; the logic bench runs the RTL with the model on the
  tables of tt.
- **sim BENCH**: ``signoff sim signoff/kagero.toml BENCH --corner C``, at the corners and on the date
  given.
- **scratch**: a bench's script or a copy of its deck run outside signoff, on the date given.
- **logic 14:56**: the logic bench (``make logic``, tests/logic/run_logic.py) on the RTL with the
  repairs of R25-R27, 2026-12-21, ended 14:56 UTC: tests = 53, failures = 0. Each of its six new
  cases failed on the RTL before those repairs (the six alone, 14:40 UTC: 6 failures).

Severity: *high*, a binding row of the specification fails or the IP stops working; *medium*, a margin
or a stretch row is lost, or a fault hides from the benches without breaking a binding row; *low*, a
nuisance with no row at stake.

.. list-table::
   :header-rows: 1
   :widths: 6 22 10 20 20 22

   * - Id
     - Finding and failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
     - Result today
   * - R1
     - The middle halves did not reach 400 and 800 MHz at the corners. N = 8 at ff_cold: band 15's middle
       half started near 409 MHz, so the search could not hold 400 MHz in a middle half; N = 16 at
       ss_hot likewise at the top. The range rows passed, since they sit at the ends of the control
       range.
     - high: no lock at N = 8 or 16 at a corner.
     - Band centres 990 -> 290 MHz at tt; rows range_mid_low, range_mid_high and mid_overlap added.
     - vco bench at every corner (rows range_mid_low, range_mid_high, mid_overlap); model bench
       outside_middle_count (the RTL's cold starts at N = 8..16 around the sampled loop) at every corner.
     - CI 04:04, five corners: mid_low 195.98-331.79 MHz (worst ff_cold, limit 400), mid_high
       913.46-1435.9 MHz (worst ss_hot, limit 800), mid_overlap at least 25.402 % (ss_hot, limit 3);
       outside_middle_count 0 at every corner (model bench): met.
   * - R2
     - The extraction spread had no room: an extracted ring runs at 0.45-0.8 of its bare schematic. At
       0.45 and ss_hot f_high is about 694 MHz; at 0.8 and ff_cold f_low is about 461 MHz.
     - high: the range rows fail on the extracted core.
     - Wire-load capacitors in the schematic to about 0.63 of bare: 48 fF a node in ring_core with the
       cells at twice the current (999 against 1583 MHz bare, band 0, v50, tt; doc/notes/242); one
       re-centring of bank and RL after the first extraction; the layout script takes unit capacitor
       and RL as parameters.
     - vco bench on the extracted ring core at every corner.
     - Not measured yet: the ring core is not drawn, so there is no extraction. The schematic with the
       wire-load estimates meets every vco row at five corners (CI 04:04: f_low at most 305.06 MHz,
       ff_cold; f_high at least 1040.3 MHz, ss_hot; band_step at least 4.4422 %).
   * - R3
     - The trim used the middle half's average gain, but inside a band Kvco is proportional to f^2. A
       target at v75 got 1.22x the loop gain, at v25 0.82x: bandwidth 3.4-4.1 MHz and 1.5-1.6 MHz. An
       in-band ratio change rescaled by N_new/N_old moved the gain by (N_new/N_old)^2.
     - high: rows bandwidth_low and bandwidth_high fail.
     - code = round(K N c25 c75 / (Delta ct^2)) in kagero_trim; an in-band ratio change reruns the law
       with the new N. Then a third count at v50 and 5/8 of a quadratic's curvature in 1/f (the ring's
       1/f is S-shaped at the cold corners), FC_TARGET_HZ 1.8 MHz (doc/notes/262).
     - Model rows bw_min_mhz and bw_max_mhz over every ratio, usable band and corner, lock points at the
       target and at both middle-half edges; logic cases trim_law (200 rows against the law) and
       r3_trim_edges (synthetic table, targets at v25 and v75: code within 8 % of the local ideal).
     - CI 04:04, with the chord law: bw_min_mhz 1.540 (ff_cold) and 1.556 (sf_cold) missed 1.7,
       bw_max_mhz 3.697 (ff_cold) missed 3.4, at lock points near the middle-half edges where the ring's
       local gain is 0.77-0.86 (v25) and 1.13-1.21 (v75) of the chord. CI 08:22, three-point law: logic
       trim_law (252 rows, none off the law) and r3_trim_edges (largest code error 5.6 %, limit 8 %)
       pass; model bw_min_mhz 1.760-1.935 and bw_max_mhz 3.031-3.259 over the five corners: met.
   * - R4
     - The gain count was too coarse: Delta = c75 - c25 is 11.6-14.2 at N = 8, so 2 counts are 17 %.
     - medium: the trim's own error fills most of the bandwidth window.
     - Both fb edges counted: Delta at least 23, 8.6 % a count.
     - The model's bandwidth rows with Delta 2 counts high and low (R15's spreads); logic cold starts
       at N = 8..16 check Delta at least 23.
     - CI 08:22: Delta 38-72 in the logic bench's cold starts at N = 8..16 (at least 23): met; each window
       now counts from a divider release, so its start carries no quantization (doc/notes/263). The
       model's rows with Delta 2 high and low: see R3 and R15.
   * - R5
     - Icp R followed the beta multiplier, not the trim: the bandwidth moved x0.75 at ff_cold and x1.32
       at ss_hot before any other spread.
     - high: the bandwidth rows fail at ss_hot and ff_cold.
     - Iunit = 0.375 VDD / (4 Ru): an op-amp forces tap t0 across Ru (21 segments of the filter R's
       res_high_po_1p41), R and VDD cancel against the trim; Icp(1) R / VDD = 0.0179 by design.
     - pfdcp prints rho = Icp(1) R / VDD and icpr_vdd = Icp(8) R / VDD at every corner; model bandwidth
       rows at every corner.
     - CI 04:04, pfdcp: rho 0.01785 (tt), 0.01788 (ss_hot), 0.01784 (ff_cold), 0.01771 (sf_cold),
       0.01773 (fs_cold): -0.8/+0.2 % about tt; 0.0166-0.0193 over 30 mismatch samples at tt. Model
       bandwidth rows: see R3.
   * - R6
     - The preset could not settle in 4 cycles: C1 behind R fed from ladder taps sagged the taps and the
       c2d's reference by 20-45 mV for the whole count; Delta read 5-23 % low.
     - high: wrong trim codes and a search started from a sagged ladder.
     - A folded-cascode preset buffer, 360 uA either way, drives vctrl and C1's plate (R shorted);
       precharge in BIAS; 6-cycle settles; a 131 uA ladder; no preset load on the filtered nbias, and
       c2d's tails on a local diode (doc/notes/161, 246).
     - preset bench, row preset_settle (frequency error over each count window at most 1 %), at every
       corner.
     - CI 04:04, preset bench: freq_err_pct 0.094574-0.15135 % (worst ff_cold, limit 1): met. The
       crossing corners (make crossings, 2026-12-21 03:02-03:13 UTC): 0.086-0.270 %.
   * - R7
     - Settling after CLOSE took 2.5 us, not 1 us: the zero at f_c/8 left a slow closed-loop pole; cold
       start with one band step 12.9 us; in-band relock 2.6 us.
     - high: row cold_start fails (and the relock stretch row).
     - Zero at about f_c/6 (C1 29.9 pF, R15); a PRESET state to the tap nearest the lock voltage before
       every CLOSE.
     - Model cold_start and relock at every ratio and corner, timed from the phase error (at most 12 us
       and 2 us); logic cold starts at N = 8..16 on the tt table.
     - CI 08:22, model: cold_start_max_us 10.48-10.76 (worst sf_cold, limit 12; the trim's third window
       adds 74 cycles) and relock_max_us 0.60-1.94 (worst sf_cold, limit 2): met. Logic cold starts at
       tt: 9.68-10.48 us (BIAS 25, SEARCH 168, TRIM 222, CALC 49 cycles, then PRESET and CLOSE).
   * - R8
     - The loop bench could not meet lock from the three ladder taps: at tt 800 MHz sits 96-141 mV from
       v50, and from there the phase error at 0.7-0.8 us was 1.8-3.1 ns.
     - medium: a bench fault; the lock rows could not be shown.
     - The loop bench finds its own 800 MHz control voltage by open-loop runs of kagero_osc (within
       2 mV), sets vctrl and C1 by .ic, uses the code of the trim's target crossover at the measured
       gain, feeds the reference through kit inverters, and prints f_out_mhz (doc/notes/200).
     - loop bench at every corner (rows lock, lock_typ).
     - CI 04:04: V800 = 0.996 V in band 2 at tt; pe0 1990.8-1996.0 ps at every corner; f_out_mhz
       799.742-799.848. lock_typ 178.4 ns (met). pe_late_ps 92.9 (tt), 131.9 (ss_hot), 84.1 (ff_cold),
       80.3 (sf_cold), 88.9 (fs_cold): met.
   * - R9
     - The lock flag measured frequency only: it rose with about 5 ns of phase error; a loop 4-5 % off
       never lost lock; a stopped reference froze lock at 1.
     - high: a false lock reaches the PHY.
     - pfd_wide from the detector (a pulse still high 0.5 ns after it began); lock after 32 clean
       cycles; loss of lock on pfd_wide in 4 of 16 cycles, a count off by 2 over 256 cycles, or no fb;
       an fb-domain watchdog for a stopped reference drops the lock pin at once.
     - pfd bench (pfd_wide at five corners); logic cases with the model: r9_lock_not_early (lock never
       before the phase error is within 250 ps), r9_scaled_096 (table x0.96: STICKY.lol within 2 us),
       r9_ref_stop (lock pin low within 64 fb cycles); planted fault lol_not_sticky (logic_tests).
     - pfd_wide: sim pfd, five corners, 2026-12-20: reads 0 at 0.3 ns, 1 at 1 ns and -1 ns of phase error.
       CI 04:04, logic: r9_lock_not_early (no period with lock high and the phase error over 250 ps in
       five cold starts), r9_scaled_096 (lock dropped after 8 cycles, STICKY.lol set by 2 us), r9_ref_stop
       (lock pin low 5 fb cycles after the stop): pass. Planted fault lol_not_sticky: 6 of 45 cases fail
       (r9_scaled_096, r9_ref_stop, r10_fb_stop and close_timeout besides the 2 that fail without it), but
       signoff counts it as not caught, since logic_tests fails without it too.
   * - R10
     - The count crossing raced at low fb (15-25 MHz): a read met the fb counter mid-increment, counts
       low by one or torn, and the binary search took the wrong half and then FAIL.
     - high: the search fails.
     - Free-running 10-bit Gray counters of both fb edges, two-flop synchronisers, differences across
       windows; no change for 16 cycles means no fb.
     - Logic cases r10_counts at fb = 15, 25, 50 and 143 MHz, random phase, 10^4 windows each (every
       count within one); r10_no_fb; r10_fb_stop (lock drops, STICKY.lol).
     - CI 04:04, logic: r10_counts at 15, 25, 50 and 143 MHz, 10023-10024 windows each, none off by
       more than one; r10_no_fb (a stopped fb flagged after 16 cycles); r10_fb_stop (lock dropped 21
       cycles after, STICKY.lol): pass.
   * - R11
     - Standby's held vctrl droops: 1 nA on 25-40 pF drifts 25-40 mV/ms; after 10 ms the exit started
       12 % off and relock took about 3 us; the 25-cycle BIAS wait had no margin.
     - medium: the relock stretch row.
     - The bias core stays alive in standby (21 uA); exit BIAS 10 cycles at the kept tap -> PRESET 16
       -> CLOSE.
     - Model relock after 1 ms, 100 ms and 1 s of standby with the table's leakage at every corner (at
       most 2 us); logic cases r11_standby at 1 ms, 100 ms and 1 s.
     - CI 04:04, model: standby exits after 1 ms, 100 ms and 1 s relock in 0.54 us (tt, ss_hot,
       fs_cold), 1.20 us (ff_cold) and 1.06-1.18 us (sf_cold): met. Logic r11_standby: 0.54 us at all
       three times: pass. The bias core draws 21 uA in standby (bias bench, 2026-12-21).
   * - R12
     - Benches that would pass a broken circuit: swapped up and down keep the zero-charge crossing; an
       open band bit 0-2 keeps the overlap above 40 %; no bench ran the dividers at M = 4-7 or at the
       ring's top; a missing zero crossing could drop a point.
     - high: a broken circuit signs off.
     - Rows pump_gain_sign, dead_zone, band_step and divider; pfdcp prints the sweep's edge as a
       failing value when no crossing exists; the loop prints f_out_mhz; planted faults, each a patch on
       a copy.
     - The four rows at every corner; faults bank_bit_open (band_step), divider_slow (divider),
       pump_polarity (pump_gain_sign), pfd_no_delay (dead_zone), outbuf_skew (duty_high), each at
       every corner; search_direction, trim_ignores_n, lol_not_sticky (logic_tests) and icp_bit_open
       (bandwidth_low, through the model bench at every corner).
     - CI 08:22: gain_sign 1, dead_zone at most 2.3149 ps (sf_cold), band_step at least 4.4422 %,
       div_errors 0: met at five corners. All nine faults caught: bank_bit_open (band_step -0.041 to
       -0.0038 %), divider_slow (div_errors 39-40), pump_polarity (gain_sign -1), pfd_no_delay
       (dead_zone 20 ps), outbuf_skew (duty_max_pct 58.31-61.95 %) and icp_bit_open (bw_min_mhz
       0.001-0.515) at five corners; search_direction, trim_ignores_n and lol_not_sticky (33, 10 and 4 of
       47 logic cases fail, none without a fault). SIGNOFF OPEN (the flow rows are not written).
   * - R13
     - The bandwidth sat near its upper limit while the lock row needs it high: with a code for f_c =
       2.0 MHz the closed-loop bandwidth is 2.9-3.2 MHz; lowering it costs the lock row (144 ps at
       2.6 MHz, 214 ps at 2.0 MHz at 0.7 us, before the static phase error).
     - high: bandwidth_high or lock fails.
     - Trimmed crossover f_c = 1.7 MHz (FC_TARGET_HZ in rtl/kagero_pkg.sv), one constant for the RTL's K
       and the loop bench's code; a smaller Iunit (RHO = Icp(1) R / VDD = 0.0178) puts the codes near the
       middle of 1..15. The model's bandwidth is 1.34-1.41 f_c, not the 1.6 assumed, so FC_TARGET_HZ
       1.8 MHz centres the trimmed spread in 1.7-3.4 MHz (doc/notes/262).
     - Model bandwidth rows over every ratio, band, middle-half edge and corner; loop bench at every
       corner with the code from FC_TARGET_HZ and RHO.
     - CI 08:22: loop bench pe_late_ps 67.1-131.9 (worst ss_hot, code 15) with codes 9-15 from
       FC_TARGET_HZ and RHO: met. Model: bw_min_mhz 1.760-1.935, bw_max_mhz 3.031-3.259: met (see R3).
   * - R14
     - The pump loses charge balance while vctrl steps: at tt a 450 ps bump at 100-160 ns with a 57 mV
       dip of vctrl, absent with the behavioural pump; at ss_hot a 1 ns limit cycle of 240 ns period.
     - high: row lock fails at ss_hot; model_agreement fails on the bump.
     - No replica loop: up sources and down sinks are cascoded mirrors of one reference (doc/notes/140);
       the dummy node's follower has small inputs and 4 pF, so a code change with the pump off moves
       vctrl 0.38-0.78 mV (doc/notes/141). Target: code x Iunit x width within 2 % for repeated
       0.1-2 ns pulses while vctrl steps; not met for the shortest pulses (doc/notes/142).
     - pfdcp repeated-pulse case (step_charge_err_pct) at every corner; loop bench at every corner
       (ss_hot's limit cycle); model_agreement (agree_err_pct).
     - CI 08:22: the ss_hot limit cycle is gone (pe_late_ps 131.9, settle 183.0 ns); agree_err_pct
       6.12-8.45 (limit 20): met. pfdcp step_charge_err_pct 26.5 (tt), 49.1 (ss_hot), 8.6 (ff_cold),
       17.5 (sf_cold), 18.3 (fs_cold): R14's 2 % not met, a 0.1 ns pulse right after two 2 ns pulses
       misses the most (signoff/pending cp/repeated_pulse_charge).
   * - R15
     - Peaking at ff_cold had no margin after trim: the trim holds Icp R Kvco but not R C1 (x0.70 at
       ff_cold); with C1 = 25 pF peaking is 2.0 dB at loop gain 0.85 and 2.1 dB at 0.8.
     - medium: row peaking is lost inside the trim's spread.
     - C1 29.9 pF (4 x 61 x 61 um MIM; 1.8 dB at 0.8), the tail at 0.7 us unchanged.
     - Model at every corner and ratio, lock points at the target and both middle-half edges, Delta 2
       counts high with the code one step low (peaking at most 2 dB) and Delta 2 low with the code one
       step high (bandwidth at most 3.4 MHz).
     - CI 08:22, model: peak_max_db 0.930-1.581 (worst ff_cold, limit 2): met; bw_max_mhz 3.259 at
       ff_cold (Delta 2 low, code one step high): met (see R3).
   * - R16
     - Preset errors reach the trim code ten times larger: band 1 at tt, both windows 1 % off with the
       signs slewing gives, code +11 %, bandwidth about 3.43 MHz; at ss_hot the buffer needs 6.4 of the
       6 settle cycles from v25 to v75.
     - medium: bandwidth_high is lost at a corner of the trim.
     - The folded-cascode buffer of R6 (static error at most 1.1 mV, slew 5.2-8.7 V/us); the preset
       bench prints the code error against the static table (target at most 2 %); the model bench runs
       the preset deck and scales its trim counts by the window errors.
     - preset bench at every corner with the sequencer's timing (code_err_pct); model bandwidth rows with
       those errors.
     - CI 08:22, preset bench (four windows, the trim's v50 window included): code_err_pct -0.42
       (ff_cold) to +0.01 (ss_hot), within the 2 % target; window errors at most 0.152 %. The model's
       bandwidth rows carry them (see R3).
   * - R17
     - Standby exit misses the 2 us relock at ss_hot: after 100 ms at 1 nA C1 has drifted to a rail and
       an 8-cycle PRESET moves 0.54 V (about 2.7 us in all); with no drift, nothing aligns the divider,
       so CLOSE starts from an arbitrary phase (1.98-2.12 us).
     - low: the relock stretch row only.
     - div_hold (a hold input on div2 and pcount: c2 and fb low) through the exit's BIAS and PRESET; the
       exit drives the kept tap as soon as the bias is up; PRESET 16 cycles for a slew from a rail;
       CLOSE releases the dividers at its first edge and the pump one edge later (doc/notes/103).
     - Model relock at every corner after 1 s of standby with vctrl at 0 V and at VDD (at most 2 us);
       logic cases r17_standby_rail at 0 V and VDD. The fb phase at CLOSE is not swept by a case.
     - CI 08:22, model (fb's first rise half a ring cycle after a release, as div2 and pcount give):
       relock_max_us 0.60 (tt), 0.64 (ss_hot), 1.02 (ff_cold), 1.94 (sf_cold), 0.88 (fs_cold), standby
       exits and in-band ratio changes together: met. Logic r17_standby_rail at 0 V and VDD, dividers
       held through bias and preset, pump one cycle after the release: pass.
       Not covered: a kept tap that runs the ring fast, where the detector starts a cycle off (0.8-2.1 us
       in a scratch sweep; signoff/pending pfd/up_held_through_preset).
   * - R18
     - A reference gap during SEARCH or TRIM kills the IP or corrupts the trim: a 20-cycle gap in
       SEARCH ends in FAIL with no retry; a 10-cycle gap in TRIM at ss_hot gives code x0.62 and
       1.55 MHz with lock flagged and no status.
     - high: the IP stops, or locks with a bandwidth out of its row, unflagged.
     - The watchdog's gap event crosses into the ref domain (STICKY.gap); a window that overlaps a gap
       is discarded and repeated whole; c75/c25 outside 1.1-1.6 is rejected (the bands span 1.23-1.47
       over the corners, doc/notes/260); FAIL after a gap retries the search once. Each count window
       starts from a divider release, so a repeated window reads as the first (doc/notes/263); a gap
       wholly inside a hold sets no STICKY.gap (signoff/pending logic/gap_in_hold).
     - Logic cases with the model, ref_clk stopped 10 and 20 cycles inside every SEARCH and TRIM window
       at N = 8 and 16: r18_gap (every gapped window discarded and repeated, counts within one of the
       clean run's) and r18_same (the review's test as written: band and code as the clean run);
       r18_ratio_reject (1.05) and r18_ratio_reject_high (1.8); fail_retry_after_gap.
     - CI 04:04, logic: r18_same_n8_10 and r18_same_n8_20 failed (code 10 against the clean run's 11,
       the repeated windows one edge off). CI 08:22, logic: r18_gap at N = 8 and 16 with 10 and 20
       cycles (every window taken equals the clean run's and the fb edges from its release), r18_same at
       N = 8 and 16 (band and code as the clean run), r18_settle_gap_n8 and _n16, r18_ratio_reject,
       r18_ratio_reject_high and fail_retry_after_gap: pass.
   * - R19
     - The write rule keyed on the target count alone: a write of BAND = 2 while locked in band 1 kept
       codes_valid (code 14 % high, GAIN and COUNT of band 1); a read-modify-write of RATIO with its own
       value dropped lock for 1.5-1.9 us.
     - medium: a wrong code or a dropped clock on a harmless write.
     - A write that changes nothing does nothing; a BAND change always clears codes_valid; the in-band
       path serves only a ratio change with the band unchanged.
     - Logic cases, locked: r19_ratio_rewrite (RATIO rewritten unchanged: lock stays, no PRESET);
       r19_band_step (BAND + 1: TRIM reruns, new GAIN and COUNT).
     - CI 04:04, logic: r19_ratio_rewrite (LOCKED throughout, lock held 150 of 150 cycles) and
       r19_band_step (band 1 -> 2: TRIM-CALC-PRESET-CLOSE-LOCKED, GAIN 70 -> 66): pass.
   * - R25
     - STICKY.gap set after a plain reset release: the reference running, rst_n released in the reset
       configuration (band 0, N = 16, fb 50-73 MHz), about a quarter of releases set STICKY.gap about
       8 cycles later, more often the faster fb runs. The watchdog counted quiet fb cycles from its own
       release while the reference count was still frozen by the reset synchroniser (doc/notes/290).
     - low: a false flag, and with no band reachable a retried search.
     - The watchdog arms at the first change of the reference count after its reset.
     - Logic case r25_reset_release: 16 releases at each of fb 50, 57, 65, 73, 100 and 143 MHz, fixed
       release phases and seeded fb phases; STICKY.gap never set, and a 10-cycle reference stop after
       the last release at each rate still sets it.
     - Before the fix (14:40 UTC): STICKY.gap after 0, 2, 7, 10, 16 and 16 of 16 releases at those
       rates. logic 14:56: none of 96, the six stops flagged: pass.
   * - R26
     - STICKY.gap set by a BAND write from lock: locked at N = 16 (fb 50 MHz), a BAND write that starts
       a trim at N = 8 above twice the reference sets STICKY.gap and repeats a trim window: the
       history, all ones from the lock, allows only two quiet fb cycles across the change
       (doc/notes/291).
     - low: a false flag and 74 cycles lost.
     - The history restarts while the dividers are held and when the ratio changes with the dividers
       running: div_hold or that change clears it asynchronously (fb stands still in the hold),
       released through two fb flops.
     - Logic case r26_band_write_gap: locked at N = 16 in band 1, BAND = 0 (fb 111 MHz at v25, 142 MHz
       at v75): no STICKY.gap, no window repeated, locked.
     - Before the fix (14:40 UTC): the first window repeated, STICKY.gap 1. logic 14:56: 5 trim windows
       (band 0 at v25 and v75, the step, band 1 at v25, v75 and v50), none repeated, STICKY.gap 0,
       locked: pass.
   * - R27
     - A BAND write three bands from the right one ended in FAIL: locked in band 1 at N = 16, BAND = 4;
       the trim stepped to band 3 once, then set search_fail (doc/notes/292). The same review found
       the search and trim windows holding the dividers 7 cycles against the datasheet's 6 (TRIM from
       cycle 193 of a cold start, not 189), pd low in reset against the datasheet's high (the bias
       started during the supply ramp, doc/notes/293), and cp_en and preset reaching the pins in
       manual mode with enable = 0 against the register description (doc/notes/294).
     - medium: a band written by hand kills the IP until a cold start; the rest, RTL and datasheet
       disagreeing.
     - A trim that can't bring the target into the middle half after its one step searches again,
       once after each BAND write; a trim that follows a search and misses goes to FAIL as before.
       The datasheet gives the 7-cycle hold (no figure moves: the model bench and the logic bench run
       the RTL's timing, and the preset bench's 6 settle cycles are the stricter case); pd resets to 1
       and falls at the first edge after the release; cp_en and preset need enable.
     - Logic cases r27_band_write_far (locks in the cold start's band, no search_fail) and
       r27_band_write_bounded (ring at half speed: one search, then FAIL); pd_in_reset;
       manual_disabled; tests/test_regmap.py and tests/cosim_smoke.sp (``make test-logic``). The
       cold starts print the cycles of each state (SEARCH 168, TRIM 222).
     - Before the fix (14:40 UTC): r27_band_write_far TRIM-FAIL with search_fail, r27_band_write_bounded
       TRIM-FAIL with no search, pd_in_reset (pd 0 in reset) and manual_disabled (cp_en 1 with enable =
       0) failed. logic 14:56: TRIM-SEARCH-TRIM-CALC-PRESET-CLOSE-LOCKED in band 1 code 14; TRIM-SEARCH-
       TRIM-FAIL; pd 1 in reset, 0 from the third edge after rst_n rises; cp_en and preset 0 without
       enable: pass.
   * - C1
     - A ratio written in standby, PRESET or CLOSE kept the old band: locked at N = 16, standby, RATIO
       for N = 8, exit: codes_valid still set, CLOSE on the 800 MHz band, which can't reach 400 MHz, and
       CLOSE had no time-out.
     - high: no lock and no failure flag.
     - The write rules of R19 in every state; a CLOSE time-out (256 cycles) sets STICKY.lol and returns
       to SEARCH.
     - Logic cases with the model: c1_standby_ratio, c1_preset_ratio, c1_close_ratio (the IP searches
       again and locks at N = 8); close_timeout.
     - CI 04:04, logic: c1_standby_ratio, c1_preset_ratio and c1_close_ratio (each searches again and
       locks at N = 8) and close_timeout (CLOSE left after 256 cycles, STICKY.lol, locked again):
       pass.
   * - C2
     - Temperature drift inside the control range tripped loss of lock: locked near v25 at 105 C and
       cooled to -40 C, the loop follows to about 0.27 VDD, still in range, but 64 cycles of vc_lo
       declared loss of lock and dropped the clock for about 8 us.
     - medium: a good clock is dropped.
     - vc_lo and vc_hi set STATUS.near_end only; loss of lock comes from pfd_wide, the fb count and a
       missing fb.
     - Logic case with the model c2_temp_ramp: a slow ramp of the ring's frequency while locked, lock
       stays high, near_end rises.
     - CI 04:04, logic: c2_temp_ramp (ring x1.130 over 80 us, vctrl to 0.492 V below vc_lo's
       0.534 V: lock held, STATUS.near_end 1, STICKY.lol 0): pass.
   * - C3
     - From the logic's own preset the loop missed lock at four corners (ff_cold 564 ps).
     - high: lock row.
     - Tap law by halves; 33 taps.
     - Loop bench, both signs.
     - CI 08:39: met at tt, ss_hot, fs_cold; missed at ff_cold, sf_cold (C5; notes 350, 351).
   * - C4
     - 12.5 MHz reference, N = 8, ff_cold: watchdog gaps void every trim window; TRIM forever.
     - low: reference outside 50 MHz.
     - A fourth voided try in a row is a miss.
     - Logic case slow_ref_unreachable.
     - Before: TRIM at 393.7 µs. After: FAIL at 94.8 µs.
   * - C5
     - The loop bench closed from one preset; ff_cold's logic sets tap 8 or 9.
     - high: lock row.
     - Bench: 12 ring phases, settled table, every preset.
     - Loop bench.
     - CI 08:39: ff_cold 489.4 ps (tap 8), sf_cold 374.6: missed (note 355).

Open items, each with its reason, are in ``signoff/pending``.
