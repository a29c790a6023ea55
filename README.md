# kagero-clk

kagero-clk is an integer-N charge-pump PLL that clocks the DDR PHY of a memory-controller chip. It
multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 to give 400-800 MHz for the PHY's CK/CK# and
DQS launch flops, with a 2.5 MHz loop bandwidth, on SKY130 at 1.8 V ±5 % from -40 to 105 °C. Its
oscillator is an interpolating ring of source-coupled (SCFL-style) cells whose current-steering mux blends a
fast loop of two cells and a slow loop of four; a 4-bit MIM bank on every stage sets the band. The analog
blocks are hand-written SPICE for ngspice 45 on the kit's devices; the logic is SystemVerilog, co-simulated
with the transistors through ngspice's d_cosim and Verilator. The limits are the specification's
(`../shared/specification.md`); the plan is `../shared/architecture.md`.

```
 ref_clk ──┬──► PFD ──up/dn──► CP ──── vctrl ──┬──► C2D ──ap/an──► RING CORE ──rp/rn──┬──► OUTBUF ──► clk_out (100 fF)
           │     ▲   │    4-bit icp, preset    LPF           (alpha)  4 SCFL cells + mux  │
           │     │   │    to 17 taps                                  4-bit MIM bank      │
           │     │   └── pfd_wide                                                         │
           │     └──── fb_clk ◄── PCOUNT ÷M (M = 4..8) ◄── DIV2 (D2C + TSPC ÷2) ◄────────┘
           └──► LOGIC (ref_clk): registers, manual path ──► band icp msel cp_en preset vsel pd
 BIAS: beta multiplier with start-up, unit references, ladder taps v25..v75 (t0..t16), vlo, vhi
```

## Results

All figures are from the schematic: every block as transistors on the kit's models, the ring core with
marked wire-load estimates (no layout exists yet, so none is from an extracted netlist, and the model of
the specification is not built yet, so none is from the model). The table below is signoff's own
(`build/signoff/kagero/spec/table.md`) from the run named above it; worst case over the corners (and
mismatch samples) a row runs at.

The transistor loop (run: `signoff run signoff/kagero.toml`, .ci/run on a clean clone, 2026-12-20, 23:35 UTC,
bench loop): at tt V800 = 0.997 V in band 2, Kvco = 538.9 MHz/V, pump code 6, pe0 = 1992.4 ps, settle_ns = 318.4
(row lock_typ, at most 800: met), pe_late_ps = 68.3 (row lock, at most 250: met at tt), f_out_mhz = 800.101
(N = 16: 0.013 % from 800), power_mw = 4.103 (row power_analog, at most 14: met). The same run at the other
corners, pe_late_ps: 126.9 (ff_cold), 65.7 (sf_cold), 160.0 (fs_cold), 1202.5 (ss_hot, not settled: note 005);
pe0 1976.8-2000.6 ps at every corner. Plots: doc/plots/lock_transient.png (bench loop at tt) and
doc/plots/tuning_curves.png (bench vco at tt), both from that run.

Run time, from the same run's folders (each run's start and last file): the loop bench took 4.6 min at tt, 4.4
at ss_hot, 6.7 at ff_cold, 5.0 at sf_cold and 5.3 at fs_cold with the eight cores busy; alone, `make loop` takes
4 min 6 s on one core (doc/notes/003). The whole signoff run's simulation summed to 118.9 core-minutes over
100 runs (spec rows 78.7, the five planted faults 40.2), and the whole .ci/run took 16.5 min on the 8 cores.

