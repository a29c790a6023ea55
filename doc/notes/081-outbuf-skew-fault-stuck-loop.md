# 081 outbuf_skew fault first cut stopped clk_out and voided the duty run
Seen: duty bench, tt, 2026-12-20, outbuf with its duty-loop OTA input XOa at W=1 L=6 (W/L 48x under
XOb's): ngspice "argument out of range for divide", duty_min_pct and duty_max_pct not measured, ibuf
0.35 mA (clk_out not switching). A crash is no catch for signoff's [[fault]].
Cause: the pair's offset then exceeds what the loop can reach (sa - vref <= vdd/2 at 100 % duty), so the
loop drives g1 to its end and clk_out stops; the bench divides by a zero time when clk_out has no edges.
Skews before clk_out (receiver pair, inverters, driver) are removed by the loop within its range, so a
fault there is hidden by design (reasoned, not run); a skew in the loop's own pair or reference shows.
Fix: the fault skews XOa by W alone (W=1 against 12, L=1.5 both): duty_max_pct 60.05 % tt, 61.80 %
ss_hot, 58.32 % ff_cold, 59.49 % sf_cold, 59.87 % fs_cold (duty bench, --samples 0, 2026-12-20).
Open: the duty bench still voids instead of printing a failing duty when clk_out has no edges.
