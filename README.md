# kagero-clk

kagero-clk is an integer-N charge-pump PLL IP that clocks the DDR PHY of a memory-controller chip. It
multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 to give 400-800 MHz for the PHY's CK/CK# and DQS
launch flops, with a 2.5 MHz loop bandwidth, on SKY130 at 1.8 V ±5 % from -40 to 105 °C. Its oscillator is
an interpolating ring of source-coupled (SCFL-style) cells whose current-steering mux blends a fast loop of
two cells and a slow loop of four; a 4-bit MIM bank on every stage sets the band. The analog blocks are
hand-written SPICE for ngspice 45 on the kit's devices; the logic is SystemVerilog, co-simulated with the
transistors through ngspice's d_cosim and Verilator. Ports, registers and every figure with its bench are
in doc/datasheet.md.

```
 ref_clk ──┬──► PFD ──up/dn──► CP ──── vctrl ──┬──► C2D ──ap/an──► RING CORE ──rp/rn──┬──► OUTBUF ──► clk_out (100 fF)
           │     ▲   │    4-bit icp, preset    LPF           (alpha)  4 SCFL cells + mux  │
           │     │   │    to 17 taps, vc_lo/vc_hi                     4-bit MIM bank      │
           │     │   └── pfd_wide                                                         │
           │     └──── fb_clk ◄── PCOUNT ÷M (M = 4..8) ◄── DIV2 (D2C + TSPC ÷2) ◄────────┘
           └──► LOGIC (ref_clk): registers ──► band icp msel cp_en preset vsel pd div_hold
                                           ◄── fb_clk pfd_wide vc_lo vc_hi
 BIAS: beta multiplier with start-up, unit references, ladder taps v25..v75 (t0..t16), vlo, vhi
```

## Results

Worst case over the corners (and mismatch samples) each row of the specification runs at. "CI 23:35" is
`.ci/run` on a clean clone, 2026-12-20 23:35 UTC (`signoff run signoff/kagero.toml`). Every figure so far
is from the schematic: every block as transistors, the ring core with wire-load estimates; no layout is
drawn and the model is not built. "Not measured yet" rows are filled from the next CI run.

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

The transistor loop at tt (CI 23:35): V800 = 0.997 V in band 2, Kvco = 538.9 MHz/V, pump code 6,
pe0 = 1992.4 ps, f_out_mhz = 800.101. At ss_hot the loop does not settle (doc/notes/005). Plots, both from
CI 23:35: doc/plots/lock_transient.png (loop bench, tt) and doc/plots/tuning_curves.png (vco bench, tt).
That run's simulation summed to 118.9 core-minutes over 100 runs (rows 78.7, the five planted faults 40.2);
the whole .ci/run took 16.5 min on 8 cores.

Open items, each with its reason, are in `signoff/pending`, the one list of them.

## Two commands

```
make loop     # the main job: the transistor loop at typical, N = 16, writes doc/plots/lock_transient.png
make test     # the tests: logic tests, signoff run signoff/kagero.toml, then signoff/pending
```

`.ci/run`, CI's script, installs what the project imports (requirements.txt, pinned; make and g++ if
missing) and runs `make test`. The project needs these tools of the machine, which `make check-tools`
looks for and stops without: the sky130A kit under `PDK_ROOT`, ngspice 45 with its `vlnggen` script,
Verilator, and **`signoff`**, the project's sign-off command; the logic's tests also need yosys. `signoff run signoff/kagero.toml`
judges the IP against the locked limits (signoff/kagero.limits.toml, the specification's, unchanged). Its
last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
failing stands in signoff/pending.

## Where things are

| path | what |
|---|---|
| blocks/ | one block a file: ring_core (with scfl_delay, scfl_mux, band_bank), c2d, bias, pfd, cp, lpf, div2, pcount, outbuf; kagero_top.spice wraps them |
| benches/ | ngspice decks (vco, divider, pfdcp, duty, bias, pfd), the loop's command script (loop.py), the behavioural reference loop (loop_behav.sp) and the plot scripts |
| rtl/ | the logic, one module a file; kagero_cosim.sv is its d_cosim wrapper |
| model/ | the sampled loop model in Python |
| sw/kagero_regs.h | the register map, its one source |
| tests/ | the logic's tests; tests/cases/ the inputs the project writes; tests/faults/ the planted faults |
| signoff/ | kagero.toml (cells, benches, faults), kagero.limits.toml (locked copy), pending (open items) |
| doc/datasheet.md | ports, registers, every figure with its source and run, how each is measured |
| doc/design_review.rst | the review table: each finding and case with its fix, test or run and result |
| doc/notes/ | one note per design failure, with cause and fix |
| doc/plots/ | lock transient and tuning curves, each captioned with the run that made it |
