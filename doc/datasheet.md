# kagero-clk datasheet

kagero-clk is an integer-N charge-pump PLL that clocks the DDR PHY of a memory-controller chip: it
multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 to 400-800 MHz, with a 2.5 MHz loop bandwidth,
on SKY130 at 1.8 V ±5 % from -40 to 105 °C. The oscillator is an interpolating ring of four
source-coupled delay cells and a current-steering mux, with a 4-bit MIM bank on every stage output for
the band. A tri-state detector, a trimmed current-steering pump, a second-order filter, a ÷2 and ÷M
(M = 4..8) feedback divider, a beta-multiplier bias and a differential-to-CMOS output buffer complete the
analog part (hand-written SPICE for ngspice 45); the logic (SystemVerilog) holds the register block and
drives the analog through the nets below.

Every figure on this page is from the schematic: each block as transistors on the kit's models, the ring
core with wire-load estimates (no layout is drawn, so no figure is from an extracted netlist; the model
is not built, so no figure is from the model). "CI 23:35" is the run `.ci/run` on a clean clone,
2026-12-20 23:35 UTC (`signoff run signoff/kagero.toml`: every bench at every corner, mismatch samples,
planted faults).

## Top-level ports

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.71-1.89 V, one domain |
| ref_clk | in | 50 MHz CMOS reference |
| rst_n | in | asynchronous reset, active low, released synchronously to ref_clk (registers leave reset at the 2nd rising edge after rst_n rises) |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_re | in | register port, ref_clk domain (register map below) |
| reg_rdata[7:0] | out | register read data, held from the read edge to the next read |
| clk_out | out | CMOS clock, 400-800 MHz into 100 fF |
| lock | out | lock indicator (also STATUS.locked); 0 until the lock detector is built |
| dll_vbn, dll_ap, dll_an | out | ring tail bias and alpha, for a later DQS delay line |

## Analog-logic nets

Between the logic (rtl/kagero_logic.sv) and the analog part (blocks/kagero_top.spice). In SPICE a bus is
single nets, LSB 0: band0..band3, icp0..icp3, msel0..msel2, vs0..vs4.

| net | from → to | reset | meaning |
|---|---|---|---|
| band[3:0] | logic → ring bank | 0 | band code, 0 = no bank capacitors = fastest, 15 = slowest |
| icp[3:0] | logic → pump | 8 | pump current Icp = icp × Iunit |
| msel[2:0] | logic → pcount | 4 | M = 4 + msel, N = 2M = 8 + 2 msel (N = 16 at reset) |
| cp_en | logic → pump | 0 | pump live; 0 steers both currents to the dummy branch (output high impedance) |
| preset | logic → pump | 0 | the preset buffer drives vctrl and C1's plate to tap vsel, filter R shorted |
| vsel[4:0] (vs0..vs4) | logic → pump | 8 | preset tap k = 0..16, t_k = (24 + k)/64 VDD (8 = v50; vs4 = 1 selects t16) |
| pd | logic → every block | 0 | standby: every block off but the bias core, codes kept |
| div_hold | logic → div2, pcount | 0 | holds the dividers in reset (c2 and fb low) through PRESET, released on a reference edge (R17) |
| fb_clk | pcount → logic, detector | - | feedback clock, ring / N, at most 143 MHz |
| pfd_wide | detector → logic | - | 1 when in the last reference cycle an up or dn pulse led the other by about 0.5 ns; updated at ref_clk's falling edge |
| vc_lo | pump → logic | - | vctrl below vlo = 19/64 VDD (about 0.3 VDD) |
| vc_hi | pump → logic | - | vctrl above vhi = 45/64 VDD (about 0.7 VDD) |

fb_clk, pfd_wide, vc_lo and vc_hi reach no logic yet (the counters, the lock detector and the sequencer
are not built).

## Block ports

One file a block in blocks/; kagero_top.spice wraps them. Currents and loads name the run that measured
them.

