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
run, **CI 08:39**: `.ci/run` on a clean clone of 31b6480, 2026-12-23, 08:39:14-09:29:59 UTC on an 8-core
2.6 GHz Xeon (`make test`: the logic's tests, then `signoff run signoff/kagero.toml`: every bench at every
corner, the mismatch samples and the planted faults). Sources: *schematic*, every block as transistors on
the kit's models, the ring core with wire-load estimates (no layout is drawn, so no figure is extracted);
*model*, the sampled and z-domain loop on tables measured on the schematic at the same corner; *RTL with
the model*, the logic in Verilator closed around the sampled loop. Verdict: SIGNOFF OPEN (not signed off;
exit 0): the nine planted faults caught; lock missed at ff_cold and sf_cold, and the four rows at the
crossings and under mismatch at ss_hot missed; they, the logic's flow rows (not written yet) and the power
goal stand in signoff/pending with their figures and reasons.

| row | figure | limit | corners | worst (where; range) | source | run |
|---|---|---|---|---|---|---|
| range_low | vco.f_low_mhz | ≤ 400 MHz | all | 305.05 (ff_cold; 178.61-305.05) | schematic; extracted once drawn | CI 08:39 |
| range_high | vco.f_high_mhz | ≥ 800 MHz | all | 1039.3 (ss_hot; 1039.3-1781.9) | schematic | CI 08:39 |
| band_overlap | vco.overlap_min_pct | ≥ 10 % | all | 61.239 (ss_hot; 61.239-75.622) | schematic | CI 08:39 |
| range_mid_low | vco.mid_low_mhz | ≤ 400 MHz | all | 331.89 (ff_cold; 195.99-331.89) | schematic | CI 08:39 |
| range_mid_high | vco.mid_high_mhz | ≥ 800 MHz | all | 912.48 (ss_hot; 912.48-1435.6) | schematic | CI 08:39 |
| mid_overlap | vco.mid_overlap_min_pct | ≥ 3 % | all | 25.233 (ss_hot; 25.233-56.619) | schematic | CI 08:39 |
| band_step | vco.band_step_min_pct | ≥ 1 % | all | 4.4422 (ff_cold; 4.4422-5.0644) | schematic | CI 08:39 |
| divider | divider.div_errors | 0 | all | 0 (every corner) | schematic | CI 08:39 |
| preset_settle | preset.freq_err_pct | ≤ 1 % | all | 0.15075 (sf_cold; 0.093693-0.15075) | schematic | CI 08:39 |
| lock_typ | loop.settle_ns | ≤ 800 ns | tt | 603.2 (feedback leading, the worse sign; 239.2 with the reference leading) | schematic | CI 08:39 |
| lock | loop.pe_late_ps | ≤ 250 ps | all | **489.4, missed** (ff_cold, tap 8; 149.7-489.4: met at tt, ss_hot, fs_cold; missed at sf_cold, 374.6 from tap 18): pending (doc/notes/355) | schematic | CI 08:39 |
| static_phase_error | pfdcp.spe_max_ps | ≤ 100 ps | all | 59.73 (ss_hot; 24.651-59.73) | schematic | CI 08:39 |
| static_phase_error_mm | pfdcp.spe_max_ps | ≤ 100 ps | tt, 30 samples | 90.847 (sample 1; 21.738-90.847) | schematic | CI 08:39 |
| static_phase_error_mm_ss_hot | pfdcp.spe_max_ps | ≤ 100 ps | ss_hot, 20 samples | **150, missed** (sample 18; 35.211-150, 10 of 20 above 100): pending (R22, R29) | schematic | CI 08:39 |
| static_phase_error_ff_hot | pfdcp.spe_max_ps | ≤ 100 ps | ff, 1.71 V, 105 °C | **134.9, missed**: pending (R22) | schematic | CI 08:39 |
| pump_gain_sign | pfdcp.gain_sign | ≥ 1 | all | 1 (every corner) | schematic | CI 08:39 |
| dead_zone | pfdcp.dead_zone_ps | ≤ 5 ps | all | 2.3158 (sf_cold; 0-2.3158; at sf_cold the deck's time-step error, 0-0.08 ps converged: doc/notes/326) | schematic | CI 08:39 |
| bandwidth_low | model.bw_min_mhz | ≥ 1.7 MHz | all | 1.76 (fs_cold; 1.76-1.935) | model | CI 08:39 |
| bandwidth_high | model.bw_max_mhz | ≤ 3.4 MHz | all | 3.26 (ff_cold; 3.032-3.26) | model | CI 08:39 |
| bandwidth_low_ss_cold / bandwidth_high_ss_cold | model.bw_min_mhz / bw_max_mhz | ≥ 1.7 / ≤ 3.4 MHz | ss, 1.71 V, -40 °C | 1.754 / 3.166 (the tap tree's wider switches: doc/notes/354) | model | CI 08:39 |
| peaking | model.peak_max_db | ≤ 2 dB | all | 1.581 (ff_cold; 0.929-1.581) | model | CI 08:39 |
| cold_start | model.cold_start_max_us | ≤ 12 µs | all | 10.28 (fs_cold; 10.02-10.28) | RTL with the model | CI 08:39 |
| search_centre | model.outside_middle_count | 0 | all | 0 (every corner) | RTL with the model | CI 08:39 |
| duty_low | duty.duty_min_pct | ≥ 47 % | all | 50.054 (tt; 50.054-50.09) | schematic | CI 08:39 |
| duty_high | duty.duty_max_pct | ≤ 53 % | all | 50.181 (sf_cold; 50.121-50.181) | schematic | CI 08:39 |
| duty_low_mm | duty.duty_min_pct | ≥ 47 % | tt, 20 samples | 49.586 (sample 7; 49.586-50.633) | schematic | CI 08:39 |
| duty_high_mm | duty.duty_max_pct | ≤ 53 % | tt, 20 samples | 50.693 (sample 3; 49.67-50.693) | schematic | CI 08:39 |
| duty_low_ss_cold / duty_high_ss_cold | duty.duty_min_pct / duty_max_pct | ≥ 47 / ≤ 53 % | ss, 1.71 V, -40 °C | **0 / 100, missed** (no usable edges at 800 MHz): pending (R20) | schematic | CI 08:39 |
| jitter | model.jitter_ps | ≤ 12 ps rms | all, worst counts | 8.265 (sf_cold; 6.347-8.265) | estimate: ISF and .noise of the schematic into the model | CI 08:39 |
| power_analog | loop.power_mw | ≤ 14 mW | tt | 6.596 | schematic | CI 08:39 |
| power_logic | flow.power_mw | ≤ 14 mW | tt | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| power_ip_mw (goal) | power_analog + power_logic | ≤ 14 mW | tt | not measured yet: power_logic has no figure | schematic and routed logic | - |
| model_agreement | loop.agree_err_pct | ≤ 20 % | all | 7.35 (ss_hot; 1.85-7.35) | model against schematic | CI 08:39 |
| logic_tests | logic.failures | 0 | one run | 0 failures of 54 cases | RTL with the model (tt tables; ff_cold in one case) | CI 08:39 |
| logic_setup | flow.setup_slack_ns | ≥ 0 ns | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| logic_hold | flow.hold_slack_ns | ≥ 0 ns | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| logic_drc | flow.drc_violations | 0 | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| relock (stretch) | model.relock_max_us | ≤ 2 µs | all | 1.42 (sf_cold; 0.6-1.42) | RTL with the model | CI 08:39 |
| ref_spur (stretch) | model.spur_dbc | ≤ -35 dBc | all | -83.84 (sf_cold; -86.54 to -83.84) | model | CI 08:39 |
| ring_area (stretch) | ring_core.area_um2 | reported | - | not measured yet: the ring core is not drawn | drawn ring core | - |

The transistor loop (CI 08:39) starts from each preset that the logic sets itself from twelve starts (the
ring's phase at its bias start k/12 of a cycle): the band of its search, the code of its trim law and the
tap of its tap law (33 taps, 1/ct interpolated in the half of the middle half that holds it), from the
counts of the ring in its own windows, the ring as settled runs at a 10 ps step give it. From each preset,
a 2 ns phase error of either sign, the worse counting. pe_late_ps (reference leading / feedback leading)
where all twelve starts set one preset: tt 84.8 / 213.1 (band 1, code 14, tap 6 of 0..32, the ring 0.07 %
slow there; settled at 239.2 and 603.2 ns), ss_hot 100.0 / 178.0 (tap 12), fs_cold 149.7 / 143.1 (tap 10),
met; at sf_cold, tap 18 (the ring 0.68 % slow), 107.5 / **374.6**: lock fails at sf_cold. At ff_cold the
logic sets tap 8 or tap 9 of band 3, as c25 counts 240 or 239 and c50 273 or 272, with code 11 or 12: tap 8
with code 11 from five starts, the ring 1.03 % slow, 121.0 / **489.4**, so lock fails at ff_cold; tap 9
with code 11 from four, 0.25 % slow, 66.9 / 273.2, missed; tap 9 with code 12 from three, 54.9 / 246.2, met
(doc/notes/350, 351, 355). The closed runs hold the ring at their 25 ps step, 0.16 % slower than the 10 ps
runs that the counts come from (ff_cold, tap 9; scratch ring runs, 2026-12-23 07:45 UTC), and time the figures from the deck's start, the loop
closing 79-83 ns into it. The model within 1.85-7.35 % of the
transistor loop. The bandwidth
after trim is 1.760-3.260 MHz over every ratio, band, middle-half edge and R15 spread at the five corners,
with the trim law from three counts (doc/notes/262), and 1.754-3.166 MHz at ss, 1.71 V, -40 °C, where the
tap tree's wider switches settle the trim windows (doc/notes/354). The jitter is an estimate from the
ring's sensitivities (ISF) and the devices' noise (.noise), shaped by the loop, not a noise transient:
6.35 ps at tt and 8.27 ps at worst (sf_cold). The datasheet gives every row by corner.

Plots: doc/plots/lock_transient.png (loop bench, `make loop`: `signoff sim signoff/kagero.toml loop --corner
tt`), doc/plots/phase_noise.png (phase noise by source, `make phase-noise`: the jitter bench,
`signoff sim signoff/kagero.toml jitter --corner tt`) and doc/plots/tuning_curves.png (`make tuning`: vco
bench, tt); each plot's caption names its run.

CI 08:39 took 50.8 min of wall time on 8 cores (194.4 core-minutes of CPU for the whole `.ci/run`, user
11560 s, system 106 s, /usr/bin/time), and its simulations summed to 209.7 core-minutes over 142 runs
(`python3 benches/run_cost.py build/signoff/kagero`: each run folder from its run.log.cmd or command.log.cmd
to its last file), against the 100 core-minutes asked of one whole run: not met (signoff/pending,
ci/core_minutes). The loop bench runs two closed runs, one for each sign of the 2 ns step at a 25 ps step,
from each preset that the logic sets: three at ff_cold, so its ff_cold run is the longest of the whole
run and sets CI's wall time. By bench, runs and core-minutes (longest run) of CI 08:39:

| bench | rows | runs | core-min | longest run |
|---|---|---|---|---|
| loop | lock_typ, lock, power_analog, model_agreement | 5 | 89.8 | 44.4 min (ff_cold) |
| model | bandwidth (and at ss, 1.71 V, -40 °C), peaking, cold start, search centre, jitter | 6 | 26.9 | 5.6 min (ff_cold) |
| pfdcp | static phase error, gain sign, dead zone; 30 samples at tt, 20 at ss_hot, ff at 1.71 V, 105 °C | 56 | 26.7 | 1.1 min (sf_cold) |
| duty | duty at five corners, 20 samples, ss, 1.71 V, -40 °C | 26 | 9.7 | 0.5 min (ss, -40 °C) |
| preset | preset_settle | 5 | 9.6 | 2.4 min (ff_cold) |
| vco | the range, overlap and band-step rows | 5 | 4.4 | 1.1 min (ff_cold) |
| divider | divider | 5 | 2.3 | 0.5 min (sf_cold) |
| logic | logic_tests | 1 | 0.7 | 0.7 min |
| rows | | 109 | 170.0 | |

| fault | its row's bench | runs | core-min | longest run |
|---|---|---|---|---|
| bank_bit_open | vco (band_step) | 5 | 8.5 | 2.3 min (sf_cold) |
| icp_bit_open | pfdcp (static_phase_error) | 5 | 6.8 | 2.1 min (fs_cold) |
| pump_polarity | pfdcp (pump_gain_sign) | 5 | 6.8 | 1.9 min (sf_cold) |
| pfd_no_delay | pfdcp (dead_zone) | 5 | 6.9 | 2.0 min (sf_cold) |
| outbuf_skew | duty (duty_high) | 5 | 4.7 | 1.2 min (sf_cold) |
| divider_slow | divider | 5 | 4.0 | 0.9 min (sf_cold) |
| search_direction, trim_ignores_n, lol_not_sticky | logic | 3 | 2.0 | 0.7 min |
| faults | | 33 | 39.7 | |

A run's cost on this machine depends on its load (doc/notes/297, 345): the fault phase runs each fault's
own signoff run on one core with two simulations, and the wall-time core-minutes count that in full. On a
2-core machine of this speed the 209.7 core-minutes are about 105 minutes of simulation, within 15 of CI's
120. Every bench's time-out in signoff/kagero.toml is four times its longest recorded run, named beside
it: the loop's 48.4 min at ff_cold in a signoff sim run beside six others (2026-12-23 07:47-08:36 UTC),
the others' in CI 02:50 (`.ci/run` on a clean clone of cda2cea, 2026-12-23), CI 01:43 or CI 22:29
(`.ci/run` on a clean clone of 9147906, 2026-12-21), each longer than in CI 08:39.

Planted faults (CI 08:39), each a patch applied to a copy and rerun on its row at every corner, all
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
