# 051 a duty loop with a complementary sense rang at 800 MHz
Seen: duty bench on the stand-in source, tt, mismatch sample 2, 2026-12-20: with clk_out averaged
against an inverted copy of itself (twice the sense, 36 mV per 1 %) the 800 MHz duty swung 50.9 ->
49.5 -> 49.7 % over 30 ns, and the settled duty carried the sense inverter's own delay skew (-0.3 %).
Cause: doubling the sense doubled a loop gain of ~15 against the second pole at g1 (~4 ns), leaving
little phase margin; the inverter's rise/fall delay difference (a few ps) shifts its average directly.
Fix: the sense is clk_out against a vdd/2 divider of matched res_high_po (switched off in standby), gain
back to ~15, LPF 150 ns: settled within 30 ns, no overshoot on that sample (stand-in bench, tt).
