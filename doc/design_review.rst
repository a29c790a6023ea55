kagero-clk review table
=======================

One row for each finding of the design review (R1-R19) and each case (C1, C2): the failing case, its
severity, the fix (or the reason for none), the test or run that covers it, and its result as far as a
run shows it today. Runs named in the table:

- **CI 23:35**: ``.ci/run`` on a clean clone, 2026-12-20 23:35 UTC, which runs
  ``signoff run signoff/kagero.toml`` (every bench at every corner, the mismatch samples and the planted
  faults). Its figures are the schematic's: every block as transistors, the ring core with wire-load
  estimates; no layout is drawn.
- **sim BENCH**: ``signoff sim signoff/kagero.toml BENCH --corner C``, at the corners and on the date
  given.

"Not run yet" names the bench or test that will cover the row; its result is filled in from the next
CI run. Severity: *high*, a binding row of the specification fails or the IP stops working; *medium*, a
margin or a stretch row is lost, or a fault hides from the benches without breaking a binding row;
*low*, a nuisance with no row at stake.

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
     - vco bench at every corner (rows range_mid_low, range_mid_high, mid_overlap); model
       outside_middle_count at N = 8 and 16 at every corner.
     - CI 23:35, five corners: mid_low 193.86-330.57 MHz (worst ff_cold, limit 400), mid_high
       912.16-1411 MHz (worst ss_hot, limit 800), mid_overlap at least 27.681 % (ss_hot, limit 3): met
       on the schematic. outside_middle_count: not run yet (model bench).
   * - R2
     - The extraction spread had no room: an extracted ring runs at 0.45-0.8 of its bare schematic. At
       0.45 and ss_hot f_high is about 694 MHz; at 0.8 and ff_cold f_low is about 461 MHz.
     - high: the range rows fail on the extracted core.
     - Wire-load capacitors in the schematic to about 0.65 of bare (24 fF a node in ring_core: 999
       against 1583 MHz bare, band 0, v50, tt, quick test with a stand-in bias, 2026-12-20); one re-centring of bank and RL
       after the first extraction; the layout script takes unit capacitor and RL as parameters.
     - vco bench on the extracted ring core at every corner.
     - Not run yet: the ring core is not drawn. The schematic with the wire-load estimates meets every
       vco row at five corners (CI 23:35).
   * - R3
     - The trim used the middle half's average gain, but inside a band Kvco is proportional to f^2. A
       target at v75 got 1.22x the loop gain, at v25 0.82x: bandwidth 3.4-4.1 MHz and 1.5-1.6 MHz. An
       in-band ratio change rescaled by N_new/N_old moved the gain by (N_new/N_old)^2.
     - high: rows bandwidth_low and bandwidth_high fail.
     - code = round(K N c25 c75 / (Delta ct^2)); an in-band ratio change rescales by N_old/N_new.
     - Model rows bw_min_mhz and bw_max_mhz over every ratio, usable band and corner, targets at both
       middle-half edges; a cocotb case on a synthetic table with the target at v25 and at v75 (code
       within 8 % of the local ideal).
     - Not run yet (model bench; cocotb trim case). The loop bench sets its code from the gain at its own
       lock point: Kvco 538.9 MHz/V, code 6 at tt (CI 23:35).
   * - R4
     - The gain count was too coarse: Delta = c75 - c25 is 11.6-14.2 at N = 8, so 2 counts are 17 %.
     - medium: the trim's own error fills most of the bandwidth window.
     - Both fb edges counted: Delta at least 23, 8.6 % a count.
     - The model's bandwidth rows with the count windows forced one count off at each end.
     - Not run yet (model bench).
   * - R5
     - Icp R followed the beta multiplier, not the trim: the bandwidth moved x0.75 at ff_cold and x1.32
       at ss_hot before any other spread.
     - high: the bandwidth rows fail at ss_hot and ff_cold.
     - Iunit from an op-amp forcing a ladder fraction of VDD across res_high_po Ru, interleaved with the
       filter R: R and VDD cancel against the trim.
     - pfdcp prints icpr_vdd = Icp(8) R / VDD at every corner (spread at most 4 %); model bandwidth rows
       at ss_hot and ff_cold.
     - sim pfdcp, five corners, 2026-12-20: icpr_vdd 0.2684 (tt), 0.2692 (ss_hot), 0.2679 (ff_cold),
       0.2636 (sf_cold), 0.2657 (fs_cold): -1.5/+0.3 % about tt; 0.244-0.282 over 30 mismatch samples at
       tt. Model rows: not run yet.
   * - R6
     - The preset could not settle in 4 cycles: C1 behind R fed from ladder taps sagged the taps and the
       c2d's reference by 20-45 mV for the whole count; Delta read 5-23 % low.
     - high: wrong trim codes and a search started from a sagged ladder.
     - A preset buffer of at least 100 uA drives vctrl and C1's plate (R shorted); precharge in BIAS;
       6-cycle settles; a ladder of at least 100 uA.
     - preset bench, row preset_settle (frequency error over each count window at most 1 %).
     - Not run yet: the preset bench printed no figure in CI 23:35 (row "not measured"). The pump's
       preset buffer and 17-tap tree exist.
   * - R7
     - Settling after CLOSE took 2.5 us, not 1 us: the zero at f_c/8 left a slow closed-loop pole; cold
       start with one band step 12.9 us; in-band relock 2.6 us.
     - high: row cold_start fails (and the relock stretch row).
     - Zero at f_c/5 (C1 about 25 pF, 30 pF after R15); a PRESET state to the tap nearest the lock
       voltage before every CLOSE.
     - Model cold_start and relock at every ratio and corner, timed from the phase error, with a forced
       band step (at most 12 us and 2 us).
     - Not run yet (model bench with the logic).
   * - R8
     - The loop bench could not meet lock from the three ladder taps: at tt 800 MHz sits 96-141 mV from
       v50, and from there the phase error at 0.7-0.8 us was 1.8-3.1 ns.
     - medium: a bench fault; the lock rows could not be shown.
     - The loop bench finds its own 800 MHz control voltage by open-loop pre-runs (within 2 mV), sets
       vctrl and C1 by .ic, and uses the code from the measured gain; it prints f_out_mhz.
     - loop bench at every corner (rows lock, lock_typ).
     - CI 23:35: V800 = 0.997 V in band 2 at tt; pe0 1976.8-2000.6 ps at every corner; f_out_mhz 800.101
       at tt. lock_typ 318.4 ns (met). pe_late_ps 68.3 (tt), 126.9 (ff_cold), 65.7 (sf_cold), 160.0
       (fs_cold): met; 1202.5 at ss_hot: missed, the loop does not settle (doc/notes/005).
   * - R9
     - The lock flag measured frequency only: it rose with about 5 ns of phase error; a loop 4-5 % off
       never lost lock; a stopped reference froze lock at 1.
     - high: a false lock reaches the PHY.
     - pfd_wide from the detector (a pulse still high 0.5 ns after it began); lock after 32 clean
       cycles; loss of lock on pfd_wide in 4 of 16 cycles, a count off by 2 over 256 cycles, or no fb;
       an fb-domain watchdog for a stopped reference.
     - cocotb with the model: lock never rises before the phase error is within 250 ps; a table scaled
       by 0.96 sets STICKY.lol within 2 us; a stopped ref_clk drops lock within 64 fb cycles.
     - pfd_wide: sim pfd, five corners, 2026-12-20: reads 0 at 0.3 ns, 1 at 1 ns and -1 ns of phase
       error. Lock detector: not run yet (cocotb with the model).
   * - R10
     - The count crossing raced at low fb (15-25 MHz): a read met the fb counter mid-increment, counts
       low by one or torn, and the binary search took the wrong half and then FAIL.
     - high: the search fails.
     - Free-running Gray counters in the fb domain, two-flop synchronisers, differences across
       windows; no change for 16 cycles means no fb.
     - cocotb at fb = 15, 25, 50 and 143 MHz with random phase over 10^4 windows (every count within 1);
       a stopped fb drops lock.
     - Not run yet (cocotb).
   * - R11
     - Standby's held vctrl droops: 1 nA on 25-40 pF drifts 25-40 mV/ms; after 10 ms the exit started
       12 % off and relock took about 3 us; the 25-cycle BIAS wait had no margin.
     - medium: the relock stretch row.
     - The bias core stays alive in standby (at most 30 uA); exit BIAS 10 cycles -> PRESET to the kept
       tap -> CLOSE.
     - Model relock after 1 ms, 100 ms and 1 s of standby at ss_hot with the pump bench's leakage (at
       most 2 us).
     - Not run yet (model bench with the logic). The bias core stays alive with pd = 1.
   * - R12
     - Benches that would pass a broken circuit: swapped up and down keep the zero-charge crossing; an
       open band bit 0-2 keeps the overlap above 40 %; no bench ran the dividers at M = 4-7 or at the
       ring's top; a missing zero crossing could drop a point.
     - high: a broken circuit signs off.
     - Rows pump_gain_sign, dead_zone, band_step and divider; pfdcp prints the sweep's edge as a
       failing value when no crossing exists; the loop prints f_out_mhz; planted faults.
     - The four rows at every corner; faults bank_bit_open (band_step), divider_slow (divider),
       pump_polarity (pump_gain_sign), pfd_no_delay (dead_zone), outbuf_skew (duty_high), each at
       every corner; search_direction, trim_ignores_n, lol_not_sticky (logic tests) and icp_bit_open
       (bandwidth_low).
     - CI 23:35: gain_sign 1, dead_zone at most 1.8493 ps, band_step at least 4.3544 %, div_errors 0:
       met at five corners; the five faults ran (40.2 core-minutes). Each fault failed its row at tt
       in scratch runs of 2026-12-20, divider_slow and outbuf_skew at five corners (div_errors 44-45,
       doc/notes/080; duty_max_pct 58.32-61.80 %, doc/notes/081). Logic faults and icp_bit_open: not
       run yet.
   * - R13
     - The bandwidth sat near its upper limit while the lock row needs it high: with a code for f_c =
       2.0 MHz the closed-loop bandwidth is 2.9-3.2 MHz; lowering it costs the lock row (144 ps at
       2.6 MHz, 214 ps at 2.0 MHz at 0.7 us, before the static phase error).
     - high: bandwidth_high or lock fails.
     - Trimmed bandwidth target 2.7 MHz (f_c = 1.7 MHz, FC_TARGET_HZ in rtl/kagero_pkg.sv), one constant
       for the RTL's K and the loop bench's code; codes within 7..15 by a smaller Iunit.
     - Model bandwidth rows over every ratio, band edge and corner; loop bench at every corner with the
       trimmed code.
     - Not run yet (model bench; loop bench).
   * - R14
     - The pump loses charge balance while vctrl steps: at tt a 450 ps bump at 100-160 ns with a 57 mV
       dip of vctrl, absent with the behavioural pump; at ss_hot a 1 ns limit cycle of 240 ns period.
     - high: row lock fails at ss_hot; model_agreement fails on the bump.
     - The pump delivers code x Iunit x width within 2 % for repeated 0.1-2 ns pulses while vctrl steps;
       a code change with the pump off moves vctrl at most 1 mV.
     - A repeated-pulse case in the pfdcp bench at every corner; loop bench at ss_hot; agree_err_pct.
     - Not run yet (pfdcp repeated-pulse case; loop bench). CI 23:35 shows the failing case: pe_late_ps
       1202.5 at ss_hot.
   * - R15
     - Peaking at ff_cold had no margin after trim: the trim holds Icp R Kvco but not R C1 (x0.70 at
       ff_cold); with C1 = 25 pF peaking is 2.0 dB at loop gain 0.85 and 2.1 dB at 0.8.
     - medium: row peaking is lost inside the trim's spread.
     - C1 about 30 pF (1.8 dB at 0.8), the tail at 0.7 us unchanged.
     - Model at ff_cold, N = 8 and 16, targets at both middle-half edges, Delta 2 counts high and the
       code one step low: peaking at most 2 dB; at ss_hot, Delta 2 low and the code one step high:
       bandwidth at most 3.4 MHz.
     - Not run yet (model bench).
   * - R16
     - Preset errors reach the trim code ten times larger: band 1 at tt, both windows 1 % off with the
       signs slewing gives, code +11 %, bandwidth about 3.43 MHz; at ss_hot the buffer needs 6.4 of the
       6 settle cycles from v25 to v75.
     - medium: bandwidth_high is lost at a corner of the trim.
     - Each trim window settles to 0.2 %; the preset bench prints the code error against the static
       table (target at most 2 %); the model bench runs the preset deck and applies its window errors.
     - preset bench at ss_hot with the sequencer's timing; model bandwidth rows with those errors.
     - Not run yet (preset bench; model bench).
   * - R17
     - Standby exit misses the 2 us relock at ss_hot: after 100 ms at 1 nA C1 has drifted to a rail and
       an 8-cycle PRESET moves 0.54 V (about 2.7 us in all); with no drift, nothing aligns the divider,
       so CLOSE starts from an arbitrary phase (1.98-2.12 us).
     - low: the relock stretch row only.
     - div_hold holds div2 and pcount in reset through PRESET and releases them on a reference edge; the
       exit drives the kept tap as soon as the bias is up, with a PRESET sized for a slew from a rail.
     - Model relock at ss_hot after 1 s of standby with vctrl at 0 V and at VDD, fb phase at CLOSE swept
       over 16 points: at most 2 us.
     - Not run yet (model bench with the logic). The div_hold output and port exist.
   * - R18
     - A reference gap during SEARCH or TRIM kills the IP or corrupts the trim: a 20-cycle gap in
       SEARCH ends in FAIL with no retry; a 10-cycle gap in TRIM at ss_hot gives code x0.62 and
       1.55 MHz with lock flagged and no status.
     - high: the IP stops, or locks with a bandwidth out of its row, unflagged.
     - The watchdog's gap flag crosses into the ref domain (sticky); a window that overlaps a gap is
       repeated; c75/c25 outside 1.1-1.4 is rejected; FAIL after a gap retries once.
     - cocotb with the model, ref_clk stopped 10 and 20 cycles inside every SEARCH and TRIM window at
       N = 8 and 16: band and code as the clean run, gap bit set.
     - Not run yet (cocotb with the model).
   * - R19
     - The write rule keyed on the target count alone: a write of BAND = 2 while locked in band 1 kept
       codes_valid (code 14 % high, GAIN and COUNT of band 1); a read-modify-write of RATIO with its own
       value dropped lock for 1.5-1.9 us.
     - medium: a wrong code or a dropped clock on a harmless write.
     - A write that changes nothing does nothing; a BAND change always clears codes_valid; the in-band
       path serves only a ratio change with the band unchanged.
     - cocotb, locked: rewrite RATIO unchanged (lock stays, no PRESET); write BAND + 1 (TRIM reruns, new
       GAIN and COUNT).
     - Not run yet (cocotb).
   * - C1
     - A ratio written in standby, PRESET or CLOSE kept the old band: locked at N = 16, standby, RATIO
       for N = 8, exit: codes_valid still set, CLOSE on the 800 MHz band, which can't reach 400 MHz, and
       CLOSE had no time-out.
     - high: no lock and no failure flag.
     - The write rules of R19 in every state; a CLOSE time-out (256 cycles) sets STICKY.lol and returns
       to SEARCH.
     - cocotb with the model, the same sequence: the IP searches again and locks; likewise for writes
       during PRESET and CLOSE.
     - Not run yet (cocotb with the model; signoff/pending case/c1_ratio_write_keeps_band).
   * - C2
     - Temperature drift inside the control range tripped loss of lock: locked near v25 at 105 C and
       cooled to -40 C, the loop follows to about 0.27 VDD, still in range, but 64 cycles of vc_lo
       declared loss of lock and dropped the clock for about 8 us.
     - medium: a good clock is dropped.
     - vc_lo and vc_hi set STATUS.near_end only; loss of lock comes from pfd_wide, the fb count and a
       missing fb.
     - cocotb with the model, a slow temperature ramp while locked: lock stays high, near_end rises.
     - Not run yet (cocotb with the model; signoff/pending case/c2_vc_lo_drops_good_clock).

Open items, each with its reason, are in ``signoff/pending``.
