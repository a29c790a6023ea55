# kagero-clk

kagero-clk is an integer-N charge-pump PLL IP that clocks the DDR PHY of a memory-controller chip. It
multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 to give 400-800 MHz for the PHY's CK/CK# and DQS
launch flops, with a 2.5 MHz loop bandwidth, on SKY130 at 1.8 V ±5 % from -40 to 105 °C. Its oscillator is
an interpolating ring of source-coupled (SCFL-style) cells whose current-steering mux blends a fast loop of
two cells and a slow loop of four; a 4-bit MIM bank on every stage sets the band. The logic searches the
band, trims the pump current to the band's gain, presets the filter to the lock point, closes the loop and
watches lock. The analog blocks are hand-written SPICE for ngspice 45 on the kit's devices; the logic is
SystemVerilog, co-simulated with the transistors through ngspice's d_cosim and Verilator, and closed
around a sampled model of the loop in its tests. Ports, registers, the sequencer and every figure with
its bench are in doc/datasheet.md.

```
 ref_clk ──┬──► PFD ──up/dn──► CP ──── vctrl ──┬──► C2D ──ap/an──► RING CORE ──rp/rn──┬──► OUTBUF ──► clk_out (100 fF)
           │     ▲   │    4-bit icp, preset    LPF           (alpha)  4 SCFL cells + mux  │
           │     │   │    to 33 taps, vc_lo/vc_hi                     4-bit MIM bank      │
           │     │   └── pfd_wide                                                         │
           │     └──── fb_clk ◄── PCOUNT ÷M (M = 4..8) ◄── DIV2 (D2C + TSPC ÷2) ◄────────┘
           └──► LOGIC (ref_clk): registers ──► band icp msel cp_en preset vsel pd div_hold
                sequencer, trim law,       ◄── fb_clk pfd_wide vc_lo vc_hi
                lock detector, watchdog
 BIAS: beta multiplier with start-up, unit references, filtered nbias, ladder taps v25..v75 (t0..t16), vlo, vhi
```

## Results

Worst case over the corners (and mismatch samples) each row of the specification runs at, all from one
run, **CI 01:43**: `.ci/run` on a clean clone of 2043847, 2026-12-23, 01:43:27-02:13:34 UTC on an 8-core
2.6 GHz Xeon (`make test`: the logic's tests, then `signoff run signoff/kagero.toml`: every bench at every
corner, the mismatch samples and the planted faults). Sources: *schematic*, every block as transistors on
the kit's models, the ring core with wire-load estimates (no layout is drawn, so no figure is extracted);
*model*, the sampled and z-domain loop on tables measured on the schematic at the same corner; *RTL with
the model*, the logic in Verilator closed around the sampled loop. Verdict of CI 01:43: SIGNOFF FAIL
(exit 2), only because two pending rows had nothing left to fail under them: bandwidth_low_ss_cold and
bandwidth_high_ss_cold, now met. With those rows gone from signoff/pending, **CI 02:50** (`.ci/run` on a
clean clone of cda2cea, 2026-12-23, 02:50:49-03:20:41 UTC) gave SIGNOFF OPEN (not signed off; exit 0), all
218 values of spec/values.csv equal to CI 01:43's: the nine planted faults caught; lock missed at ff_cold, and the four
rows at the crossings and under mismatch at ss_hot missed, and they, the logic's flow rows (not written yet)
and the power goal stand in signoff/pending with their figures and reasons.

