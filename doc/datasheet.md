# kagero-clk datasheet

kagero-clk is an integer-N charge-pump PLL that clocks the DDR PHY of a memory-controller chip: it
multiplies a 50 MHz reference by N = 8, 10, 12, 14 or 16 to 400-800 MHz, with a 2.5 MHz loop bandwidth,
on SKY130 at 1.8 V ±5 % from -40 to 105 °C. The oscillator is an interpolating ring of four
source-coupled delay cells and a current-steering mux, with a 4-bit MIM bank on every stage output for
the band. A tri-state detector, a trimmed current-steering pump with a preset buffer, a second-order
filter, a ÷2 and ÷M (M = 4..8) feedback divider that the logic can hold, a beta-multiplier bias with a
filtered tail bias and a differential-to-CMOS output buffer complete the analog part (hand-written SPICE
for ngspice 45); the logic (SystemVerilog) holds the registers, the band search, the pump trim, the
preset, the lock detector and the standby sequence.

Runs named on this page:

- **CI 08:39**: `.ci/run` on a clean clone of 31b6480, 2026-12-23, 08:39-09:30 UTC, 8-core 2.6 GHz Xeon,
  SIGNOFF OPEN; the results table under Figures and the transistor loop's figures come from it.
- **CI 22:29**: `.ci/run` on a clean clone of 9147906, 2026-12-21, started 22:29 UTC: the tree with the
  17-tap preset and the loop bench from V800.
- **CI 08:22**: `.ci/run` on a clean clone, 2026-12-21, started 08:22 UTC: `make test`, that is the
  logic's tests and `signoff run signoff/kagero.toml` (every bench at every corner, the mismatch samples
  and the planted faults). The results table and the figures under Figures come from it.
- **CI 04:04**: the same on the blocks of that time, 2026-12-21, started 04:04 UTC; the block figures
  that name it were not changed by the later work (the blocks are the same; the pfdcp, vco, duty and
  divider decks were made faster since, with their figures within 0.1 % or as doc/notes/265 gives).
- **sim BENCH**: `signoff sim signoff/kagero.toml BENCH --corner C`, at the corners and on the date given.
- **scratch**: a bench's script or a copy of its deck run outside signoff, on the date given.

Sources: *schematic*, every block as transistors on the kit's models, the ring core with wire-load
estimates (no layout is drawn, so no figure is from an extracted netlist); *model*, the sampled and
z-domain loop (model/) on tables measured on the schematic at the same corner; *RTL with the model*, the
logic in Verilator closed around the sampled loop (on the corner's tables in the model bench; in the logic
bench on the tables of tt, and of ff_cold in one case).

## Top-level ports

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.71-1.89 V, one domain |
| ref_clk | in | 50 MHz CMOS reference |
| rst_n | in | asynchronous reset, active low, released synchronously in each clock domain (the registers leave reset at the 2nd rising edge of ref_clk after rst_n rises) |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_re | in | register port, ref_clk domain (register map below) |
| reg_rdata[7:0] | out | register read data, held from the read edge to the next read |
| clk_out | out | CMOS clock, 400-800 MHz into 100 fF |
| lock | out | lock indicator (also STATUS.locked): high after 32 clean reference cycles in CLOSE; dropped by loss of lock, and at once by the feedback-domain watchdog when the reference stops |
| dll_vbn, dll_ap, dll_an | out | ring tail bias and alpha, for a later DQS delay line |

## Analog-logic nets

Between the logic (rtl/kagero_logic.sv) and the analog part (blocks/kagero_top.spice). In SPICE a bus is
single nets, LSB 0: band0..band3, icp0..icp3, msel0..msel2, vs0..vs5. Reset values are those of the idle
state (CTRL = 0), in which the controls follow the registers, but for pd, which is high in reset.

| net | from → to | reset | meaning |
|---|---|---|---|
| band[3:0] | logic → ring bank | 0 | band code, 0 = no bank capacitors = fastest, 15 = slowest |
| icp[3:0] | logic → pump | 8 | pump current Icp = icp × Iunit |
| msel[2:0] | logic → pcount | 4 | M = 4 + msel, N = 2M = 8 + 2 msel (N = 16 at reset) |
| cp_en | logic → pump | 0 | pump live; 0 steers both currents to the dummy branch (output high impedance) |
| preset | logic → pump | 0 | the preset buffer drives vctrl and C1's plate to tap vsel, filter R shorted |
| vsel[5:0] (vs0..vs5) | logic → pump | 16 | preset tap j = 0..32 at (48 + j)/128 VDD: even j the ladder's t_(j/2), odd j midway between two (0 = v25, 16 = v50, 32 = v75; vs5 = 1 selects t16) |
| pd | logic → every block | 1 | standby: every block off but the bias core, codes kept; high while rst_n is low and until the first reference edge after the release, so the bias and its nbias filter start from the release (doc/notes/240) |
| div_hold | logic → div2, pcount | 0 | holds the dividers (c2 and fb low) from the trim law's start, or a standby exit's BIAS, through PRESET; released at CLOSE's first reference edge, the pump enabled one edge later (R17, doc/notes/103) |
| fb_clk | pcount → logic, detector | - | feedback clock, ring / N, at most 143 MHz; both edges counted by the feedback counters, rising edges by the watchdog |
| pfd_wide | detector → logic | - | 1 when in the last reference cycle an up or dn pulse led the other by about 0.5 ns; updated at ref_clk's falling edge, read at the rising edge by the lock detector |
| vc_lo | pump → logic | - | vctrl below vlo = 19/64 VDD (about 0.3 VDD); STATUS.near_end only |
| vc_hi | pump → logic | - | vctrl above vhi = 45/64 VDD (about 0.7 VDD); STATUS.near_end only |

## Block ports

One file a block in blocks/; kagero_top.spice wraps them. Currents and loads name the run that measured
them.

### kagero_top (blocks/kagero_top.spice)

