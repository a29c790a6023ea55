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
run, **CI 04:04**: `.ci/run` on a clean clone, 2026-12-21, started 04:04 UTC (`make test`: the logic's
tests, then `signoff run signoff/kagero.toml`: every bench at every corner, the mismatch samples and the
planted faults). Sources: *schematic*, every block as transistors on the kit's models, the ring core with
wire-load estimates (no layout is drawn, so no figure is extracted); *model*, the sampled and z-domain
loop on tables measured on the schematic at the same corner; *RTL with the model*, the logic in
Verilator closed around the sampled loop. Verdict of CI 04:04: **SIGNOFF OPEN** (not signed off; exit 0): 5 of 9
planted faults caught, and the four that cannot show while their rows fail without them, the rows that
miss and the power goal all stand in signoff/pending with their reasons.

| row | figure | limit | corners | worst (where; range) | source | run |
|---|---|---|---|---|---|---|
| range_low | vco.f_low_mhz | ≤ 400 MHz | all | 305.06 (ff_cold; 178.61-305.06) | schematic; extracted once drawn | CI 04:04 |
| range_high | vco.f_high_mhz | ≥ 800 MHz | all | 1040.3 (ss_hot; 1040.3-1781.7) | schematic | CI 04:04 |
| band_overlap | vco.overlap_min_pct | ≥ 10 % | all | 61.294 (ss_hot; 61.294-75.752) | schematic | CI 04:04 |
| range_mid_low | vco.mid_low_mhz | ≤ 400 MHz | all | 331.79 (ff_cold; 195.98-331.79) | schematic | CI 04:04 |
| range_mid_high | vco.mid_high_mhz | ≥ 800 MHz | all | 913.46 (ss_hot; 913.46-1435.9) | schematic | CI 04:04 |
| mid_overlap | vco.mid_overlap_min_pct | ≥ 3 % | all | 25.402 (ss_hot; 25.402-56.693) | schematic | CI 04:04 |
| band_step | vco.band_step_min_pct | ≥ 1 % | all | 4.4422 (ff_cold; 4.4422-5.1118) | schematic | CI 04:04 |
| divider | divider.div_errors | 0 | all | 0 (every corner) | schematic | CI 04:04 |
| preset_settle | preset.freq_err_pct | ≤ 1 % | all | 0.15135 (ff_cold; 0.094574-0.15135) | schematic | CI 04:04 |
| lock_typ | loop.settle_ns | ≤ 800 ns | tt | 178.4 | schematic | CI 04:04 |
| lock | loop.pe_late_ps | ≤ 250 ps | all | 131.9 (ss_hot; 80.3-131.9) | schematic | CI 04:04 |
| static_phase_error | pfdcp.spe_max_ps | ≤ 100 ps | all | 59.73 (ss_hot; 27.078-59.73) | schematic | CI 04:04 |
| static_phase_error_mm | pfdcp.spe_max_ps | ≤ 100 ps | tt, 30 samples | 90.585 (sample 1; 22.046-90.585) | schematic | CI 04:04 |
| pump_gain_sign | pfdcp.gain_sign | ≥ 1 | all | 1 (every corner) | schematic | CI 04:04 |
| dead_zone | pfdcp.dead_zone_ps | ≤ 5 ps | all | 2.4232 (fs_cold; 0-2.4232) | schematic | CI 04:04 |
| bandwidth_low | model.bw_min_mhz | ≥ 1.7 MHz | all | 1.54 (ff_cold; 1.54-1.759): missed at ff_cold, sf_cold | model | CI 04:04 |
| bandwidth_high | model.bw_max_mhz | ≤ 3.4 MHz | all | 3.697 (ff_cold; 2.927-3.697): missed at ff_cold | model | CI 04:04 |
| peaking | model.peak_max_db | ≤ 2 dB | all | 1.825 (ff_cold; 0.998-1.825) | model | CI 04:04 |
| cold_start | model.cold_start_max_us | ≤ 12 µs | all | 9.1 (fs_cold; 8.64-9.1) | RTL with the model | CI 04:04 |
| search_centre | model.outside_middle_count | 0 | all | 0 (every corner) | RTL with the model | CI 04:04 |
| duty_low | duty.duty_min_pct | ≥ 47 % | all | 50.045 (tt; 50.045-50.096) | schematic | CI 04:04 |
| duty_high | duty.duty_max_pct | ≤ 53 % | all | 50.187 (sf_cold; 50.117-50.187) | schematic | CI 04:04 |
| duty_low_mm | duty.duty_min_pct | ≥ 47 % | tt, 20 samples | 49.6 (sample 7; 49.6-50.633) | schematic | CI 04:04 |
| duty_high_mm | duty.duty_max_pct | ≤ 53 % | tt, 20 samples | 50.685 (sample 3; 49.681-50.685) | schematic | CI 04:04 |
| jitter | model.jitter_ps | ≤ 12 ps rms | all, worst counts | 7.697 (fs_cold; 6.641-7.697) | estimate: ISF and .noise of the schematic into the model | CI 04:04 |
| power_analog | loop.power_mw | ≤ 14 mW | tt | 6.627 | schematic | CI 04:04 |
| power_logic | flow.power_mw | ≤ 14 mW | tt | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| power_ip_mw (goal) | power_analog + power_logic | ≤ 14 mW | tt | not measured yet: power_logic has no figure | schematic and routed logic | - |
| model_agreement | loop.agree_err_pct | ≤ 20 % | all | 8.45 (ss_hot; 5.26-8.45) | model against schematic | CI 04:04 |
| logic_tests | logic.failures | 0 | one run | 2 of 45 cases (r18_same_n8_10, r18_same_n8_20): missed | RTL with the model (tt tables) | CI 04:04 |
| logic_setup | flow.setup_slack_ns | ≥ 0 ns | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| logic_hold | flow.hold_slack_ns | ≥ 0 ns | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| logic_drc | flow.drc_violations | 0 | one run | not measured yet: the logic's OpenROAD flow is not written | routed logic | - |
| relock (stretch) | model.relock_max_us | ≤ 2 µs | all | 1.48 (sf_cold; 0.54-1.48) | RTL with the model | CI 04:04 |
| ref_spur (stretch) | model.spur_dbc | ≤ -35 dBc | all | -84.45 (ff_cold; -86.76 to -84.45) | model | CI 04:04 |
| ring_area (stretch) | ring_core.area_um2 | reported | - | not measured yet: the ring core is not drawn | drawn ring core | - |

