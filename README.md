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
           │     │   │    to 17 taps, vc_lo/vc_hi                     4-bit MIM bank      │
           │     │   └── pfd_wide                                                         │
           │     └──── fb_clk ◄── PCOUNT ÷M (M = 4..8) ◄── DIV2 (D2C + TSPC ÷2) ◄────────┘
           └──► LOGIC (ref_clk): registers ──► band icp msel cp_en preset vsel pd div_hold
                sequencer, trim law,       ◄── fb_clk pfd_wide vc_lo vc_hi
                lock detector, watchdog
 BIAS: beta multiplier with start-up, unit references, filtered nbias, ladder taps v25..v75 (t0..t16), vlo, vhi
```

## Results

Worst case over the corners (and mismatch samples) each row of the specification runs at, all from one
run, **CI 08:22**: `.ci/run` on a clean clone, 2026-12-21, started 08:22 UTC (`make test`: the logic's
tests, then `signoff run signoff/kagero.toml`: every bench at every corner, the mismatch samples and the
planted faults). Sources: *schematic*, every block as transistors on the kit's models, the ring core with
wire-load estimates (no layout is drawn, so no figure is extracted); *model*, the sampled and z-domain
loop on tables measured on the schematic at the same corner; *RTL with the model*, the logic in
Verilator closed around the sampled loop. Verdict of CI 08:22: **SIGNOFF OPEN** (not signed off; exit 0):
every measured row met, the nine planted faults caught; the logic's flow rows (not written yet) and the
power goal stand in signoff/pending with their reasons.

| row | figure | limit | corners | worst (where; range) | source | run |
|---|---|---|---|---|---|---|
| range_low | vco.f_low_mhz | ≤ 400 MHz | all | 305.06 (ff_cold; 178.61-305.06) | schematic; extracted once drawn | CI 08:22 |
| range_high | vco.f_high_mhz | ≥ 800 MHz | all | 1039.7 (ss_hot; 1039.7-1781.3) | schematic | CI 08:22 |
| band_overlap | vco.overlap_min_pct | ≥ 10 % | all | 61.275 (ss_hot; 61.275-75.763) | schematic | CI 08:22 |
| range_mid_low | vco.mid_low_mhz | ≤ 400 MHz | all | 331.79 (ff_cold; 195.98-331.79) | schematic | CI 08:22 |
| range_mid_high | vco.mid_high_mhz | ≥ 800 MHz | all | 912.98 (ss_hot; 912.98-1435.9) | schematic | CI 08:22 |
| mid_overlap | vco.mid_overlap_min_pct | ≥ 3 % | all | 25.389 (ss_hot; 25.389-56.664) | schematic | CI 08:22 |
| band_step | vco.band_step_min_pct | ≥ 1 % | all | 4.4422 (ff_cold; 4.4422-5.0647) | schematic | CI 08:22 |
| divider | divider.div_errors | 0 | all | 0 (every corner) | schematic | CI 08:22 |
| preset_settle | preset.freq_err_pct | ≤ 1 % | all | 0.15171 (ff_cold; 0.095135-0.15171) | schematic | CI 08:22 |
| lock_typ | loop.settle_ns | ≤ 800 ns | tt | 158.4 | schematic | CI 08:22 |
| lock | loop.pe_late_ps | ≤ 250 ps | all | 131.9 (ss_hot; 67.1-131.9) | schematic | CI 08:22 |
| static_phase_error | pfdcp.spe_max_ps | ≤ 100 ps | all | 59.73 (ss_hot; 24.651-59.73) | schematic | CI 08:22 |
| static_phase_error_mm | pfdcp.spe_max_ps | ≤ 100 ps | tt, 30 samples | 90.851 (sample 1; 21.748-90.851) | schematic | CI 08:22 |
| pump_gain_sign | pfdcp.gain_sign | ≥ 1 | all | 1 (every corner) | schematic | CI 08:22 |
| dead_zone | pfdcp.dead_zone_ps | ≤ 5 ps | all | 2.3149 (sf_cold; 0-2.3149) | schematic | CI 08:22 |
| bandwidth_low | model.bw_min_mhz | ≥ 1.7 MHz | all | 1.76 (fs_cold; 1.76-1.935) | model | CI 08:22 |
| bandwidth_high | model.bw_max_mhz | ≤ 3.4 MHz | all | 3.259 (ff_cold; 3.031-3.259) | model | CI 08:22 |
| peaking | model.peak_max_db | ≤ 2 dB | all | 1.581 (ff_cold; 0.93-1.581) | model | CI 08:22 |
| cold_start | model.cold_start_max_us | ≤ 12 µs | all | 10.76 (sf_cold; 10.48-10.76) | RTL with the model | CI 08:22 |
| search_centre | model.outside_middle_count | 0 | all | 0 (every corner) | RTL with the model | CI 08:22 |
| duty_low | duty.duty_min_pct | ≥ 47 % | all | 50.035 (tt; 50.035-50.084) | schematic | CI 08:22 |
| duty_high | duty.duty_max_pct | ≤ 53 % | all | 50.181 (sf_cold; 50.112-50.181) | schematic | CI 08:22 |
| duty_low_mm | duty.duty_min_pct | ≥ 47 % | tt, 20 samples | 49.584 (sample 7; 49.584-50.622) | schematic | CI 08:22 |
| duty_high_mm | duty.duty_max_pct | ≤ 53 % | tt, 20 samples | 50.679 (sample 3; 49.674-50.679) | schematic | CI 08:22 |
| jitter | model.jitter_ps | ≤ 12 ps rms | all, worst counts | 8.284 (sf_cold; 6.362-8.284) | estimate: ISF and .noise of the schematic into the model | CI 08:22 |
| power_analog | loop.power_mw | ≤ 14 mW | tt | 6.63 | schematic | CI 08:22 |
| power_logic | flow.power_mw | ≤ 14 mW | tt | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| power_ip_mw (goal) | power_analog + power_logic | ≤ 14 mW | tt | not measured yet: power_logic has no figure | schematic and routed logic | - |
| model_agreement | loop.agree_err_pct | ≤ 20 % | all | 8.45 (ss_hot; 6.12-8.45) | model against schematic | CI 08:22 |
| logic_tests | logic.failures | 0 | one run | 0 failures of 47 cases | RTL with the model (tt tables) | CI 08:22 |
| logic_setup | flow.setup_slack_ns | ≥ 0 ns | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| logic_hold | flow.hold_slack_ns | ≥ 0 ns | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| logic_drc | flow.drc_violations | 0 | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| relock (stretch) | model.relock_max_us | ≤ 2 µs | all | 1.94 (sf_cold; 0.6-1.94) | RTL with the model | CI 08:22 |
| ref_spur (stretch) | model.spur_dbc | ≤ -35 dBc | all | -83.84 (sf_cold; -86.54 to -83.84) | model | CI 08:22 |
| ring_area (stretch) | ring_core.area_um2 | reported | - | not measured yet: the ring core is not drawn | drawn ring core | - |

The transistor loop at tt (CI 08:22): V800 = 0.996 V in band 2, Kvco = 517 MHz/V, pump code 11,
pe0 = 1995 ps, settle 158.4 ns, f_out_mhz = 799.794; at the other corners pe_late_ps 67.1-131.9 (ss_hot the
worst, code 15), and the model within 6.12-8.45 % of the transistor loop. The bandwidth after trim is
1.760-3.259 MHz over every ratio, band, middle-half edge and R15 spread at the five corners, with the trim
law from three counts (doc/notes/262). The jitter is an estimate from the ring's sensitivities (ISF) and
the devices' noise (.noise), shaped by the loop, not a noise transient: 6.36 ps at tt (ring 5.40, c2d 2.29,
bias 1.84, filter R 1.31, pump 0.93, reference 0.27) and 8.28 ps at worst (sf_cold). The datasheet gives
every row by corner.

Plots: doc/plots/lock_transient.png (loop bench, `make loop`: `signoff sim signoff/kagero.toml loop --corner
tt`), doc/plots/phase_noise.png (phase noise by source, `make phase-noise`: the jitter bench,
`signoff sim signoff/kagero.toml jitter --corner tt`) and doc/plots/tuning_curves.png (`make tuning`: vco
bench, tt); each plot's caption names its run.

CI 08:22 took 40.8 min of wall time (`.ci/run` from 08:22:56 to 09:03:45 UTC, 8 cores). Its simulations
summed to 187.9 core-minutes over 119 runs (each run folder from the start of its simulation, its
.spiceinit or command file, to its last file), within the 200 core-minute budget: the rows 121.7 (pfdcp
with its 30 mismatch samples 35.0, loop 31.1, model 25.0, duty with 20 samples 12.2, vco 6.7, preset 6.5,
divider 4.7, logic 0.5) and the nine planted faults 66.3 (icp_bit_open, the model bench again at five
corners, 23.3). Eight cores were busy throughout and signoff runs the faults' corners side by side, so
contention is in these figures: the CPU time of the whole `.ci/run`, builds included, was 170.6
core-minutes (user 10181 s, system 52 s, /usr/bin/time). The loop bench took 5.1 (ss_hot) to 5.9 min a
corner and 8.7 min at ff_cold, over its 8 (signoff/pending, ci/loop_ff_cold); the model bench 4.4-4.9 min a
corner and 6.1 at ff_cold, over the plan's 5 (ci/model_ff_cold). A second clean-clone run of the committed
tree (started 09:18 UTC, 41.1 min) gave the same verdict and row figures, 183.2 core-minutes (CPU 164.4),
and the loop 8.2 min at ff_cold.

Planted faults (CI 08:22), each a patch applied to a copy and rerun on its row at every corner, all
caught: bank_bit_open (band_step -0.041 to -0.0038 %, limit 1), divider_slow (div_errors 39-40),
pump_polarity (gain_sign -1), pfd_no_delay (dead_zone 20 ps), outbuf_skew (duty_max_pct 58.31-61.95 %)
and icp_bit_open (bw_min_mhz 0.001-0.515 MHz) at five corners; search_direction (33 of 47 logic cases
fail), trim_ignores_n (10) and lol_not_sticky (4).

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
`make tables` (tests/cases/tables_tt.json, the logic bench's tt tables), `make preset`, `make logic`,
`make crossings` (each block's shortest bench at the corners signoff's five leave out).

## Where things are

| path | what |
|---|---|
| blocks/ | one block a file: ring_core (with scfl_delay, scfl_mux, band_bank), c2d, bias, pfd, cp, lpf, div2, pcount, outbuf; kagero_top.spice wraps them |
| benches/ | ngspice decks (vco, divider, preset, pfdcp, duty, bias, pfd), the command benches (loop.py, model.py, jitter_meas.py), the crossing-corner runs (crossings.py), the behavioural reference loop (loop_behav.sp) and the plot scripts |
| rtl/ | the logic, one module a file; kagero_cosim.sv is its d_cosim wrapper |
| model/ | the loop model in Python: tables, the sampled loop a reference period at a time, the z-domain loop, the noise shaping |
| sw/kagero_regs.h | the register map, its one source |
| tests/ | the register-map test, the logic bench (tests/logic/: cocotb cases, the model's logic runs); tests/cases/ the inputs the project writes; tests/faults/ the planted faults |
| signoff/ | kagero.toml (cells, benches, faults), kagero.limits.toml (locked copy), pending (open items) |
| doc/datasheet.md | ports, registers, sequencer, clock-domain crossings, every figure with its source and run, how each is measured |
| doc/design_review.rst | the review table: each finding and case with its fix, test or run and result |
| doc/notes/ | one note per design failure, with cause and fix |
| doc/plots/ | lock transient, tuning curves and phase noise by source, each captioned with the run that made it |
