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

The transistor loop at tt (run: `signoff run signoff/kagero.toml`, CI on a clean clone, 2026-12-20, bench
loop): V800 = 0.995 V in band 2, Kvco = 546.7 MHz/V, pump code 6, pe0 = 2023.8 ps, settle_ns = 418.5
(row lock_typ, at most 800: met), pe_late_ps = 98.3 (row lock at tt, at most 250: met), f_out_mhz = 800.166
(N = 16: 0.02 % from 800), power_mw = 4.104 (row power_analog, at most 14: met). The same run at the other
corners: pe_late_ps 11.1 (sf_cold), 172.6 (fs_cold), 1186.2 (ss_hot, not settled: note 005); ff_cold gave no
figure (note 007). Plots: docs/plots/lock_transient.png and docs/plots/tuning_curves.png, from that run.

CI_TABLE

Open items, each with its reason, are in `signoff/pending` (the one list; `make test` prints it). The
main ones: the transistor loop does not settle at ss_hot (docs/notes/005) and stalls at ff_cold
(docs/notes/007); the loop bench takes about twice its 10-minute budget (docs/notes/003); the model, the
sequencer, the logic's flow and the ring core's layout come with later issues.

## Two commands on a fresh machine

```
make loop     # the main job: the transistor loop at typical, N = 16, writes docs/plots/lock_transient.png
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
| docs/review.md | the review table: each design-review finding and case with its test or run |
| docs/notes/ | one note per design failure, with cause and fix |
| docs/plots/ | lock transient and tuning curves, each captioned with the run that made it |
