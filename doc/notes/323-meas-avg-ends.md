# 323 ibuf read 1.1 % low: meas avg drops the part steps at its ends
Seen: duty bench, tt (2026-12-21, 19:53 UTC, the former deck on signoff's run.sp): ibuf_400_ma 0.44273 and
ibuf_800_ma 0.64956 from `meas avg i(vdb)` between two rises of clk_out; the integral of i(vdb) interpolated
at the same rises gives 0.44771 and 0.65678 (the former deck settled for 250 ns: 0.44762, 0.65668). The same
measure of avg(clk_out) - avg(sa) over 6 periods jumped +-0.2 mV from one check to the next.
Cause: the average leaves out the part steps at both ends and divides by the span it covered; at a rise of
clk_out both i(vdb) (the driver's edge current) and clk_out are far from their mean.
Fix (benches/duty.sp): both from integ() of the vector read with `meas find ... at=` at the rises; ibuf now
0.8-1.3 % higher (tt 0.4475 / 0.65667 mA, ff_cold 0.49297 / 0.70951, ss_hot 0.42145 / 0.62303),
within 0.1 % of the settled former deck read the same way.