The transistor loop at tt (CI 04:04): V800 = 0.996 V in band 2, Kvco = 517 MHz/V, pump code 10,
pe0 = 1993 ps, settle 178.4 ns, f_out_mhz = 799.792; at the other corners pe_late_ps 80.3-131.9 (ss_hot the
worst, code 15), and the model within 5.26-8.45 % of the transistor loop. The jitter is an estimate from
the ring's sensitivities (ISF) and the devices' noise (.noise), shaped by the loop, not a noise transient:
6.64 ps at tt (ring 5.61, c2d 2.41, bias 1.99, filter R 1.36, pump 0.97, reference 0.26) and 7.70 ps at
worst (fs_cold). The datasheet gives every row by corner.

Plots: doc/plots/lock_transient.png (loop bench, `signoff sim signoff/kagero.toml loop --corner tt`,
2026-12-21), doc/plots/phase_noise.png (phase noise by source, `make phase-noise`: the jitter bench,
`signoff sim signoff/kagero.toml jitter --corner tt`, 2026-12-21 04:05 UTC: 8.06 ps with the loop at the
code the loop bench would choose, 17.8 uA, against the model bench's 6.64 ps at tt with its own trimmed
loop) and doc/plots/tuning_curves.png (`make tuning`: vco bench, tt, 2026-12-21 04:05 UTC).

CI 04:04 took 44.5 min of wall time (`.ci/run` from 04:04:05 to 04:48:33 UTC, 8 cores). Its simulations
summed to 233.7 core-minutes over 119 runs (each run folder from the start of its simulation, its
.spiceinit or command file, to its last file; eight cores busy, so contention is in the figure), over the
200 core-minute budget (signoff/pending, ci/core_minutes): the rows 143.9 (pfdcp with its 30 mismatch
samples 46.5, loop 29.2, model 26.0, duty with 20 samples 19.1, vco 10.0, divider 6.3, preset 6.3, logic
0.5) and the nine planted faults 89.8 (icp_bit_open, the model bench again at five corners, 24.5). The
loop bench took 5.1 (ss_hot) to 7.8 min (ff_cold) a corner, 5.3 at tt; the model bench 4.4-6.3 min a
corner.

Planted faults (CI 04:04), each a patch applied to a copy and rerun on its row at every corner:
bank_bit_open (band_step 0.0012-0.0060 %, limit 1), divider_slow (div_errors 39-40), pump_polarity
(gain_sign -1) and pfd_no_delay (dead_zone 20 ps) fail their rows at five corners: caught. outbuf_skew
raises duty_max_pct to 58.32-61.95 % at five corners: caught (its ff_cold run converges since the duty
deck has rshunt, doc/notes/261; in the run of 03:14 UTC it had no operating point there). search_direction
(31 of 45 cases fail), trim_ignores_n (10) and lol_not_sticky (6) fail more logic cases than the 2 that
fail without a fault, and icp_bit_open drops bw_min_mhz to 0.001-0.326 MHz; but
logic_tests and bandwidth_low fail without the faults too, so signoff counts none of these four as
caught.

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
