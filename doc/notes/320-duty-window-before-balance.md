# 320 duty bench: the window opened before the duty loop's balance, and the settle was most of a run
Seen: duty bench of 97a682d against the same deck with a 250 ns settle in place of 100 ns as the
reference (ngspice -b on signoff's run.sp of each corner, 2026-12-21, 19:59-20:01 UTC; tt samples 20:46 UTC).
The 100 ns window read low at every corner: tt 50.0336 / 50.1094 % (400 / 800 MHz) against 50.0519 / 50.1220,
ff_cold 50.0631 / 50.1240 against 50.0784 / 50.1300, ss_hot 50.0556 / 50.1193 against 50.0886 / 50.1380,
tt samples 1-3 up to 0.015 below; at tt, -40 C, 50.0687 / 50.1157 against 50.0793 / 50.1170. The duty runs
(110-120 ns at 150 steps a cycle) were 83 % of a run's time points (20541 of 24989 at tt).
Cause: two slow states after the start, not one. sa, the loop's averaging node (Rf*Cf = 231 ns, closed loop
tau ~12 ns), starts ~4 mV low: clk_out sits low for the ~1 ns the ring takes to start. The loop's correction
moves g1's DC, which kicks vref through XOb's gate (up to 0.8 mV at tt, 800 MHz); vref then recovers with its
own ~25 ns (divider 100 kOhm, ~0.3 pF of Cr and XOb's gate), and sa, which tracks vref, must drift with it:
that drift needs a current Rf*Cf/25 ns, ~9 times vref's error, into sa, i.e. a duty error of the same size.
At 100 ns that tail is 0.01-0.03 % (scratch transients of tt, 400 and 800 MHz, 19:33-19:47 UTC). vref's mean
in balance is its operating point to 0.5 uV (tt, 800 MHz; 0.3 uV at -40 C, 400 MHz).
Fix (benches/duty.sp): in the duty runs only, sa is held at vdd/2 for 4 ns and let go over ~9 ns (a
conductance falling e-fold in 0.3 ns, then 1 ns), and vref is held through 20 kOhm from 100 pF charged to its
operating point (no current in balance, ripple loaded 0.2 %, its recovery 5 ns); the run stops when
avg(clk_out) - avg(sa) over the last 6 periods, the current into the averaging node, is within 0.003 % of
vdd in two checks 2.5 ns apart (from 30 ns; else to 100 ns as before), and the duty is read on those 6
periods. The searches, the ac and the 150 steps a cycle are unchanged.
Run: signoff sim signoff/kagero.toml duty --corner C -j 1 --samples 0, 20:36-20:40 UTC (tt, ff_cold, ss_hot)
and --samples 3 -j 2, 20:45 UTC: tt 50.0537 / 50.1207, ff_cold 50.0757 / 50.1277, ss_hot 50.0902 / 50.1351,
tt at -40 C 50.0702 / 50.1143, samples 1-3 50.0563 / 50.1176, 50.2662 / 50.3305, 50.6330 / 50.6932 against
the references 50.0554 / 50.1159, 50.2677 / 50.3297, 50.6307 / 50.6916: within 0.004 of the settled value
everywhere but tt -40 C, 400 MHz (-0.009, note 321); -0.001 to +0.035 from the former deck's. band, vctrl, cin_ff
unchanged, f within 0.03 MHz; ibuf 1.1 % higher (note 323). ss_hot at -40 C: no usable edges at 800 MHz, both
rows fail as before. outbuf_skew (tests/faults/outbuf_skew.patch on a copy of the tree, tt): duty_max_pct
60.762 % (59.117 at -40 C; former deck 60.011 / 58.773), duty_high missed. Time points at tt 16148 in place of
24989 (ff_cold 19061 / 29204, ss_hot 14745 / 24878); CPU side by side with the former deck, two at once,
20:38-20:42 UTC: tt 20.4 / 30.6 s, tt -40 C 23.0 / 36.6, ff_cold 52.4 / 73.7, ss_hot 33.6 / 53.9, ss_hot
-40 C 51.7 / 52.8 (no balance at 800 MHz: runs to 100 ns as before); 3 samples and both tt runs 146.6 / 256.4
s (signoff, -j 2). outbuf_skew at tt 47.3 / 49.9 s, at -40 C 55.1 / 46.7 s: the skewed loop does not balance
in 100 ns, so a fault run costs what it did.
