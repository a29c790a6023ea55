# 330 the loop's figures under null changes of numerics: the spread that is their accuracy
Seen: the loop bench of 4735051 (`signoff sim signoff/kagero.toml loop --corner C -j 1`, tt 00:01-00:07 UTC and
ff_cold 00:01-00:13 UTC, 2026-12-22, side by side, 8-core 2.6 GHz Xeon shared with other work) against a copy
of benches/loop.py run by hand on each base run's header, with reltol changed in the runs of kagero_top only
(the open run at V800 and the closed run; the ring runs, hence V800, Kvco, code and band, and the pump deck as
they were) and `rusage all` after the closed run's wrdata. The copy with reltol 1e-3 gave every figure and the
closed run's vectors byte for byte as the base run (tt, 00:44-00:52 UTC). Nulls: reltol 1.001e-3, 0.999e-3 and
1.0005e-3 at both corners, 1.002e-3 and 0.998e-3 at tt as well (tt 00:11-01:23 UTC, ff_cold 00:16-01:22 UTC).
Base first, then the nulls in that order:

| figure (row) | tt | range | ff_cold | range |
|---|---|---|---|---|
| pe_late_ps (lock, all corners, max 250) | 72.0; 71.8, 85.0, 81.3, 81.3, 75.2 | 13.2 | 77.7; 64.2, 69.9, 71.3 | 13.5 |
| settle_ns (lock_typ, tt, max 800) | 158.4 in all six | 0 | 156.6; 156.6, 156.5, 156.6 | 0.1 |
| power_mw (power_analog, tt) | 6.634; 6.633, 6.632, 6.634, 6.634, 6.634 | 0.002 | 7.268; 7.269, 7.268, 7.267 | 0.002 |
| pe0_ps | 2004.8; 1984.1, 1982.4, 1985.8, 1998.3, 2004.8 | 22.4 | 1993.1; 1999.3, 2003.8, 1988.6 | 15.2 |
| agree_err_pct (model_agreement) | 7.33; 7.90, 6.95, 7.32, 7.51, 7.56 | 0.95 | 5.86; 5.99, 6.08, 6.78 | 0.92 |
| f_out_mhz | 799.863; .947, .756, .838, .818, .867 | 0.191 | 799.719; .740, .815, .797 | 0.096 |
| ref_rise_ps | 82.3; 83.8, 81.6, 83.8, 83.8, 82.9 | 2.2 | 75.1; 74.8, 75.1, 72.7 | 2.4 |
| ref_delay_ps | 86.1 in all six | 0 | 72.3 in all four | 0 |
| t_rst_ps | 190.7; 190.6, 189.8, 191.1, 191.2, 191.3 | 1.5 | 142.4; 141.4, 141.7, 142.4 | 1.0 |

v800_v, kvco_mhz_per_v, icp_code, band, open_vctrl_dev_mv and the pump deck's figures do not depend on these
runs and were equal in all. The closed run's cost moved little: 138,800-139,407 Newton iterations over
21,757-21,798 points at tt (5,344-5,478 rejected), 321,971-323,524 over 27,204-27,254 at ff_cold. Its CPU time
moved a great deal with the machine's load: 212.8-342.9 s at tt for those iterations, 509.3-764.8 s at ff_cold
(load 1.6-5, other sessions' benches beside it), and the open run at V800 13.9-47.6 s at tt for the same 41 ns.
Cause: as doc/notes/306 says, every change of the numerics of the runs of kagero_top draws another sample of
the ring's phase error at the 50 ps step, which the phase figures carry; the two extra nulls at tt left every
range of the first four but t_rst_ps's (191.1 -> 191.3) as it was.
Fix: none; this is the bench's accuracy for a change to the runs of kagero_top: pe_late_ps 13.5 ps, settle_ns
0.1 ns, power_mw 0.002 mW, pe0_ps 22 ps, agree_err_pct 0.95 points, f_out_mhz 0.19 MHz, with ref_delay_ps,
ref_rise_ps and t_rst_ps as above. On this machine a change's cost is its Newton iterations and points; CPU
seconds compare only between runs side by side, and then only to about a third.
Run: the runs above; CPU by deck from each run's loop_cpu.txt, iterations from ngspice's rusage.