Signoff's table from the same run (`signoff run signoff/kagero.toml`, .ci/run on a clean clone, 2026-12-20, 23:35 UTC;
"met on the schematic" is its word for a row met before any layout exists):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest output frequency: slowest band, low end of the control range (oscillator bench) | at most 400 | 305.07 | MHz | ff_cold | 177.22 | 305.07 | met on the schematic |
| Highest output frequency: fastest band, high end of the control range (oscillator bench) | at least 800 | 1037.5 | MHz | ss_hot | 1037.5 | 1739.4 | met on the schematic |
| Least overlap of adjacent bands, as a share of the faster band's range (oscillator bench) | at least 10 | 61.515 | % | ss_hot | 61.515 | 76.16 | met on the schematic |
| Slowest band at the low end of the middle half (v25): the search needs 400 MHz inside a middle half | at most 400 | 330.57 | MHz | ff_cold | 193.86 | 330.57 | met on the schematic |
| Fastest band at the high end of the middle half (v75): the search needs 800 MHz inside a middle half | at least 800 | 912.16 | MHz | ss_hot | 912.16 | 1411 | met on the schematic |
| Least overlap of adjacent bands' middle halves, as a share of the faster band's middle-half span | at least 3 | 27.681 | % | ss_hot | 27.681 | 58.136 | met on the schematic |
| Least frequency step between adjacent band codes at v50: every code is a distinct, slower band | at least 1 | 4.3544 | % | ff_cold | 4.3544 | 5.1383 | met on the schematic |
| Wrong feedback periods, M = 4 to 8, with the ring at its highest frequency (fastest band, top of the control range) | at most 0 | 0 | periods | tt | 0 | 0 | met on the schematic |
| Frequency error averaged over each search and trim count window, against the tap's static frequency, with the sequencer's preset timing from C1 = 0 V | at most 1 |  | % |  |  |  | not measured |
| Time after which the phase error stays within 250 ps, N = 16 from the preset state (transistor loop, typical) | at most 800 | 318.4 | ns | tt | 318.4 | 318.4 | met on the schematic |
| Largest phase error from 0.7 us to the end of the 0.8 us run, N = 16 from the preset state (transistor loop) | at most 250 | 1202.5 | ps | ss_hot | 65.7 | 1202.5 | missed on the schematic |
| Static phase error across the control range, no trim (detector-and-pump bench) | at most 100 | 54.221 | ps | ss_hot | 34.072 | 54.221 | met on the schematic |
| Static phase error across the control range under mismatch, no trim (detector-and-pump bench) | at most 100 | 93.218 | ps | tt sample 4 | 22.788 | 93.218 | met on the schematic |
| Sign of net pump charge against reference lead: +1 when a leading reference raises vctrl | at least 1 | 1 | sign | tt | 1 | 1 | met on the schematic |
| Span of phase around the lock point in which the pump delivers no charge | at most 5 | 1.8493 | ps | ss_hot | 0 | 1.8493 | met on the schematic |
| Least closed-loop bandwidth over every ratio and band, after trim (model) | at least 1.7 |  | MHz |  |  |  | not measured |
| Greatest closed-loop bandwidth over every ratio and band, after trim (model) | at most 3.4 |  | MHz |  |  |  | not measured |
| Greatest closed-loop peaking over every ratio and band, after trim (model) | at most 2 |  | dB |  |  |  | not measured |
| Cold start to lock, bias start, band search and trim included, worst ratio (logic with model) | at most 12 |  | us |  |  |  | not measured |
| Ratios whose locked control voltage lies outside the middle half of the control range (logic with model) | at most 0 |  | ratios |  |  |  | not measured |
| Least output duty cycle at 400 and 800 MHz (oscillator core with output buffer, 100 fF) | at least 47 | 50.061 | % | tt | 50.061 | 50.096 | met on the schematic |
| Greatest output duty cycle at 400 and 800 MHz (oscillator core with output buffer, 100 fF) | at most 53 | 50.19 | % | sf_cold | 50.114 | 50.19 | met on the schematic |
| Least output duty cycle at 400 and 800 MHz under mismatch | at least 47 | 49.519 | % | tt sample 11 | 49.519 | 50.475 | met on the schematic |
| Greatest output duty cycle at 400 and 800 MHz under mismatch | at most 53 | 50.58 | % | tt sample 17 | 49.584 | 50.58 | met on the schematic |
| Integrated jitter 10 kHz to 25 MHz at 800 MHz, reference floor -150 dBc/Hz (ISF and .noise into the model); worst corner | at most 12 |  | ps |  |  |  | not measured |
| Supply power of every transistor block, locked at 800 MHz (transistor loop) | at most 14 | 4.103 | mW | tt | 4.103 | 4.103 | met on the schematic |
| Power of the placed and routed logic at the reference rate (logic flow) | at most 14 |  | mW |  |  |  | not measured |
| Model against the transistor loop on a reference phase step: largest trajectory difference over the step | at most 20 |  | % |  |  |  | not measured |
| Failed cases of the logic's cocotb benches, bring-up code included | at most 0 |  | tests |  |  |  | not measured |
| Worst setup slack of the routed logic, slow library | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, fast library | at least 0 |  | ns |  |  |  | not measured |
| Design-rule and antenna violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| Relock from standby, or after a one-step ratio change within a band (model) | at most 2 |  | us |  |  |  | not measured (stretch) |
| Reference spur with the pump bench's leakage and mismatch (model) | at most -35 |  | dBc |  |  |  | not measured (stretch) |
| Area of the drawn oscillator core (reported) | no limit |  | um2 |  |  |  | not measured (stretch) |

Open items, each with its reason, are in `signoff/pending` (the one list; `make test` prints it). The
main ones: the transistor loop does not settle at ss_hot (doc/notes/005); the model, the sequencer, the
logic's flow and the ring core's layout are not built yet.

## Two commands on a fresh machine

```
make loop     # the main job: the transistor loop at typical, N = 16, writes doc/plots/lock_transient.png
make test     # the tests: logic tests, signoff run signoff/kagero.toml, prints signoff/pending
```

`.ci/run` installs what the project uses (requirements.txt, make and g++ if missing) and runs `make test`.

The project needs these tools of the machine, which `make check-tools` looks for and stops without: the
sky130A kit under `PDK_ROOT`, ngspice 45 (with its `vlnggen` script), Verilator, and **`signoff`**, the
project's sign-off command. `signoff run signoff/kagero.toml` judges the IP against the locked limits
(`signoff/kagero.limits.toml`, an unchanged copy of the specification's); its last line is the verdict,
and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item stands in
`signoff/pending`, the one list of open items, which `make test` prints.

## Where things are

| path | what |
|---|---|
| blocks/ | one leaf block a file (ring_core with scfl_delay, scfl_mux, band_bank; c2d, bias, pfd, cp, lpf, div2, pcount, outbuf); kagero_top.spice wraps them |
| benches/ | ngspice decks and the loop's command script (loop.py); loop_behav.sp is the behavioural reference loop; plot scripts |
| rtl/ | the logic: register block and manual path, reset synchroniser, d_cosim wrapper |
| sw/kagero_regs.h | the register map, the one source of it |
| tests/ | the logic's tests; tests/cases/ holds the inputs the project writes (register vectors) |
| signoff/ | kagero.toml (cells, benches), kagero.limits.toml (locked copy), pending (open items) |
| doc/design_review.rst | the review table: each design-review finding and case with its test or run |
| doc/notes/ | one note per design failure, with cause and fix |
| doc/plots/ | lock transient and tuning curves, each captioned with the run that made it |
