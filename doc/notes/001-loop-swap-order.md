# 001 the loop, from behavioural blocks to transistors: the order of the swaps
Not a failure: the record of each swap and what it changed. Every run N = 16,
50 MHz reference, 2 ns initial phase error (reference leading), 40 reference cycles, tt.

1. Behavioural reference loop, benches/loop_behav.sp (XSPICE oscillator, divider and flip-flop PFD,
   B-source pump, the first design values Icp(8) = 28 uA, R = 18 k, C1 = 25 p, C2 = 0.4 p,
   Kvco = 356 MHz/V), plain ngspice (`make loop-behav`, 2026-12-20): settle_ns = 158.6,
   pe_late_ps = 124.6; the phase error crosses zero near 190 ns and undershoots to -246 ps at 400 ns
   before it creeps back (the slow pole of the zero at f_c/5).
2. ring_core, c2d, bias, lpf, div2, pcount and outbuf as transistors, logic by d_cosim, pfd and cp
   still behavioural (a stand-in file, not committed), benches/loop.py through signoff sim
   (2026-12-20): V800 = 1.0031 V in band 2, Kvco = 516.6 MHz/V measured (the hand estimate was 356),
   so the code came out 6, not 8; settle_ns = 158.4, pe_late_ps = 126.2, f_out_mhz = 799.79,
   power_mw = 3.94 (without pfd and cp). What changed: the gain is the measured one; the transistor
   counter needed an initial state for its operating point (note 002); the run took 18 minutes
   (note 003).
3. pfd as transistors, cp behavioural: ring, c2d, bias, lpf, dividers, outbuf and pfd as transistors, cp behavioural (2026-12-20): V800 = 1.0088 V, Kvco = 531.7 MHz/V, code 6, pe0_ps = 1987.1, settle_ns = 159, pe_late_ps = 104.1, f_out_mhz = 799.79, power_mw = 3.9. What changed: nothing in the loop's behaviour; the detector added 171 transistors to the deck (note 003).
4. cp as transistors: the whole loop of transistors (2026-12-20, final bench): V800 = 0.9951 V,
   Kvco = 546.7 MHz/V, code 6, pe0_ps = 2021.0, settle_ns = 418.5, pe_late_ps = 98.0, f_out_mhz = 800.16,
   power_mw = 4.104. What changed: the pump's start-up kick on vctrl (note 004) first cut the initial
   phase error to 956 ps until the gain pre-runs took the whole loop in; with it in, a bump of the phase
   error near 160 ns and a longer settle (418 ns, against 159 ns with the behavioural pump), still inside
   the run. The same bench at the other corners: note 005 (ss_hot does not settle) and README.
