# 296 a reset after alterparam expands the whole netlist again
Seen: profiles of signoff's decks on an 8-core Xeon of 2.6 GHz (2026-12-21, 19:27-19:35 UTC, ngspice -b on
the run folders' decks): the kit's model files load in 0.2 s, but each sky130 device instance costs
about 4-5 ms of subcircuit and parameter expansion (200 nfets alone: 1.2 s), so the pfdcp deck spends
3.7 s before its first analysis; and every `alterparam ...` + `reset` pays it again: ten resets of that
200-device deck took 7.5 s, sixteen of the vco deck (bias, c2d, ring) 6.2 s.
Cause: `reset` re-parses the circuit, and the kit's devices are subcircuits with their own parameters,
evaluated for every instance.
Fix: where a deck steps only source values (band bits, M bits, vctrl's steps, the hold's release), the
values are altered into the sources (`alter @Vb0[dc]`, `alter @Vctrl[pwl] = vector`) and the analysis
runs again with no reset. vco deck: the band bits and vctrl's PWL; divider deck: the M bits and the
release time. Vectors made by `let` after a transient belong to that transient's plot and are gone after
the next one; the supply is read from the csparam vddp in each pass.
Run: decks of `signoff sim signoff/kagero.toml vco|divider --corner tt -j 1` (2026-12-21, 19:30-19:38 UTC),
old and new side by side with ngspice -b on a loaded machine: vco 64.6 -> 51.0 s of CPU, every figure
within 0.01 % (overlap_min_pct 69.0323 -> 69.0298, kvco_800_mhz_v 475.469 -> 475.418, band_step_min_pct
4.76612 -> 4.76613; the 144 points within 0.001 %); divider 53.0 -> 48.6 s, every figure identical.