| row | figure | limit | corners | worst (where; range) | source | run |
|---|---|---|---|---|---|---|
| range_low | vco.f_low_mhz | ≤ 400 MHz | all | 305.05 (ff_cold; 178.61-305.05) | schematic; extracted once drawn | CI 01:43 |
| range_high | vco.f_high_mhz | ≥ 800 MHz | all | 1039.3 (ss_hot; 1039.3-1781.9) | schematic | CI 01:43 |
| band_overlap | vco.overlap_min_pct | ≥ 10 % | all | 61.239 (ss_hot; 61.239-75.622) | schematic | CI 01:43 |
| range_mid_low | vco.mid_low_mhz | ≤ 400 MHz | all | 331.89 (ff_cold; 195.99-331.89) | schematic | CI 01:43 |
| range_mid_high | vco.mid_high_mhz | ≥ 800 MHz | all | 912.48 (ss_hot; 912.48-1435.6) | schematic | CI 01:43 |
| mid_overlap | vco.mid_overlap_min_pct | ≥ 3 % | all | 25.233 (ss_hot; 25.233-56.619) | schematic | CI 01:43 |
| band_step | vco.band_step_min_pct | ≥ 1 % | all | 4.4422 (ff_cold; 4.4422-5.0644) | schematic | CI 01:43 |
| divider | divider.div_errors | 0 | all | 0 (every corner) | schematic | CI 01:43 |
| preset_settle | preset.freq_err_pct | ≤ 1 % | all | 0.15075 (sf_cold; 0.093693-0.15075) | schematic | CI 01:43 |
| lock_typ | loop.settle_ns | ≤ 800 ns | tt | 603.2 (feedback leading, the worse sign; 239.2 with the reference leading) | schematic | CI 01:43 |
| lock | loop.pe_late_ps | ≤ 250 ps | all | **273.2, missed** (ff_cold; 149.7-273.2: met at tt, ss_hot, sf_cold, fs_cold): pending, no tap of the 33 holds the ring at ff_cold (doc/notes/351) | schematic | CI 01:43 |
| static_phase_error | pfdcp.spe_max_ps | ≤ 100 ps | all | 59.73 (ss_hot; 24.651-59.73) | schematic | CI 01:43 |
| static_phase_error_mm | pfdcp.spe_max_ps | ≤ 100 ps | tt, 30 samples | 90.847 (sample 1; 21.738-90.847) | schematic | CI 01:43 |
| static_phase_error_mm_ss_hot | pfdcp.spe_max_ps | ≤ 100 ps | ss_hot, 20 samples | **150, missed** (sample 18; 35.211-150, 10 of 20 above 100): pending (R22, R29) | schematic | CI 01:43 |
| static_phase_error_ff_hot | pfdcp.spe_max_ps | ≤ 100 ps | ff, 1.71 V, 105 °C | **134.9, missed**: pending (R22) | schematic | CI 01:43 |
| pump_gain_sign | pfdcp.gain_sign | ≥ 1 | all | 1 (every corner) | schematic | CI 01:43 |
| dead_zone | pfdcp.dead_zone_ps | ≤ 5 ps | all | 2.3158 (sf_cold; 0-2.3158; at sf_cold the deck's time-step error, 0-0.08 ps converged: doc/notes/326) | schematic | CI 01:43 |
| bandwidth_low | model.bw_min_mhz | ≥ 1.7 MHz | all | 1.76 (fs_cold; 1.76-1.935) | model | CI 01:43 |
| bandwidth_high | model.bw_max_mhz | ≤ 3.4 MHz | all | 3.26 (ff_cold; 3.032-3.26) | model | CI 01:43 |
| bandwidth_low_ss_cold / bandwidth_high_ss_cold | model.bw_min_mhz / bw_max_mhz | ≥ 1.7 / ≤ 3.4 MHz | ss, 1.71 V, -40 °C | 1.754 / 3.166 (the tap tree's wider switches: doc/notes/354) | model | CI 01:43 |
| peaking | model.peak_max_db | ≤ 2 dB | all | 1.581 (ff_cold; 0.929-1.581) | model | CI 01:43 |
| cold_start | model.cold_start_max_us | ≤ 12 µs | all | 10.28 (fs_cold; 10.02-10.28) | RTL with the model | CI 01:43 |
| search_centre | model.outside_middle_count | 0 | all | 0 (every corner) | RTL with the model | CI 01:43 |
| duty_low | duty.duty_min_pct | ≥ 47 % | all | 50.054 (tt; 50.054-50.09) | schematic | CI 01:43 |
| duty_high | duty.duty_max_pct | ≤ 53 % | all | 50.181 (sf_cold; 50.121-50.181) | schematic | CI 01:43 |
| duty_low_mm | duty.duty_min_pct | ≥ 47 % | tt, 20 samples | 49.586 (sample 7; 49.586-50.633) | schematic | CI 01:43 |
| duty_high_mm | duty.duty_max_pct | ≤ 53 % | tt, 20 samples | 50.693 (sample 3; 49.67-50.693) | schematic | CI 01:43 |
| duty_low_ss_cold / duty_high_ss_cold | duty.duty_min_pct / duty_max_pct | ≥ 47 / ≤ 53 % | ss, 1.71 V, -40 °C | **0 / 100, missed** (no usable edges at 800 MHz): pending (R20) | schematic | CI 01:43 |
| jitter | model.jitter_ps | ≤ 12 ps rms | all, worst counts | 8.265 (sf_cold; 6.347-8.265) | estimate: ISF and .noise of the schematic into the model | CI 01:43 |
| power_analog | loop.power_mw | ≤ 14 mW | tt | 6.596 | schematic | CI 01:43 |
| power_logic | flow.power_mw | ≤ 14 mW | tt | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| power_ip_mw (goal) | power_analog + power_logic | ≤ 14 mW | tt | not measured yet: power_logic has no figure | schematic and routed logic | - |
| model_agreement | loop.agree_err_pct | ≤ 20 % | all | 7.35 (ss_hot; 1.83-7.35) | model against schematic | CI 01:43 |
| logic_tests | logic.failures | 0 | one run | 0 failures of 54 cases | RTL with the model (tt tables; ff_cold in one case) | CI 01:43 |
| logic_setup | flow.setup_slack_ns | ≥ 0 ns | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| logic_hold | flow.hold_slack_ns | ≥ 0 ns | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| logic_drc | flow.drc_violations | 0 | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| relock (stretch) | model.relock_max_us | ≤ 2 µs | all | 1.42 (sf_cold; 0.6-1.42) | RTL with the model | CI 01:43 |
| ref_spur (stretch) | model.spur_dbc | ≤ -35 dBc | all | -83.84 (sf_cold; -86.54 to -83.84) | model | CI 01:43 |
| ring_area (stretch) | ring_core.area_um2 | reported | - | not measured yet: the ring core is not drawn | drawn ring core | - |

The transistor loop (CI 01:43) starts from the preset the logic sets itself: the band of its search, the
code of its trim law and the tap of its tap law (33 taps, 1/ct interpolated in the half of the middle half
that holds it), from the counts of the ring in its own windows, with a 2 ns phase error of either sign. At
tt: band 1, code 14, tap 6 of 0..32, the ring 0.07 % slow there; settled at 239.2 ns with the reference
leading and 603.2 ns with the feedback leading. pe_late_ps (leading / lagging): tt 84.8 / 213.1, ss_hot
100.0 / 178.0, sf_cold 176.4 / 60.4, fs_cold 149.7 / 143.1, met; ff_cold 66.9 / **273.2, missed**: its tap 9
leaves the ring 0.25 % slow and tap 10 0.56 % fast, and no tap of the 33 holds it within the 0.2 % that
ff_cold leaves (doc/notes/350, 351). The model within 1.83-7.35 % of the transistor loop. The bandwidth
after trim is 1.760-3.260 MHz over every ratio, band, middle-half edge and R15 spread at the five corners,
with the trim law from three counts (doc/notes/262), and 1.754-3.166 MHz at ss, 1.71 V, -40 °C, where the
tap tree's wider switches settle the trim windows (doc/notes/354). The jitter is an estimate from the
ring's sensitivities (ISF) and the devices' noise (.noise), shaped by the loop, not a noise transient:
6.35 ps at tt and 8.27 ps at worst (sf_cold). The datasheet gives every row by corner.

Plots: doc/plots/lock_transient.png (loop bench, `make loop`: `signoff sim signoff/kagero.toml loop --corner
tt`), doc/plots/phase_noise.png (phase noise by source, `make phase-noise`: the jitter bench,
`signoff sim signoff/kagero.toml jitter --corner tt`) and doc/plots/tuning_curves.png (`make tuning`: vco
bench, tt); each plot's caption names its run.

CI 01:43 took 30.1 min of wall time on 8 cores (187.0 core-minutes of CPU for the whole `.ci/run`, user
11111 s, system 110 s, /usr/bin/time), and its simulations summed to 207.5 core-minutes over 142 runs
(`python3 benches/run_cost.py build/signoff/kagero`: each run folder from its run.log.cmd or command.log.cmd
to its last file), against the 100 core-minutes asked of one whole run: not met (signoff/pending,
ci/core_minutes). The loop bench now runs two closed runs a corner, one for each sign of the 2 ns step, at
a 25 ps step (doc/notes/351), and the pump's 33-tap tree makes every deck that holds cp about 10 % dearer
(pfdcp at sf_cold alone: 94 s with the 17-tap tree, 104 s with the 33-tap one; 2026-12-23 02:31 UTC). By
bench, runs and core-minutes (longest run) of CI 01:43:

| bench | rows | runs | core-min | longest run |
|---|---|---|---|---|
| loop | lock_typ, lock, power_analog, model_agreement | 5 | 66.2 | 17.5 min (ff_cold) |
| model | bandwidth (and at ss, 1.71 V, -40 °C), peaking, cold start, search centre, jitter | 6 | 29.9 | 6.3 min (ff_cold) |
| pfdcp | static phase error, gain sign, dead zone; 30 samples at tt, 20 at ss_hot, ff at 1.71 V, 105 °C | 56 | 28.5 | 1.2 min (sf_cold) |
| duty | duty at five corners, 20 samples, ss, 1.71 V, -40 °C | 26 | 11.1 | 0.6 min (ss, -40 °C) |
| preset | preset_settle | 5 | 11.1 | 2.8 min (ff_cold) |
| vco | the range, overlap and band-step rows | 5 | 4.9 | 1.1 min (ff_cold) |
| divider | divider | 5 | 2.7 | 0.6 min (ff_cold) |
| logic | logic_tests | 1 | 0.9 | 0.9 min |
| rows | | 109 | 155.3 | |

| fault | its row's bench | runs | core-min | longest run |
|---|---|---|---|---|
| bank_bit_open | vco (band_step) | 5 | 10.4 | 2.7 min (sf_cold) |
| icp_bit_open | pfdcp (static_phase_error) | 5 | 9.1 | 2.6 min (sf_cold) |
| pump_polarity | pfdcp (pump_gain_sign) | 5 | 9.2 | 2.6 min (sf_cold) |
| pfd_no_delay | pfdcp (dead_zone) | 5 | 9.2 | 2.6 min (sf_cold) |
| outbuf_skew | duty (duty_high) | 5 | 6.1 | 1.6 min (sf_cold) |
| divider_slow | divider | 5 | 5.5 | 1.2 min (ss_hot) |
| search_direction, trim_ignores_n, lol_not_sticky | logic | 3 | 2.6 | 0.9 min |
| faults | | 33 | 52.3 | |

CI 02:50 took 29.9 min and 207.9 core-minutes (rows 164.7: loop 74.7, its longest run 20.5 min at
ff_cold; faults 43.2), 191.3 core-minutes of CPU for the whole `.ci/run`. A run's cost on this machine
depends on its load (doc/notes/297, 345): the fault phase runs each fault's
own signoff run on one core with two simulations, and the wall-time core-minutes count that in full. On a
2-core machine of this speed the 207.5 core-minutes are about 104 minutes of simulation, close to CI's 120.
Every bench's time-out in signoff/kagero.toml is four times its longest run in CI 02:50, CI 01:43 or CI
22:29 (`.ci/run` on a clean clone of 9147906, 2026-12-21), whichever was longest, named beside it (the
loop's was raised from 70 to 82 minutes after CI 02:50; nothing else changed since cda2cea but documents).

Planted faults (CI 01:43), each a patch applied to a copy and rerun on its row at every corner, all
caught: bank_bit_open (band_step -0.044 to 0.010 %, limit 1), divider_slow (div_errors 14-15),
pump_polarity (gain_sign -1), pfd_no_delay (dead_zone 20 ps), outbuf_skew (duty_max_pct 58.53-63.07 %)
and icp_bit_open (spe_max_ps 150: code 8 has no current, no crossing) at five corners; search_direction
(36 of 54 logic cases fail), trim_ignores_n (10) and lol_not_sticky (4).

Open items, each with its reason, are in `signoff/pending`, the one list of them.

## Two commands

```
make loop     # the main job: the transistor loop at typical, N = 16, writes doc/plots/lock_transient.png
make test     # the tests: logic tests, signoff run signoff/kagero.toml, then signoff/pending
```

`.ci/run`, CI's script, installs what the project imports (requirements.txt, pinned; make and g++ if
missing) and runs `make test`. The project needs these tools of the machine, which `make check-tools`
looks for and stops without: the sky130A kit under `PDK_ROOT`, ngspice 45 with its `vlnggen` script,
Verilator, Icarus Verilog, yosys and **`signoff`**, the project's sign-off command. `signoff run
signoff/kagero.toml` judges the IP against the locked limits (signoff/kagero.limits.toml, the
specification's, unchanged). Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything failing stands in signoff/pending.

Other targets: `make tuning` (doc/plots/tuning_curves.png), `make phase-noise` (doc/plots/phase_noise.png),
`make tables` (tests/cases/tables_tt.json, the logic bench's tt tables; with TABLES_CORNER=ff_cold,
tests/cases/tables_ff_cold.json for its slow-reference case), `make preset`, `make logic`,
`make crossings` (each block's shortest bench at the corners signoff's five leave out).

## Where things are

| path | what |
|---|---|
| blocks/ | one block a file: ring_core (with scfl_delay, scfl_mux, band_bank), c2d, bias, pfd, cp, lpf, div2, pcount, outbuf; kagero_top.spice wraps them |
| benches/ | ngspice decks (vco, divider, preset, pfdcp, duty; bias, pfd and pump for the datasheet, which signoff run leaves out), the command benches (loop.py, model.py, jitter_meas.py), the crossing-corner runs (crossings.py), the behavioural reference loop (loop_behav.sp), the .nodeset lines the loop and model benches share (nodesets.py), the plot scripts and run_cost.py (runs, core-minutes and longest run of each bench and fault of a signoff run, from its run folders) |
| rtl/ | the logic, one module a file; kagero_cosim.sv is its d_cosim wrapper |
| model/ | the loop model in Python: tables, the sampled loop a reference period at a time, the z-domain loop, the noise shaping |
| sw/kagero_regs.h | the register map, its one source |
| tests/ | the register-map test, the logic bench (tests/logic/: cocotb cases, the model's logic runs); tests/cases/ the inputs the project writes; tests/faults/ the planted faults |
| signoff/ | kagero.toml (cells, benches, faults), kagero.limits.toml (locked copy), pending (open items) |
| doc/datasheet.md | ports, registers, sequencer, clock-domain crossings, every figure with its source and run, how each is measured |
| doc/design_review.rst | the review table: each finding and case with its fix, test or run and result |
| doc/notes/ | one note per design failure, with cause and fix |
| doc/plots/ | lock transient, tuning curves and phase noise by source, each captioned with the run that made it |
