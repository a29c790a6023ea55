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

RESULTS_TABLE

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