### kagero_top (blocks/kagero_top.spice)

| port | dir | meaning |
|---|---|---|
| ref_clk | in | 50 MHz CMOS reference, into the detector |
| clk_out | out | CMOS clock, 400-800 MHz into 100 fF (the load is the bench's) |
| fb_clk, pfd_wide, vc_lo, vc_hi | out | to the logic (nets above) |
| band0..band3, icp0..icp3, msel0..msel2, cp_en, preset, vs0..vs4, pd, div_hold | in | from the logic (nets above) |
| dll_vbn, dll_ap, dll_an | out | ring tail bias (= nbias) and alpha |
| vdd, vss | supply | |

kagero_osc, inside kagero_top, is the oscillator and feedback path alone (bias, c2d, ring_core, lpf, div2,
pcount, outbuf); the loop bench's open-loop pre-runs simulate it. Its ports: pd, band0..band3,
msel0..msel2, vctrl, vcz, fb_clk, clk_out, div_hold, dll_vbn, dll_ap, dll_an, then the bias outputs the
pump takes (pbias, t0..t16, vlo, vhi), vdd, vss.

### ring_core

| port | dir | meaning |
|---|---|---|
| ap, an | in | mux steering gates from c2d; alpha (the slow loop's share) rises with ap - an |
| b0..b3 | in | band bits, CMOS, b0 = LSB; band 0 = no bank capacitors = fastest |
| nbias | in | tail bias gate (diode nfet_01v8 W=1 L=0.5 at 10 µA) |
| rp, rn | out | ring output (cell 1's output, in both loops): the node div2 and outbuf load |
| vdd, vss | supply | |

Four inverting delay cells and an inverting mux: fast loop mux → cells 1-2, slow loop mux → cells 1-4;
f = 1/(2[2 Td + Tmux + 2 alpha Td]). Current 5 × 160 µA = 0.8 mA; 0.79 mA at band 0, v50, tt (vco bench,
2026-12-20 16:17 UTC). Wire-load estimates of 24 fF on each of the 10 stage outputs (R2) until the core is
drawn.

### scfl_delay

| port | dir | meaning |
|---|---|---|
| inp, inn | in | differential input, common mode about VDD - 0.23 V, 0.45 V swing each side |
| outp, outn | out | differential output, inverting (inp high → outp low), swing I·RL ≈ 0.45 V below VDD |
| nbias | in | tail bias gate |
| vdd, vss | supply | |

### scfl_mux

| port | dir | meaning |
|---|---|---|
| fp, fn | in | fast input, from delay cell 2 |
| sp, sn | in | slow input, from delay cell 4 |
| ap, an | in | steering gates from c2d's replica diodes (common mode about 1.0 V at tt, about ±0.1 V differential); alpha = the slow pair's share of the tail |
| outp, outn | out | output, inverting (fp/sp high → outp low), swing 0.45 V below VDD |
| nbias | in | tail bias gate |
| vdd, vss | supply | |

### band_bank

| port | dir | meaning |
|---|---|---|
| node | inout | the stage output it loads |
| b0..b3 | in | band bits, CMOS, b0 = LSB; a bit high switches its capacitor on |
| vss | supply | |

Unit Cu = 11.1 fF, bit k = 2^k Cu; band 15 adds 167 fF to a 68 fF node. Band centres at v50, tt:
981 → 288 MHz, 1/f linear in the code (vco bench, 2026-12-20 16:17 UTC).

### c2d

| port | dir | meaning |
|---|---|---|
| vctrl | in | loop control voltage, 0.25-0.75 VDD; gate load only |
| v50 | in | reference, ladder tap t8 = 0.5 VDD; gate load only |
| nbias | in | tail bias gate |
| ap, an | out | to the mux's steering pair (diode gates, common mode about 1.0 V at tt); ap carries the v50 side's current, so ap rises (slower ring) as vctrl falls |
| vdd, vss | supply | |

alpha = 0.98 / 0.73 / 0.50 / 0.31 / 0.14 at vctrl = 0.25 / 0.375 / 0.5 / 0.625 / 0.75 VDD (DC, tt, with a
stand-in bias), monotonic. Current 0.16 mA by design; 0.170 mA at tt with the bias block (vco bench,
2026-12-20 16:17 UTC).

### bias

| port | dir | meaning |
|---|---|---|
| pd | in | standby: 1 keeps the core alive, pulls nbias to vss and pbias to vdd, opens the ladder |
| nbias | out | gate of a diode nfet_01v8 W=1 L=0.5 carrying 10 µA (source at vss) |
| pbias | out | gate of a diode pfet_01v8 W=2 L=0.5 carrying 10 µA (source at vdd) |
| t0..t16 | out | ladder taps t_k = (24 + k)/64 VDD (t0 = v25, t8 = v50, t16 = v75); at vss in standby |
| vlo, vhi | out | 19/64 VDD (about 0.3 VDD) and 45/64 VDD (about 0.7 VDD) |
| vdd, vss | supply | |

Unit current 10.0 µA at tt, ss_hot and ff_cold, 7.8-7.9 µA at sf_cold and fs_cold (bias bench,
2026-12-20; doc/notes/026). Current 0.21 mA at tt (ladder 131 µA, nbias 40 µA, pbias 20 µA, core 20 µA);
21 µA in standby.

### pfd

| port | dir | meaning |
|---|---|---|
| ref | in | 50 MHz CMOS reference (rising edge) |
| fb | in | CMOS feedback clock from pcount (rising edge) |
| up, upb | out | up = reference leads (pump charges vctrl up); upb its complement, crossing matched |
| dn, dnb | out | dn = feedback leads; dnb its complement |
| pfd_wide | out | 1 when, in the last reference cycle, up or dn held its lead over the other for about 0.5 ns (0.5-0.6 ns of phase error at tt); latched at each falling edge of ref |
| vdd, vss | supply | |

Reset pulse 203 ps (tt), 151 ps (ff_cold), 188 ps (sf_cold), 284 ps (ss_hot, against a 150-250 ps target;
doc/notes/024); pfd_wide reads 0 at 0.3 ns and 1 at 1 ns and -1 ns of phase error at five corners (pfd
bench, 2026-12-20).

### cp

| port | dir | meaning |
|---|---|---|
| up, upb, dn, dnb | in | detector outputs (CMOS) and complements |
| icp0..icp3 | in | pump code, icp3 = MSB; Icp = code × Iunit, Iunit = 0.375 VDD / (2 Ru) |
| cp_en | in | 1 = the pump drives vctrl; 0 = output high impedance, both currents in the dummy branch |
| preset | in | 1 = the preset buffer drives vcz to the selected tap and the filter R is shorted |
| vs0..vs4 | in | preset tap select 0..16 (vs4 = 1 selects t16 whatever vs3..vs0) |
| t0..t16 | in | ladder taps; t0 = 0.375 VDD is also the Iunit reference |
| vlo, vhi | in | window thresholds |
| nbias, pbias | in | 10 µA bias gates |
| vctrl | out | loop control voltage (the pump's output) |
| vcz | inout | C1's plate (lpf) |
| vc_lo, vc_hi | out | CMOS flags: vctrl < vlo, vctrl > vhi |
| vdd, vss | supply | |

Icp·R/VDD = code × 0.375 × 4/(2 × 22) = 0.273 at code 8 by design (R and VDD cancel, R5); measured
icpr_vdd 0.2636-0.2692 over five corners (pfdcp bench, 2026-12-20). Current 0.120 mA at tt, code 8, and
0.166 mA more while preset = 1 (scratch operating point, tt, 2026-12-20).

### lpf

| port | dir | meaning |
|---|---|---|
| vctrl | inout | loop control voltage: R to vcz, C2 to vss |
| vcz | inout | C1's top plate, driven by the pump's preset buffer while preset = 1 |
| vss | supply | |

R about 18 kΩ (4 res_high_po_1p41 segments, the pump's Ru segment, R5), C1 29.9 pF (R15), C2 0.41 pF:
zero about 0.30 MHz, pole about 22 MHz (values by design, from the kit's sheet and area figures).

### div2

| port | dir | meaning |
|---|---|---|
| rp, rn | in | the ring's differential output (common mode about VDD - 0.23 V, ±0.45 V differential, up to about 1.8 GHz at ff_cold) |
| nbias | in | tail gate (10 µA per nfet_01v8 W=1 L=0.5) |
| hold | in | div_hold: 1 holds c2 low (flip-flop cleared); after release c2 rises at the first rising edge of the squared input |
| c2 | out | CMOS clock at half the ring frequency, to pcount |
| vdd, vss | supply | |

Input load 2.8 fF a side, small signal at the ring's common mode (tt, 2026-12-20). Current 0.30 mA with
the ring at 1.41 GHz (divider bench, tt, 2026-12-20).

### pcount

| port | dir | meaning |
|---|---|---|
| c2 | in | CMOS clock from div2, up to about 1 GHz at ff_cold |
| m0, m1, m2 | in | ratio select m = 0..4, M = 4 + m; read only at the terminal count, so a change takes effect at the next load; m = 5..7 is outside the range (fb stays high: no fb to the logic) |
| hold | in | div_hold: 1 holds the clock low and clears the state to 0; the first rising edge of c2 after release raises fb, then every M edges |
| fb | out | CMOS feedback clock: one rising edge per M periods of c2, high for 3/M of the period (4/8 at M = 8) |
| vdd, vss | supply | |

Current 0.08 mA with c2 at 0.70 GHz (divider bench, tt, 2026-12-20). Divides right with an ideal c2 up to
1.4 GHz at ss_hot, 1.6 GHz at sf_cold and fs_cold, 1.8 GHz at tt and 2.4 GHz at ff_cold, where it needs
0.6 GHz (ss_hot) to 1.0 GHz (ff_cold) (scratch sweep, M = 7, 2026-12-20).

### outbuf

| port | dir | meaning |
|---|---|---|
| rp, rn | in | the ring's differential output (400-800 MHz in use, up to about 1.3 GHz); clk_out is high while rp > rn |
| nbias | in | tail gate; nbias at vss (pd = 1) turns the whole buffer off and parks clk_out low |
| clk_out | out | CMOS clock into 100 fF |
| vdd, vss | supply | |

A duty loop (clk_out averaged against VDD/2, trimming the first inverter's bias) removes the receiver
pair's offset, the inverters' trip mismatch and the chain's skew. At tt: current 0.444 mA at 400 MHz and
0.655 mA at 800 MHz (100 fF switching included), input capacitance 2.25 fF on rp at 1 GHz (duty bench,
`signoff sim signoff/kagero.toml duty --corner tt`, 2026-12-21 00:24 UTC).

### kagero_logic (rtl/kagero_logic.sv)

| port | dir | reset | meaning |
|---|---|---|---|
| ref_clk | in | - | 50 MHz reference; clocks every flop of the register block |
| rst_n | in | - | asynchronous reset, active low, released synchronously (kagero_rst_sync) |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_re | in | - | register port |
| reg_rdata[7:0] | out | 0 | read data |
| fb_clk, pfd_wide, vc_lo, vc_hi | in | - | from the analog part; reach nothing yet |
| band[3:0], icp[3:0], msel[2:0], cp_en, preset, vsel[4:0], pd, div_hold | out | 0, 8, 4, 0, 0, 8, 0, 0 | to the analog part (nets above) |
| lock | out | 0 | lock indicator; 0 until the lock detector is built |

### kagero_cosim (rtl/kagero_cosim.sv)

kagero_logic with one input vector and one output vector for ngspice's d_cosim (library
build/cosim/kagero_cosim.so, built by `make cosim`). d_cosim lists a vector MSB first: the first node of
an instance's input or output list is the vector's highest bit.

| bits | din[19:0] | bits | dout[28:0] |
|---|---|---|---|
| 19 | vc_hi | 28 | div_hold |
| 18 | vc_lo | 27..20 | reg_rdata[7:0] |
| 17 | pfd_wide | 19 | lock |
| 16 | fb_clk | 18 | pd |
| 15 | reg_re | 17..13 | vsel[4:0] |
| 14 | reg_we | 12 | preset |
| 13..6 | reg_wdata[7:0] | 11 | cp_en |
| 5..2 | reg_addr[3:0] | 10..8 | msel[2:0] |
| 1 | rst_n | 7..4 | icp[3:0] |
| 0 | ref_clk | 3..0 | band[3:0] |

The outputs change at the clock edge; d_cosim adds its `delay` parameter. tests/cosim_smoke.sp is a
worked instance.

## Register map

8-bit registers on the ref_clk domain, addressed by reg_addr[3:0]; sw/kagero_regs.h is the one source of
the map, and tests/test_regmap.py checks the RTL against it. A write is reg_we = 1 with reg_addr and
reg_wdata held over one rising edge of ref_clk; a read is reg_re = 1 over one rising edge, and reg_rdata
holds the value until the next read. Reserved bits read 0; addresses 0x9-0xF ignore writes and read 0.
Fields marked "not built" read 0 (or, for CTRL, are stored with no effect): the sequencer, fb counters,
lock detector and standby sequence that set them are not built.

| addr | register | field | bits | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | enable | 0 | 0 | RW | start the automatic sequence (not built: no effect) |
| 0x0 | CTRL | standby | 1 | 0 | RW | drives pd |
| 0x0 | CTRL | manual | 2 | 0 | RW | 1 = the analog controls follow the registers |
| 0x0 | CTRL | restart | 3 | 0 | W, reads 0 | restart the sequence, self-clearing (not built) |
| 0x0 | CTRL | cp_en | 4 | 0 | RW | pump live; reaches cp_en when manual = 1 and standby = 0 |
| 0x0 | CTRL | preset | 5 | 0 | RW | preset to TAP.vsel; reaches preset when manual = 1 and standby = 0 |
| 0x1 | RATIO | msel | 2:0 | 4 | RW | N = 8 + 2 msel (M = 4 + msel); a write above 4 is stored as 4 |
| 0x2 | BAND | band | 3:0 | 0 | RW | bank code, 0 fastest, 15 slowest |
| 0x3 | TRIM | icp | 3:0 | 8 | RW | pump code, Icp = icp × Iunit |
| 0x4 | TAP | vsel | 4:0 | 8 | RW | preset tap 0..16; a write above 16 is stored as 16 |
| 0x5 | STATUS | locked | 0 | 0 | RO | the lock output (not built: 0) |
| 0x5 | STATUS | busy | 1 | 0 | RO | sequence running (not built: 0) |
| 0x5 | STATUS | standby | 2 | 0 | RO | pd as driven to the analog |
| 0x5 | STATUS | no_band | 3 | 0 | RO | no band reaches the target, FAIL (not built: 0) |
| 0x5 | STATUS | near_end | 4 | 0 | RO | locked vctrl outside the middle half (not built: 0) |
| 0x5 | STATUS | state | 7:5 | 0 | RO | sequencer state (not built: 0) |
| 0x6 | STICKY | lol | 0 | 0 | W1C | loss of lock seen (not built: nothing sets it) |
| 0x6 | STICKY | search_fail | 1 | 0 | W1C | no band reached the target (not built) |
| 0x6 | STICKY | lock_seen | 2 | 0 | W1C | lock was reached (not built) |
| 0x7 | COUNT | count | 7:0 | 0 | RO | fb count of the last window (not built: 0) |
| 0x8 | GAIN | gain | 7:0 | 0 | RO | the trim's gain measurement (not built: 0) |

Until the sequencer is built, cp_en and preset stay 0 with manual = 0, and band, icp, msel and vsel follow
BAND, TRIM, RATIO and TAP in either mode.

## Figures

Every row of the specification, worst case over the corners (and mismatch samples) it runs at. Source:
schematic (blocks as transistors, ring core with wire-load estimates), model, or extracted. "Not measured
yet" rows are filled from the next CI run.

| row | figure | limit | corners | worst (where; range) | source | run |
|---|---|---|---|---|---|---|
| range_low | vco.f_low_mhz | ≤ 400 MHz | all | 305.07 (ff_cold; 177.22-305.07) | schematic; extracted once drawn | CI 23:35 |
| range_high | vco.f_high_mhz | ≥ 800 MHz | all | 1037.5 (ss_hot; 1037.5-1739.4) | schematic | CI 23:35 |
| band_overlap | vco.overlap_min_pct | ≥ 10 % | all | 61.515 (ss_hot; 61.515-76.16) | schematic | CI 23:35 |
| range_mid_low | vco.mid_low_mhz | ≤ 400 MHz | all | 330.57 (ff_cold; 193.86-330.57) | schematic | CI 23:35 |
| range_mid_high | vco.mid_high_mhz | ≥ 800 MHz | all | 912.16 (ss_hot; 912.16-1411) | schematic | CI 23:35 |
| mid_overlap | vco.mid_overlap_min_pct | ≥ 3 % | all | 27.681 (ss_hot; 27.681-58.136) | schematic | CI 23:35 |
| band_step | vco.band_step_min_pct | ≥ 1 % | all | 4.3544 (ff_cold; 4.3544-5.1383) | schematic | CI 23:35 |
| divider | divider.div_errors | 0 | all | 0 (every corner) | schematic | CI 23:35 |
| preset_settle | preset.freq_err_pct | ≤ 1 % | all | not measured yet | schematic | - |
| lock_typ | loop.settle_ns | ≤ 800 ns | tt | 318.4 | schematic | CI 23:35 |
| lock | loop.pe_late_ps | ≤ 250 ps | all | 1202.5 (ss_hot; 65.7-1202.5): missed at ss_hot | schematic | CI 23:35 |
| static_phase_error | pfdcp.spe_max_ps | ≤ 100 ps | all | 54.221 (ss_hot; 34.072-54.221) | schematic | CI 23:35 |
| static_phase_error_mm | pfdcp.spe_max_ps | ≤ 100 ps | tt, 30 samples | 93.218 (sample 4; 22.788-93.218) | schematic | CI 23:35 |
| pump_gain_sign | pfdcp.gain_sign | ≥ 1 | all | 1 (every corner) | schematic | CI 23:35 |
| dead_zone | pfdcp.dead_zone_ps | ≤ 5 ps | all | 1.8493 (ss_hot; 0-1.8493) | schematic | CI 23:35 |
| bandwidth_low | model.bw_min_mhz | ≥ 1.7 MHz | all | not measured yet | model | - |
| bandwidth_high | model.bw_max_mhz | ≤ 3.4 MHz | all | not measured yet | model | - |
| peaking | model.peak_max_db | ≤ 2 dB | all | not measured yet | model | - |
| cold_start | model.cold_start_max_us | ≤ 12 µs | all | not measured yet | logic with model | - |
| search_centre | model.outside_middle_count | 0 | all | not measured yet | logic with model | - |
| duty_low | duty.duty_min_pct | ≥ 47 % | all | 50.061 (tt; 50.061-50.096) | schematic | CI 23:35 |
| duty_high | duty.duty_max_pct | ≤ 53 % | all | 50.19 (sf_cold; 50.114-50.19) | schematic | CI 23:35 |
| duty_low_mm | duty.duty_min_pct | ≥ 47 % | tt, 20 samples | 49.519 (sample 11; 49.519-50.475) | schematic | CI 23:35 |
| duty_high_mm | duty.duty_max_pct | ≤ 53 % | tt, 20 samples | 50.58 (sample 17; 49.584-50.58) | schematic | CI 23:35 |
| jitter | model.jitter_ps | ≤ 12 ps rms | all, worst counts | not measured yet | ISF and .noise of the schematic into the model | - |
| power_analog | loop.power_mw | ≤ 14 mW | tt | 4.103 | schematic | CI 23:35 |
| power_logic | flow.power_mw | ≤ 14 mW | tt | not measured yet | routed logic | - |
| power_ip_mw (goal) | power_analog + power_logic | ≤ 14 mW | tt | not measured yet | schematic and routed logic | - |
| model_agreement | loop.agree_err_pct | ≤ 20 % | all | not measured yet | model against schematic | - |
| logic_tests | logic.failures | 0 | one run | not measured yet | RTL (cocotb) | - |
| logic_setup | flow.setup_slack_ns | ≥ 0 ns | one run | not measured yet | routed logic | - |
| logic_hold | flow.hold_slack_ns | ≥ 0 ns | one run | not measured yet | routed logic | - |
| logic_drc | flow.drc_violations | 0 | one run | not measured yet | routed logic | - |
| relock (stretch) | model.relock_max_us | ≤ 2 µs | all | not measured yet | model | - |
| ref_spur (stretch) | model.spur_dbc | ≤ -35 dBc | all | not measured yet | model | - |
| ring_area (stretch) | ring_core.area_um2 | reported | - | not measured yet | drawn ring core | - |

The transistor loop of CI 23:35 at tt: V800 = 0.997 V in band 2, Kvco = 538.9 MHz/V, pump code 6,
pe0 = 1992.4 ps, f_out_mhz = 800.101 (N = 16). pe_late_ps at the other corners: 126.9 (ff_cold), 65.7
(sf_cold), 160.0 (fs_cold), 1202.5 (ss_hot, not settled: doc/notes/005). Plots: doc/plots/lock_transient.png
(loop bench, tt) and doc/plots/tuning_curves.png (vco bench, tt), both from CI 23:35.

## How each figure is measured

Each bench measures what it uses itself; benches are run by `signoff sim signoff/kagero.toml BENCH
--corner C` while designing and by `signoff run signoff/kagero.toml` in CI. Trap integration, one ngspice
thread a run.

- **vco** (benches/vco.sp; ring_core, c2d, bias): vctrl forced and stepped through (0.25 + j/16) VDD,
  j = 0..8 (j = 2 v25, 4 v50, 6 v75), one transient a band for all 16 bands. Each step settles 2.5 ns +
  1.5 nominal band periods, then the frequency is averaged over 4 periods of v(rp) - v(rn); the time step
  is at most 1/105 of the band's nominal period (at least 51 steps a cycle at the fastest point). Prints
  f_low_mhz, f_high_mhz, overlap_min_pct (as a share of the faster band's range), mid_low_mhz,
  mid_high_mhz, mid_overlap_min_pct, band_step_min_pct (at v50), band_800, kvco_800_mhz_v, v800_vdd,
  i_ring_ma, i_c2d_ma and the table f_b<b>_j<j>. A point not measured inside its step sets every row's
  figure failing (bad_points). 5 fF a side on rp/rn stands for div2 and outbuf's inputs.
- **divider** (benches/divider.sp; ring_core, c2d, bias, div2, pcount): the ring in band 0 with vctrl at
  0.75 VDD, its highest frequency; one transient per M = 4..8, 8 checked fb periods after 2 settling ones.
  A period off by more than one ring period from 2M ring periods, or a missing edge, counts in div_errors.
- **preset** (benches/preset.sp; bias, cp, lpf, c2d, ring_core): freq_err_pct, the frequency error averaged
  over each count window against the tap's static frequency, with the sequencer's preset timing from
  C1 = 0 V. Not run yet.
- **pfdcp** (benches/pfdcp.sp; pfd, cp, bias, vctrl forced): the pump's net charge in the first reference
  cycle after each operating point, against phase, at vctrl = 0.25..0.75 VDD (5 points) × codes 4, 8, 15.
  spe_max_ps is the largest phase of zero net charge (150, the sweep's edge, when no crossing is found);
  gain_sign +1 when the charge rises with reference lead on every segment; dead_zone_ps from lines through
  ±5 and ±10 ps about the crossing (code 8, v50); mismatch_max_pct and leak_max_na from static states held
  by .ic; icpr_vdd = Icp(8) R / VDD.
- **duty** (benches/duty.sp; ring_core, c2d, bias, outbuf into 100 fF): for 400 and 800 MHz the deck finds
  its band (vctrl at both ends of the control range, stepping bands from a first guess) and its vctrl
  (1/f interpolated between the ends, refined to 0.5 %); after 100 ns for the duty loop to settle, clk_out
  is timed at VDD/2 over 6 or 10 whole periods. Prints duty_min_pct, duty_max_pct, duty_400_pct,
  duty_800_pct, f400_mhz and f800_mhz (within 2 % of the target), band and vctrl of each, ibuf_400_ma and
  ibuf_800_ma (outbuf's supply, 100 fF switching included) and cin_ff (input capacitance of rp at the
  balanced point at 1 GHz). 2 fF a side on rp/rn stands for div2's input.
- **loop** (benches/loop.py, command; every block, logic by d_cosim): N = 16, 50 MHz reference. Open-loop
  pre-runs of kagero_osc find the 800 MHz control voltage in the preset band by secant (within 2 mV); two
  gain runs of kagero_top at ±10 mV give Kvco and the pump code; one open run at V800 gives the closing
  feedback edge. The closed run (800 ns, 40 reference cycles) starts from vctrl and C1 set by .ic with the
  reference leading by 2 ns. Prints settle_ns (time after which |phase error| stays within 250 ps),
  pe_late_ps (largest |phase error| from 0.7 to 0.8 µs), pe0_ps, f_out_mhz (clk_out over the last 100 ns)
  and power_mw (supply current over the last 100 ns × VDD).
- **bias** (benches/bias.sp; datasheet figures, no locked row): unit currents of nbias and pbias mirrors,
  ladder tap errors, start-up time from pd release and from power-up, supply and standby current.
- **pfd** (benches/pfd.sp; datasheet figures, no locked row): reset pulse width, up/dn and up/upb skews,
  dead zone at ±5 ps, pfd_wide at 0.3, 1 and -1 ns of phase error, supply current.
- **model** (command; every block): the sampled z-domain loop, from tables measured at the same corner,
  closed around the RTL: bw_min_mhz, bw_max_mhz, peak_max_db, cold_start_max_us, outside_middle_count,
  jitter_ps (ISF and .noise into the model, 10 kHz-25 MHz at 800 MHz, reference floor -150 dBc/Hz),
  relock_max_us, spur_dbc. Not built yet.
- **logic** (command, no corners): the cocotb benches of the logic closed around the model, bring-up code
  included: failures, tests. Not built yet.
- **flow** (command, no corners): the logic's OpenROAD flow on sky130hd: setup_slack_ns, hold_slack_ns,
  drc_violations, power_mw, area_um2. Not built yet.

Planted faults (tests/faults/*.patch, each applied to a copy with `patch -p1` and rerun on its row at
every corner): bank_bit_open (band_step), divider_slow (divider), pump_polarity (pump_gain_sign),
pfd_no_delay (dead_zone), outbuf_skew (duty_high).
