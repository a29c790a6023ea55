# 007 the loop bench stalls at ff_cold in its second gain pre-run
Seen: loop bench, ff_cold, 2026-12-20 (with rshunt, note 006): the secant runs (kagero_osc) and the first
gain run of kagero_top (V - 10 mV, 80 ns) ended in 2.2 min; the second gain run (V + 10 mV) did not end
before signoff stopped the bench at its 40-minute limit: no figure at ff_cold.
Cause: the operating point, not the transient. Its log reads: dynamic gmin stepping failed, true gmin
stepping failed, source stepping failed, "Transient op started": ngspice's last resort, a 10 us transient
of the whole oscillating loop. Every earlier deck at ff_cold had needed source stepping as well. Cut down
block by block (operating point alone, ff_cold, scratch decks of 2026-12-20): the bias block alone fails
plain Newton and both gmin steppings; with its ladder's top switch (pfet W=160) or bottom switch (nfet W=40)
replaced by a 20 Ohm resistor it converges at once. Between two wide switches the 64-segment ladder of
res_high_po starts from 0 V with the fast, cold pfet driving tens of mA into it, and Newton runs away.
At tt the same block converges directly.
Fix: the loop decks give the ladder's nodes their ratiometric values, node k at k/64 VDD, by .nodeset
(benches/loop.py, ladder_nodeset): at ff_cold every deck then converges by dynamic or true gmin stepping,
and the second gain run took 9 s. The whole bench at ff_cold (scratch run of benches/loop.py with the kit
at ff_cold, 2026-12-20, four other corners beside it): 8.2 min, settle_ns = 575.7, pe_late_ps = 115.0,
f_out_mhz = 799.55. The bias block is unchanged.