| port | dir | meaning |
|---|---|---|
| ref_clk | in | 50 MHz CMOS reference, into the detector |
| clk_out | out | CMOS clock, 400-800 MHz into 100 fF (the load is the bench's) |
| fb_clk, pfd_wide, vc_lo, vc_hi | out | to the logic (nets above) |
| band0..band3, icp0..icp3, msel0..msel2, cp_en, preset, vs0..vs5, pd, div_hold | in | from the logic (nets above) |
| dll_vbn, dll_ap, dll_an | out | ring tail bias (= nbias, the filtered one) and alpha |
| vdd, vss | supply | |

### kagero_osc (blocks/kagero_top.spice)

Inside kagero_top: the oscillator and feedback path alone (bias, c2d, ring_core, lpf, div2, pcount,
outbuf), with no detector or pump. The loop bench's secant and gain runs simulate it.

| port | dir | meaning |
|---|---|---|
| pd | in | standby, as kagero_top |
| band0..band3, msel0..msel2 | in | band and ratio, as kagero_top |
| div_hold | in | holds div2 and pcount (c2 and fb low) |
| vctrl, vcz | inout | the filter's two nodes (the pump drives them in kagero_top) |
| fb_clk, clk_out | out | feedback clock, output clock |
| dll_vbn, dll_ap, dll_an | out | nbias and alpha |
| pbias, t0..t16, vlo, vhi | out | the bias outputs the pump takes |
| vdd, vss | supply | |

### ring_core

| port | dir | meaning |
|---|---|---|
| ap, an | in | mux steering gates from c2d; alpha (the slow loop's share) rises with ap - an |
| b0..b3 | in | band bits, CMOS, b0 = LSB; band 0 = no bank capacitors = fastest |
| nbias | in | tail bias gate (unit: nfet_01v8 W=1 L=0.5 at 10 µA) |
| rp, rn | out | ring output (cell 1's output, in both loops): the node div2 and outbuf load |
| vdd, vss | supply | |

Four inverting delay cells and an inverting mux: fast loop mux → cells 1-2, slow loop mux → cells 1-4; f =
1/(2[2 Td + Tmux + 2 alpha Td]). Every stage at 320 µA into 1.4 kΩ loads (twice the current of the first
sizing at the same delays, against phase noise: doc/notes/242): 5 × 320 µA = 1.6 mA by design; measured at
band 0, v50: 1.59 mA (tt), 1.56 mA (ss_hot), 1.60 mA (ff_cold), 1.23 mA (sf_cold and fs_cold, where the
bias unit current is 22 % low) (vco bench, CI 04:04). Wire-load estimates of 48 fF on each of the 10 stage
outputs (R2, 0.63 of the bare speed) until the core is drawn.

### scfl_delay

| port | dir | meaning |
|---|---|---|
| inp, inn | in | differential input, common mode about VDD - 0.23 V, 0.45 V swing each side |
| outp, outn | out | differential output, inverting (inp high → outp low), swing I·RL = 320 µA × 1.4 kΩ ≈ 0.45 V below VDD |
| nbias | in | tail bias gate (32 units) |
| vdd, vss | supply | |

### scfl_mux

| port | dir | meaning |
|---|---|---|
| fp, fn | in | fast input, from delay cell 2 |
| sp, sn | in | slow input, from delay cell 4 |
| ap, an | in | steering gates from c2d's replica diodes (common mode about 1.0 V at tt, about ±0.1 V differential); alpha = the slow pair's share of the tail |
| outp, outn | out | output, inverting (fp/sp high → outp low), swing 0.45 V below VDD |
| nbias | in | tail bias gate (32 units) |
| vdd, vss | supply | |

### band_bank

| port | dir | meaning |
|---|---|---|
| node | inout | the stage output it loads |
| b0..b3 | in | band bits, CMOS, b0 = LSB; a bit high switches its capacitors on |
| vss | supply | |

Unit Cu = 11.1 fF, bit k = 2^(k+1) Cu (2, 4, 8, 16 Cu, with the ring at twice the current); band 15
adds 333 fF to a 136 fF node. Band centres at v50, tt: 992 → 289 MHz, 1/f linear in the code (vco bench,
CI 04:04; 821 → 222 MHz at ss_hot, 1201 → 381 MHz at ff_cold).

### c2d

| port | dir | meaning |
|---|---|---|
| vctrl | in | loop control voltage, 0.25-0.75 VDD; gate load only |
| v50 | in | reference, ladder tap t8 = 0.5 VDD; gate load only |
| nbias | in | bias gate: feeds a local diode through a 1:1 mirror, so the tails' gate charge stays off the filtered nbias (doc/notes/246) |
| ap, an | out | to the mux's steering pair (diode gates, common mode about 1.0 V at tt); ap carries the v50 side's current, so ap rises (slower ring) as vctrl falls |
| vdd, vss | supply | |

alpha = 0.98 / 0.73 / 0.50 / 0.31 / 0.14 at vctrl = 0.25 / 0.375 / 0.5 / 0.625 / 0.75 VDD (DC, tt, with a
stand-in bias, 2026-12-20), monotonic; the 4x block of 2026-12-21 is within 0.011 of that curve at nine
points and five corners (scratch operating points, doc/notes/241). The block runs at 4x the first current
for noise: 145 µA a tail at tt (stacks of four bias units, 72 wide), 36 nV/√Hz at 1 MHz referred to vctrl
(scratch, 2026-12-21); supply current at band 0, v50: 0.77 mA (tt), 0.72 mA (ss_hot), 0.82 mA (ff_cold),
0.56 mA (sf_cold), 0.62 mA (fs_cold) (vco bench, CI 04:04).

### bias

| port | dir | meaning |
|---|---|---|
| pd | in | standby: 1 keeps the core alive, pulls nbias to vss and pbias to vdd, opens the ladder |
| nbias | out | tail bias: the gate of a unit diode (nfet_01v8 W=1 L=0.5 at 10 µA, source at vss) through Rf = 2.0 MΩ into Cf ≈ 3.3 pF and the tails' gates (about 4.8 pF in all): pole near 20 kHz (doc/notes/240); a bypass switch shorts Rf in standby and for 0.27-0.46 µs after pd falls, while nbias starts (doc/notes/243) |
| pbias | out | gate of a diode pfet_01v8 W=2 L=0.5 carrying 10 µA (source at vdd) |
| t0..t16 | out | ladder taps t_k = (24 + k)/64 VDD (t0 = v25, t8 = v50, t16 = v75); at vss in standby |
| vlo, vhi | out | 19/64 VDD (about 0.3 VDD) and 45/64 VDD (about 0.7 VDD) |
| vdd, vss | supply | |

Unit current 10.0 µA at tt, ss_hot and ff_cold, 7.8-7.9 µA at sf_cold and fs_cold (bias bench, 2026-12-20;
doc/notes/026). Current 0.21 mA at tt (ladder 131 µA, nbias 40 µA, pbias 20 µA, core 20 µA; bias bench,
2026-12-20); 21 µA in standby (bias bench, 2026-12-21, doc/notes/160). One ladder switch, at the top: the
block converges by gmin stepping at ff_cold (doc/notes/160). With pd held low through a 2 µs supply ramp,
nbias starts 9.7 mV low and settles over about 10 µs (scratch, tt, 2026-12-21; doc/notes/240): so pd is
high while the logic is in reset and falls at the first reference edge after the release (doc/notes/293).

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
bench, 2026-12-20). Reset overlap with the pump at code 8, v50: 207 ps (tt), 286 ps (ss_hot), 158 ps
(ff_cold), 203 ps (sf_cold), 225 ps (fs_cold) (model bench tables, CI 04:04).

### cp

| port | dir | meaning |
|---|---|---|
| up, upb, dn, dnb | in | detector outputs (CMOS) and complements |
| icp0..icp3 | in | pump code, icp3 = MSB; Icp = code × Iunit, Iunit = 0.375 VDD / (4 Ru) |
| cp_en | in | 1 = the pump drives vctrl; 0 = output high impedance, both currents in the dummy branch |
| preset | in | 1 = the preset buffer drives vcz to the selected tap and the filter R is shorted |
| vs0..vs5 | in | preset tap select j = 0..32 at (48 + j)/128 VDD: vs0 the half-tap m_k between t_k and t_k+1, vs1..vs4 k, vs5 = 1 t16 whatever vs4..vs0 |
| t0..t16 | in | ladder taps; t0 = 0.375 VDD is also the Iunit reference |
| vlo, vhi | in | window thresholds |
| nbias, pbias | in | 10 µA bias gates |
| vctrl | out | loop control voltage (the pump's output) |
| vcz | inout | C1's plate (lpf) |
| vc_lo, vc_hi | out | CMOS flags: vctrl < vlo, vctrl > vhi |
| vdd, vss | supply | |

Reference: an op-amp forces t0 = 0.375 VDD across Ru (21 segments of res_high_po_1p41, the filter R's
segment), Iref = t0 / Ru, and Iunit = Iref / 4; so Icp(1) R / VDD = 0.375 × 4 / (4 × 21) = 0.0179 by
design, with R and VDD cancelling (R5). There is no replica loop: the up sources and the down sinks are
cascoded mirrors of the one reference (a cascoded copy of Iref into four down units), so no loop rings
when vctrl steps (R14, doc/notes/140). The dummy branch is held at vctrl by a follower of both input types
(2 × 20 µA, 4 pF on its node, small inputs): a code change 0 → 15 with the pump off moves vctrl by
0.38-0.78 mV at five corners (scratch, 2026-12-21, doc/notes/141).

Measured (pfdcp bench, CI 08:22; these figures are the pump bench's now): Icp(1) R / VDD = 0.01785 (tt), 0.01788 (ss_hot), 0.01784 (ff_cold),
0.01771 (sf_cold), 0.01773 (fs_cold), -0.8/+0.2 % about tt; Iunit = Icp(8) / 8 = 1.79 µA (tt), 1.44 µA
(ss_hot), 2.24 µA (ff_cold), 1.73 µA (sf_cold and fs_cold); the largest up/down mismatch over 0.25-0.75
VDD and codes 4, 8, 15 is 0.66 % (ss_hot) to 1.57 % (fs_cold), and up to 14.9 % over 30 mismatch samples
at tt (doc/notes/144); leakage with the pump off at most 0.005 nA; a cycle's charge against code × Iunit ×
width in the repeated-pulse case misses by up to 26.5 % (tt), 49.1 % (ss_hot), 8.6 % (ff_cold), 17.5 %
(sf_cold), 18.3 % (fs_cold), against R14's 2 % (doc/notes/142). Supply current 120 µA
at code 8 and 132 µA at code 15, 832 µA while preset = 1 (tt, 2026-12-21).

Preset buffer: a folded-cascode unity follower, on only while preset = 1, biased from pbias through local
diodes (no load on nbias): 360 µA out either way, static error at most 1.1 mV at five corners
(doc/notes/161); vctrl's slew from v25 to v75 5.2 V/µs (sf_cold) to 8.7 V/µs (ff_cold) (preset bench,
CI 04:04). Its output floats while preset = 0; at ss_hot its
switch leaks about 1 nA into C1's plate (signoff/pending, cp/preset_output_floats). Its input comes from a
33-way tree: the ladder's taps t0..t16 and the midpoints m0..m15 of its 16 segments between them, each from
two 200 kΩ res_high_po halves across the 214 Ω segment (t0 and t16 move 0.09 mV towards t8). At dc each
midpoint lies within 3.5 µV of its taps' average, and every tap reaches vctrl within 1.2 mV at five
corners. The tree's switches are W 4/8 transmission gates, six in series: at ss, 1.71 V, -40 °C the
preset deck's v50 trim window is 0.262 % fast (2.77 % at W 1/2; doc/notes/354). 320 ns after a preset from
a rail, an odd tap is within 0.5 mV of its dc value at tt and 2.7 mV at ss_hot, an even tap within
0.4 mV: the buffer's slew kicks its input, which the midpoint's 100 kΩ source
restores (scratch decks of bias, cp and lpf, 2026-12-23 00:2x and 01:3x UTC).

### lpf

| port | dir | meaning |
|---|---|---|
| vctrl | inout | loop control voltage: R to vcz, C2 to vss |
| vcz | inout | C1's top plate, driven by the pump's preset buffer while preset = 1 |
| vss | supply | |

R about 18 kΩ (4 res_high_po_1p41 segments, the pump's Ru segment, R5), C1 29.9 pF (4 × 61 × 61 µm MIM,
R15; 26.5 pF at ff_cold, 33.5 pF at ss_hot), C2 0.41 pF (14.2 × 14.2 µm): zero about 0.30 MHz, pole about
22 MHz (values by design). Measured with every load on vctrl (model bench tables, CI 04:04): R 17.97 kΩ,
C1 29.94 pF, C2 0.542 pF with the gate loads at tt; R 21.20 kΩ, C1 33.48 pF (ss_hot); R 15.04 kΩ, C1
26.56 pF (ff_cold); C2 0.489-0.602 pF over the corners.

### div2

| port | dir | meaning |
|---|---|---|
| rp, rn | in | the ring's differential output (common mode about VDD - 0.23 V, ±0.45 V differential, up to about 1.8 GHz at ff_cold) |
| nbias | in | tail gate (10 µA per nfet_01v8 W=1 L=0.5) |
| hold | in | div_hold: 1 gates the squared clock low and clears the flip-flop: c2 low; after release c2 rises at the first rising edge of the squared input |
| c2 | out | CMOS clock at half the ring frequency, to pcount |
| vdd, vss | supply | |

Input load 2.8 fF a side, small signal at the ring's common mode (tt, 2026-12-20). Current 0.30 mA with
the ring at 1.41 GHz (divider bench, tt, 2026-12-20); 0.30 mA at 1.36 GHz with the ring of 2026-12-21
(divider bench, tt, CI 04:04). With pcount, the first fb edge comes 0.43-1.31 ns after div_hold falls,
M = 4..8, five corners (divider bench, CI 04:04).

### pcount

| port | dir | meaning |
|---|---|---|
| c2 | in | CMOS clock from div2, up to about 1 GHz at ff_cold |
| m0, m1, m2 | in | ratio select m = 0..4, M = 4 + m; read only at the terminal count, so a change takes effect at the next load; m = 5..7 is outside the range (fb stays high: no fb to the logic) |
| hold | in | div_hold: 1 holds the clock low and clears the state to 0; the first rising edge of c2 after release raises fb, then every M edges |
| fb | out | CMOS feedback clock: one rising edge per M periods of c2, high for 3/M of the period (4/8 at M = 8) |
| vdd, vss | supply | |

Current 0.08 mA with c2 at 0.70 GHz (divider bench, tt, 2026-12-20; 0.078 mA at 0.68 GHz, CI 04:04).
Divides right with an ideal c2 up to 1.4 GHz at ss_hot, 1.6 GHz at sf_cold and fs_cold, 1.8 GHz at tt and
2.4 GHz at ff_cold, where it needs 0.6 GHz (ss_hot) to 1.0 GHz (ff_cold) (scratch sweep, M = 7,
2026-12-20).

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

## The logic

rtl/, one module a file; kagero_logic is the top. Every flop is reset asynchronously by its domain's
synchronised reset.

| module | domain | what it does |
|---|---|---|
| kagero_logic | both | the top: the modules below, the detector flags' synchronisers, pd (high in reset), the watchdog's history restart (div_hold or a ratio change), and the lock pin (lock = the sequencer's lock flag and not the watchdog's ref_lost) |
| kagero_rst_sync | each | asynchronous assertion, release on the second rising edge (one for ref_clk, one for fb_clk) |
| kagero_regs | ref | the register map, its write rules and the manual values |
| kagero_fbcount | fb → ref | free-running 10-bit Gray counters of fb's rising and of its falling edges, read in the ref domain; no_fb when the rising count stands still for 16 reference cycles |
| kagero_watchdog | ref → fb → ref | a 4-bit Gray count of reference cycles, watched in the fb domain: 2 fb cycles without a reference edge make a stop when each of the last 8 reference edges came with no quiet fb cycle before it (fb no faster than the reference), else 4; a stop drops the lock pin at once (ref_lost, held 15 fb cycles after the reference returns) and sends one gap event to the ref domain; armed once the reference count has moved after reset (R25); the 8-edge history restarts while the dividers are held and when the ratio changes (R26) |
| kagero_lockdet | ref | lock after 32 consecutive cycles without pfd_wide with 31..33 fb edges in them; loss of lock on pfd_wide in 4 of 16 cycles, an fb count outside 255..257 over 256 cycles, no fb, or a gap |
| kagero_trim | ref | the trim law and the preset tap from the three trim counts (the tap interpolated in the half of c25..c75 that holds the target, or on the chord when c50 is not between c25 and c75), one 24 × 11 multiplier stepped over 24-bit limbs and a restoring division (49 cycles at tt in the logic bench, one more when the tap takes the chord; doc/notes/102, 262, 351) |
| kagero_seq | ref | the sequencer: bias, band search, trim, preset, close, lock, standby, fail |
| kagero_pkg | - | FC_TARGET_HZ = 1.8 MHz, RHO = 0.0178, the trim constant K = 8π FC_TARGET_HZ Tref / RHO in fixed point, the curvature weight G = 5/8 |
| kagero_cosim | both | kagero_logic with one input and one output vector for ngspice's d_cosim |

### kagero_logic (rtl/kagero_logic.sv)

| port | dir | reset | meaning |
|---|---|---|---|
| ref_clk | in | - | 50 MHz reference; clocks the registers, the sequencer, the trim law and the lock detector |
| rst_n | in | - | asynchronous reset, active low, released synchronously in each domain (kagero_rst_sync) |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_re | in | - | register port |
| reg_rdata[7:0] | out | 0 | read data |
| fb_clk | in | - | feedback clock: the feedback counters (both edges) and the watchdog |
| pfd_wide | in | - | the detector's wide-pulse flag: the lock detector |
| vc_lo, vc_hi | in | - | the pump's window comparators: STATUS.near_end |
| band[3:0], icp[3:0], msel[2:0], cp_en, preset, vsel[5:0], pd, div_hold | out | 0, 8, 4, 0, 0, 16, 1, 0 | to the analog part (nets above) |
| lock | out | 0 | lock indicator |

### kagero_cosim (rtl/kagero_cosim.sv)

kagero_logic with one input vector and one output vector for ngspice's d_cosim (library
build/cosim/kagero_cosim.so, built by `make cosim`). d_cosim lists a vector MSB first: the first node of
an instance's input or output list is the vector's highest bit.

| bits | din[19:0] | bits | dout[29:0] |
|---|---|---|---|
| 19 | vc_hi | 29 | div_hold |
| 18 | vc_lo | 28..21 | reg_rdata[7:0] |
| 17 | pfd_wide | 20 | lock |
| 16 | fb_clk | 19 | pd |
| 15 | reg_re | 18..13 | vsel[5:0] |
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
A STICKY bit reaches the register one reference cycle after the state change that sets it (doc/notes/101);
a set wins over a clear written in the same cycle.

| addr | register | field | bits | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | enable | 0 | 0 | RW | with manual = 0, the automatic sequence runs; written 0 → 1, a cold start; with manual = 1, lets cp_en and preset reach their outputs |
| 0x0 | CTRL | standby | 1 | 0 | RW | drives pd (every block off but the bias core; codes and the lock-point tap kept); on exit: bias, preset, close |
| 0x0 | CTRL | manual | 2 | 0 | RW | 1 = band, icp, msel, vsel follow BAND, TRIM, RATIO, TAP and cp_en, preset follow CTRL (with enable = 0 likewise, cp_en and preset then 0) |
| 0x0 | CTRL | restart | 3 | 0 | W, reads 0 | write 1 in automatic mode: a cold start; never stored |
| 0x0 | CTRL | cp_en | 4 | 0 | RW | pump live; reaches cp_en when enable = 1, manual = 1 and standby = 0 |
| 0x0 | CTRL | preset | 5 | 0 | RW | preset to TAP.vsel; reaches preset when enable = 1, manual = 1 and standby = 0 |
| 0x1 | RATIO | msel | 2:0 | 4 | RW | N = 8 + 2 msel (M = 4 + msel); a write above 4 is stored as 4; in automatic mode the target (write rules below) |
| 0x2 | BAND | band | 3:0 | 0 | RW | bank code, 0 fastest, 15 slowest; reads the band driven; in automatic mode a write of another band trims again in that band |
| 0x3 | TRIM | icp | 3:0 | 8 | RW | pump code, Icp = icp × Iunit; reads the code driven (the trim's in automatic mode); a write sets the manual value |
| 0x4 | TAP | vsel | 5:0 | 16 | RW | preset tap 0..32 at (48 + vsel)/128 VDD (0 = v25, 16 = v50, 32 = v75; odd values the half-taps); a write above 32 is stored as 32; reads the tap driven; a write sets the manual value |
| 0x5 | STATUS | locked | 0 | 0 | RO | the lock output |
| 0x5 | STATUS | busy | 1 | 0 | RO | sequence running (bias, search, trim, preset, close) |
| 0x5 | STATUS | standby | 2 | 0 | RO | pd as driven to the analog (a read at the first edge after the reset's release still sees the reset's 1) |
| 0x5 | STATUS | no_band | 3 | 0 | RO | no band reaches the target (state FAIL) |
| 0x5 | STATUS | near_end | 4 | 0 | RO | locked with vctrl below 0.3 or above 0.7 VDD (vc_lo, vc_hi); no loss of lock (C2) |
| 0x5 | STATUS | state | 7:5 | 0 | RO | 0 idle (manual, disabled or standby), 1 BIAS, 2 SEARCH, 3 TRIM (and the trim law), 4 PRESET, 5 CLOSE, 6 LOCKED, 7 FAIL |
| 0x6 | STICKY | lol | 0 | 0 | W1C | loss of lock, or no lock within 256 cycles of closing |
| 0x6 | STICKY | search_fail | 1 | 0 | W1C | no band reached the target |
| 0x6 | STICKY | lock_seen | 2 | 0 | W1C | lock was reached |
| 0x6 | STICKY | gap | 3 | 0 | W1C | the reference stopped (feedback-domain watchdog) |
| 0x7 | COUNT | count | 7:0 | 0 | RO | fb count of the last window: rising edges over 32 cycles in the search, half the count of both edges over 64 cycles in the trim (after a trim c50 / 2) |
| 0x8 | GAIN | gain | 7:0 | 0 | RO | the trim's Delta = c75 - c25, both fb edges over 64 cycles at N = 8, 255 at most |

Write rules in automatic mode (R19, C1): a write that changes nothing does nothing. A RATIO change keeps
the band and the trim counts when the new target count 16 N lies between c25 and c75 (new code and tap by
the trim law, then PRESET and CLOSE), else searches again; in standby it is taken at the exit. A BAND
write of another band always trims again in that band; when the target lies outside that band and the
one step the trim allows, the IP searches again, once (R27). In FAIL, BAND and RATIO writes take effect
only at the next cold start (enable 0 → 1, or restart).

## Sequencer

States and their timing in reference cycles (20 ns), rtl/kagero_seq.sv:

| state | cycles | what happens |
|---|---|---|
| BIAS (cold) | 25 | bias starts (0.2 µs); preset on at v50 (C1 precharged), N = 16. pd falls at the first edge after the reset's release, the earliest edge a write of enable can land on, so the 25 cycles start no earlier than pd's fall (doc/notes/293): the nbias filter's bypass opens 0.27-0.46 µs after that fall and nbias is within 0.1 mV at 0.5 µs (doc/notes/240, 243); the preset bench runs this case, from pd's fall with C1 at 0 V |
| SEARCH | 4 × (7 + 3 + 32) | binary search on the band from 8, bit 3 to bit 0: preset at v50, dividers held through 7 cycles of settling and released on the edge that starts the count, 3 for the synchroniser and Gray decode, then the rising fb edges over 32 cycles at N = 16 against 2 N of the target; too fast keeps the bit (a slower band) |
| TRIM | 3 × (7 + 3 + 64) | from cycle 193 of a cold start (25 + 168); N = 8, preset at v25 then v75, each window counted from a divider release after 7 cycles of settling: both fb edges over 64 cycles give c25 and c75 (Delta at least 23); c75 / c25 outside 1.1-1.6 is rejected once and the trim repeated (doc/notes/260); a target count 16 N outside c25..c75 steps the band once and trims again; outside again, a trim after a BAND write searches again, once (R27), another goes to FAIL; then v50 gives c50; a window that overlaps a reference gap is discarded and repeated whole (doc/notes/263); a search or trim window discarded four tries in a row is a miss: after a gap in the sequence one search again, then FAIL (doc/notes/353) |
| trim law | 49 | code = round(K N c25 c75 c50² Delta / (ct² c50² Delta² + 4 G ct c25 c75 E (c50 - ct))), E = c50 (c25 + c75) - 2 c25 c75, ct = 16 N, G = 5/8, clipped to 1..15 (a denominator at or below 0 gives 15): the chord law corrected by 5/8 of a quadratic in 1/f through the three counts (doc/notes/262); tap 0..32: with c25 < c50 < c75, 1/ct interpolated in the half that holds it, (ca, cb, h) = (c25, c50, 0) for ct ≤ c50, else (c50, c75, 16), tap = h + min(16, round(16 cb (ct - ca) / (ct (cb - ca)))), ct < ca giving h; otherwise the chord, min(32, round(32 c75 (ct - c25) / (ct Delta))); Delta ≤ 0 gives 32; N set to the target and div_hold raised |
| PRESET | 16 | the lock-point tap, dividers held; sized for a slew from a rail (R17) |
| CLOSE | up to 256 | dividers released at the first edge, the pump one edge later (doc/notes/103); lock after 32 clean cycles; no lock within 256 cycles sets STICKY.lol and searches again |
| LOCKED | - | lock high; a loss of lock sets STICKY.lol and searches again |
| FAIL | - | no band, or a search or trim window discarded for reference gaps four tries in a row: preset at v50, pump off, STATUS.no_band, STICKY.search_fail; after a reference gap in the sequence one search is retried first |
| standby | - | pd = 1; pump, preset and div_hold off; on exit BIAS 10 cycles at the kept tap with div_hold high, then PRESET 16 and CLOSE (R11, R17); with no valid codes a cold BIAS and SEARCH |

A cold start at tt takes 9.68-10.48 µs to |phase error| within 250 ps over N = 8..16 (RTL with the model
on the tt tables, `tests/logic/run_model_cases.py`, 2026-12-21 06:20 UTC); the model bench's figure per
corner is under Figures.

## Clock-domain crossings

| signal | from → to | scheme |
|---|---|---|
| rst_n | asynchronous → ref, fb | asynchronous assertion, release through two flops in each domain (kagero_rst_sync) |
| fb rising and falling counts | fb → ref | free-running 10-bit Gray counters, two-flop synchronisers, Gray to binary in the ref domain; a sample taken mid-change is off by one, never torn; windows are differences of counts |
| reference cycle count | ref → fb | 4-bit Gray count, two-flop synchroniser (watchdog) |
| div_hold or a ratio change | ref → fb | clears the watchdog's history asynchronously (fb stands still while the dividers are held), released through two fb flops |
| gap event | fb → ref | a toggle, two-flop synchroniser and edge detect: one pulse a gap, 3 cycles after the reference returns |
| vc_lo or vc_hi | asynchronous → ref | ORed, two-flop synchroniser |
| pfd_wide | ref falling → ref rising | one flop: the detector latches it at ref_clk's falling edge |
| lock pin | ref and fb | the ref-domain lock flag ANDed with the fb-domain ref_lost: the pin falls at once when the reference stops |

## Figures

Every row of the specification, worst case over the corners (and mismatch samples) it runs at, all from CI
08:39. Sources as defined at the top: schematic, model, RTL with the model; no figure is from an extracted
netlist. lock misses at ff_cold and sf_cold, and the four rows at the crossings and under mismatch at ss_hot miss; they,
the logic's flow rows and the power goal stand in signoff/pending with their figures and reasons. Figures
in the block sections above name the run that made them (most CI 08:22, the tree before the benches were
made cheaper and before the 33-tap preset: doc/notes/295, 297, 351).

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

The transistor loop (loop bench, N = 16, CI 08:39) starts from each preset that the logic sets itself
from twelve starts, with a 2 ns phase error of either sign. By preset (band, code, tap of 0..32, starts
that set it, frequency at the tap against 800 MHz at the closed runs' 25 ps step, pe_late_ps with the
reference leading / the feedback leading, settle_ns, agree_err_pct): tt 1, 14, 6, 12 starts, -0.07 %,
84.8 / 213.1, 603.2, 3.11; ss_hot 0, 15, 12, 12, -0.08 %, 100.0 / 178.0, 487.0, 7.35; fs_cold 1, 11, 10,
12, +0.13 %, 149.7 / 143.1, 502.3, 2.26; sf_cold 2, 10, 18, 12, -0.68 %, 107.5 / 374.6, never within
250 ps from the feedback-leading step, 3.26; ff_cold 3, 11, 8, 5 starts, -1.03 %, 121.0 / 489.4, never,
1.66; ff_cold 3, 11, 9, 4, -0.25 %, 66.9 / 273.2, 741.5, 1.85; ff_cold 3, 12, 9, 3, -0.25 %, 54.9 /
246.2, 701.5, 1.78. At ff_cold the logic sets tap 8 or tap 9 as c25 counts 240 or 239 and c50 273 or
272, and lock fails from tap 8; lock also fails at sf_cold, from the one tap that every start sets there.
From 2 ns alone the loop is 125-135 ps off at 0.7-0.8 µs, and each 0.1 % of frequency at the tap adds
26-39 ps there, 40-70 ps at ff_cold (doc/notes/350, 351, 355). Power at tt 6.60 mW.

The model in CI 08:39, with the 33-tap preset and the law by halves: cold_start_max_us 10.02-10.28 and
relock_max_us 0.60-1.42 over the five corners (10.48-10.76 and 0.60-1.94 in CI 22:29); bandwidth after trim
1.760-3.260 MHz there and 1.754-3.166 MHz at ss, 1.71 V, -40 °C (1.613-3.614 in CI 22:29: doc/notes/354).

The model (model bench, CI 08:22), by corner (tt / ss_hot / ff_cold / sf_cold / fs_cold): bw_min_mhz
1.900 / 1.935 / 1.837 / 1.789 / 1.760; bw_max_mhz 3.031 / 3.080 / 3.259 / 3.114 / 3.131; peak_max_db
1.187 / 0.930 / 1.581 / 1.272 / 1.289; cold_start_max_us 10.48 / 10.56 / 10.58 / 10.76 / 10.48;
relock_max_us 0.60 / 0.64 / 1.02 / 1.94 / 0.88 (standby exits after 1 ms to 1 s, also from vctrl at either
rail, and the in-band ratio change where the band's counts hold it); spur_dbc -86.54 / -85.48 / -84.42 /
-83.84 / -85.24. The trim law takes a third count at v50 and 5/8 of a quadratic's curvature (doc/notes/262),
at FC_TARGET_HZ 1.8 MHz. Its tables at tt: Icp(1) R / VDD 0.0180, R 17.97 kΩ, C1 29.94 pF, C2 0.542 pF with
gate loads, reset overlap 207 ps, preset buffer 247 µA.

Jitter, an estimate from sensitivities (ISF) and device noise (.noise), not a noise transient, at
800 MHz, 10 kHz-25 MHz (model bench, CI 08:22), in ps rms: 6.36 (tt), 7.22 (ss_hot), 6.41 (ff_cold), 8.28
(sf_cold), 7.30 (fs_cold). By source at tt: ring 5.40, c2d 2.29, bias 1.84, filter R 1.31, pump 0.93,
reference 0.27; the ring leads at every corner (5.31-6.91; at sf_cold c2d 3.66). Inside the 12 ps limit,
over the 6 ps target; the ring's L(1 MHz) is -92.0 to -93.5 dBc/Hz against its -95 dBc/Hz target (jitter
bench, scratch, 2026-12-21). Left out: outbuf, div2, pcount, the detector and supply noise.
doc/plots/phase_noise.png shows the spectrum by source at tt (jitter bench, `make phase-noise`, 2026-12-21
09:13 UTC: 7.71 ps with the loop at code 11, 19.6 uA, the code the loop bench chooses; the model bench's
6.36 ps at tt comes from its own trimmed loop and band).

The logic (logic bench, CI 08:22, RTL with the model on the tt tables): 47 cases, 47 pass, among them R18's
test as written (band and code as the clean run after reference gaps in every window, N = 8 and 16), since
each count window starts from a divider release (doc/notes/263). Cold starts at N = 8..16: 9.68-10.48 µs.

Planted faults (CI 08:22), each a patch applied to a copy and rerun on its row at every corner, all
caught: bank_bit_open (band_step -0.041 to -0.0038 %, limit 1), divider_slow (div_errors 39-40),
pump_polarity (gain_sign -1), pfd_no_delay (dead_zone 20 ps), outbuf_skew (duty_max_pct 58.31-61.95 %)
and icp_bit_open (bw_min_mhz 0.001-0.515 MHz) at five corners; search_direction (33 of 47 logic cases
fail), trim_ignores_n (10) and lol_not_sticky (4).

Plots: doc/plots/lock_transient.png (loop bench at tt, `make loop`: the transistor loop and the sampled
model on the run's own tables); doc/plots/tuning_curves.png (`make tuning`: vco bench, tt);
doc/plots/phase_noise.png (above); each caption names its run.

## How each figure is measured

Each bench measures what it uses itself; benches are run by `signoff sim signoff/kagero.toml BENCH
--corner C` while designing and by `signoff run signoff/kagero.toml` in CI. Trap integration, one ngspice
thread a run.

- **vco** (benches/vco.sp; ring_core, c2d, bias): vctrl forced and stepped through (0.25 + j/16) VDD,
  j = 0..8 (j = 2 v25, 4 v50, 6 v75), one transient a band for all 16 bands, slowest band first. Each
  step settles 2.5 ns + 1.5 nominal band periods (1.5 ns more at j = 1 and j = 6..8; j = 0, from the
  operating point, 1 ns + 1.5 periods), then one period of v(rp) - v(rn) is timed, crossings 1 to 3, in a
  window of 1.5 periods (doc/notes/285). Band 15 takes a step of 1/105 of its nominal period and fixed windows; each faster band
  sizes its windows from the periods just measured on the slower band (x 1.05) and its time step from
  that band's shortest period, at least 50 steps a cycle, and is run again with the fixed windows or a
  shorter step when a point is missed or the steps fall short (band_reruns). Prints f_low_mhz,
  f_high_mhz, overlap_min_pct (as a share of the faster band's range), mid_low_mhz, mid_high_mhz,
  mid_overlap_min_pct, band_step_min_pct (at v50), band_800, kvco_800_mhz_v, v800_vdd, i_ring_ma, i_c2d_ma,
  band_reruns and the table f_b<b>_j<j>. A point not measured inside its step sets every row's figure
  failing (bad_points). 5 fF a side on rp/rn stands for div2 and outbuf's inputs.
- **divider** (benches/divider.sp; ring_core, c2d, bias, div2, pcount): the ring in band 0 with vctrl at
  0.75 VDD, its highest frequency; one transient per M = 4..8, 3 checked fb periods after the first fb
  edge, each run ending 2 ring periods after the latest allowed last edge; supply currents over whole fb
  periods; KLU. A period off by more than one ring
  period from 2M ring periods, or a missing edge, counts in div_errors; hold_first_ns_m<M> in ns.
- **preset** (benches/preset.sp; bias, cp, lpf, c2d, ring_core in band 15): from standby with C1 at 0 V,
  the sequencer's preset timing: BIAS 25 cycles and the search window at v50, then the trim windows at
  v25 (approached from above), v75 (from below) and v50 (from above), each 6 settle cycles (one fewer
  than the sequencer's 7, so the window errors are an upper bound) and a count
  window of 32 or 64 cycles. The ring's mean frequency over whole periods in each window against its
  static frequency (25 periods) with c2d driven at the tap's dc value: freq_err_pct, the largest of the
  four errors; code_err_pct, the error those window errors put into the trim law's code (lock point at
  v50); trim_err_max_pct, the largest of the three trim windows'; slew_v_us, vctrl's steepest rise from
  v25 to v75. The model bench runs the same deck for its window errors.
- **pfdcp** (benches/pfdcp.sp; pfd, cp, bias, vctrl forced): the pump's net charge in the first reference
  cycle after each operating point, against phase, at vctrl = 0.25..0.75 VDD (5 points) × codes 4, 8, 15,
  the detector's flip-flops and pfd_wide's latch held by .ic in their states at lock (doc/notes/265); each
  phase has its own operating point (doc/notes/275). spe_max_ps is the largest phase of zero net charge
  (150, the sweep's edge, when no crossing is found or the charge falls with phase): zero phase, then
  ±60 ps (the crossing side first), then ±150 ps on the crossing side; gain_sign +1 when the charge rises
  with reference lead on every segment, -1 at the first segment where it falls; dead_zone_ps from lines
  through ±5 and ±10 ps about the crossing (code 8, v50), a side whose slope is under a quarter of Icp
  printing 20. A mismatch sample (the kit's MC_MM_SWITCH = 1) prints spe_max_ps and gain_sign only and
  skips the far-side ±60 ps check.
- **pump** (benches/pump.sp; a datasheet bench, which signoff run leaves out: `signoff sim
  signoff/kagero.toml pump --corner C`): the pump's static up and down currents at codes 4, 8, 15 and five
  control voltages with the detector's flip-flops held by .ic; mismatch_max_pct and leak_max_na from those
  static states; i_cp_ua, rfilt_kohm, icpr_vdd = Icp(8) R / VDD and rho = Icp(1) R / VDD. Repeated pulses
  (R14): code 15 from v50 with the filter on vctrl, one pulse a cycle of 2, 2, 1, 0.5, 0.2, 0.1, -0.1,
  -0.2, -0.5, -1, -2, -2, 0.1 ns; step_charge_err_pct is the largest error of a cycle's charge against
  code × Iunit × width.
- **duty** (benches/duty.sp; ring_core, c2d, bias, outbuf into 100 fF): for 400 and 800 MHz the deck finds
  its band (vctrl at both ends of the control range, stepping bands from a first guess) and its vctrl
  (1/f interpolated inside the bracket of measured points, refined to 0.5 %); after 100 ns for the duty
  loop to settle, clk_out is timed at VDD/2 over 6 whole periods, 150 steps a cycle (the band and vctrl
  searches time one period, crossings 1 to 3; doc/notes/286). With no usable
  edges on clk_out it prints no_edges and duty 0 and 100 %, failing both rows. Prints duty_min_pct,
  duty_max_pct, duty_400_pct,
  duty_800_pct, f400_mhz and f800_mhz (within 2 % of the target), band and vctrl of each, ibuf_400_ma and
  ibuf_800_ma (outbuf's supply, 100 fF switching included) and cin_ff (input capacitance of rp at the
  balanced point at 1 GHz: the same buffer, its 1 Ohm links to the ring opened, driven from sources at the
  ring's common mode). 2 fF a side on rp/rn stands for div2's input.
- **loop** (benches/loop.py, command; every block, logic by d_cosim): N = 16, 50 MHz reference, fed
  through a 100 ps ramp into two kit inverters with 20 fF on their own supply (79 ps rise, 88 ps delay at
  tt). The presets are the logic's own: kagero_logic closed around the sampled loop from a reset to its
  PRESET state, from twelve starts (the ring's phase at its bias start k/12 of a cycle, counted through
  every divider hold, so each count window's edges follow the ring's phase at its release), gives the
  band of its search, the code of its trim law and the tap of its tap law from its own count windows. Its
  tables: the pump and filter at code 8; the ring at v25, v50 and v75 in every band from the model bench's
  ring deck at 25 ps, for the search, and in each band where a start ends the same three points from runs
  of kagero_osc alone from their own operating point at a 10 ps step, the starts then run again (the
  deck's short settle after each vctrl step read v75 0.34 % low at sf_cold, and 25 ps reads the ring
  0.16 % slow against 10 ps: doc/notes/355). From each distinct band, code and tap: vctrl and C1's plate
  start at that tap's voltage on the corner's ladder (.ic, as the preset buffer leaves them; its own error
  is preset_settle's); a ring run of kagero_osc alone there (30 ns, read from 12.5 ns on) gives f_tap_mhz;
  one open run of kagero_top from the tap with the band and code (pump off) gives the closing feedback
  edge: the third after the open writes. Every deck but the table's settled runs has a 25 ps max step (the
  ring 0.1 % slow against 12.5 ps; at 50 ps it read 0.4-0.8 % slow, unevenly along vctrl: doc/notes/270,
  351). Two closed runs (800 ns, 40 reference cycles): the reference leading by 2 ns at the first
  comparison with the pump on (the closing write on that reference edge, an edge 5 ns before it ending the
  detector's pulse from the feedback edge before), and the feedback leading by 2 ns (the closing write on
  an edge 5 ns before the feedback edge). Prints each preset's figures with the suffix _tTAP
  (_bBANDcCODEtTAP where a tap comes with two codes): its band, code, starts, counts, f_tap_mhz, and each
  run's settle and late phase error; then settle_ns (time from the deck's start after which |phase
  error| stays within 250 ps) and pe_late_ps (largest |phase error| from 0.7 to 0.8 µs of the deck, the
  loop closing 79-83 ns into it), each the worst over every preset and both signs, and tap, the tap of
  that worst preset; f_out_mhz (clk_out over the last 100 ns), power_mw (supply current over the last
  100 ns × VDD: every analog block, preset buffer off) of the worst preset's reference-leading run. Then
  the model's tables for each band and code of the presets (ring runs at each tap, the locked vctrl and
  the range the runs visited; pump, filter, reset pulse) and agree_err_pct = 100 max |pe_model - pe| /
  2 ns, the worst run, the sampled model started from the same tap with the ring at its own frequency
  there and the transistor run's own first phase error.
- **model** (benches/model.py, command; every block and the RTL): tables measured at the corner: the
  ring's f(band, vctrl) for 16 bands × 9 control points with div2 and outbuf into 100 fF on rp/rn; the
  pump's up and down currents at codes 1, 2, 4, 8, 15 and five control voltages (the other codes from
  their bits), its leakage on and in standby; R by dc, C1 and C2 by ac at 2 MHz with every load on
  vctrl; the preset buffer's currents; the detector's reset pulse and charge; the preset deck's window
  errors. bw_min_mhz, bw_max_mhz, peak_max_db: for each ratio, every band whose middle half holds the
  target, with the lock point at the target and moved to either middle-half edge, and R15's count
  spreads (Delta 2 high with the code one step low, Delta 2 low with the code one step high), the code
  from the RTL's trim law on the counts at v25, v50 and v75 scaled by the preset windows' errors; the
  z-domain loop at that
  code, Kvco, R, C1, C2 and reset pulse gives the -3 dB bandwidth and the peaking. cold_start_max_us and
  outside_middle_count: the RTL (Verilator, cocotb) closed around the sampled loop on the corner's tables,
  reset, RATIO and CTRL.enable for N = 8..16, timed to |phase error| held within 250 ps (fb's first rise
  after a divider release half a ring cycle after it, as div2 and pcount give), with the locked
  vctrl against v25..v75. relock_max_us: locked at N = 16, standby of 1 ms, 100 ms and 1 s with the
  table's leakage and with vctrl at 0 V and at VDD, and a one-step ratio change inside the band when the
  counts hold it. spur_dbc: the sampled loop locked at each ratio, the reference-frequency part V1 of
  vctrl's ripple, spur = 20 log10(Kvco V1 / (2 Fref)). jitter_ps: the jitter bench's sources at 800 MHz
  in the N = 16 lock's band and control voltage, shaped by that lock's z-domain loop.
- **jitter** (benches/jitter_meas.py, model/noise.py; bias, ring_core, c2d, pfd, cp, lpf; a datasheet
  bench, the model bench calls the same code): an estimate from sensitivities and device noise, not a
  noise transient. The ring's impulse sensitivity function from two transients of 35 charge kicks each on
  its 17 nodes (10 stage outputs, 7 inside the stages), 8 phases a cycle (Gamma_rms within 2 % of a 16-phase
  grid's at tt; jitter_ps 7.707 against 7.687, jitter bench, 2026-12-21), one ngspice run at a time;
  .noise at 8 points of the cycle with
  every ring node held at its value there; flicker through the ISF's mean, white through its rms
  (Hajimiri and Lee). c2d's and the bias's noise referred to vctrl; the pump's noise averaged over the
  reset overlap; the filter R as 4kTR; the reference at -150 dBc/Hz. Each source is shaped by the z-domain
  loop's transfer and integrated from 10 kHz to 25 MHz at 800 MHz (N = 16). The ring is bias, c2d and
  ring_core at the lock's band and vctrl, 5 fF a side on rp/rn as in the vco bench. Kvco from the ISF agrees
  with the measured within 0.5-3 %. Prints jitter_ps, each source's part, the ring's L(1 MHz) and the
  spectra for doc/plots/phase_noise.png (`make phase-noise`). Left out: outbuf, div2, pcount, the detector
  and supply noise.
- **logic** (tests/logic/run_logic.py, command, no corners): reset_icarus (kagero_logic from reset in
  Icarus, no unknown output) and 53 cocotb cases on Verilator (build/logic/tb_logic, `make logic-sim`),
  most closed around the sampled loop on tests/cases/tables_tt.json (the model bench's tables at tt,
  `make tables`), one on tests/cases/tables_ff_cold.json (`make tables TABLES_CORNER=ff_cold`), one
  reference period a step (20 ns; 80 ns in that case), seed 1: the feedback counters at 15, 25, 50 and 143 MHz
  over 10^4 windows each; the trim law on 260 rows (E above, below and at 0, a denominator at or below 0, the ends of the count range) and at the middle-half edges; the manual path; cold
  starts at N = 8..16; lock and loss of lock; a stopped reference and a stopped fb; standby exits;
  reference gaps in the search and trim windows; a 12.5 MHz reference that no band reaches (N = 8,
  ff_cold tables); implausible trim counts; the write rules; ratio changes;
  a temperature ramp; a storm of restarts. Prints one PASS or FAIL line a case, tests and failures.
- **bias** (benches/bias.sp; datasheet figures, no locked row): unit currents of nbias and pbias mirrors,
  ladder tap errors, start-up time from pd release and from power-up, supply and standby current.
- **pfd** (benches/pfd.sp; datasheet figures, no locked row): reset pulse width, up/dn and up/upb skews,
  dead zone at ±5 ps, pfd_wide at 0.3, 1 and -1 ns of phase error, supply current.
- **flow** (no corners): the logic's OpenROAD flow on sky130hd (setup_slack_ns, hold_slack_ns,
  drc_violations, power_mw, area_um2). Not written: its rows are not measured.

Planted faults (tests/faults/*.patch, each applied to a copy with `patch -p1` and rerun on its row at
every corner its row runs at): bank_bit_open (band_step), divider_slow (divider), pump_polarity
(pump_gain_sign), pfd_no_delay (dead_zone), outbuf_skew (duty_high); search_direction, trim_ignores_n
and lol_not_sticky (logic_tests); icp_bit_open (bandwidth_low, through the model bench, whose cold
starts run the RTL).
