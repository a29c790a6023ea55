# 022 pfd: the slave's set outlived the reset pulse
Seen: pfd bench, tt (2026-12-20), node timing at zero phase error: rst fell at +638 ps after the reference edge,
but the slave's set s2 fell only at +535 ps and qb rose at +592 ps; with the reset shortened to 160 ps
the order reversed (s2 still high when rst fell), so q could set again with no clock edge.
Cause: s2 = NOR(clkb, mb) saw the reset only through the master (rst -> m -> mb -> s2, three gates).
Fix: rst enters s2 directly (NOR3 of clkb, mb, rst): qb now rises 46 ps before rst falls at tt
(pfd bench, tt, 2026-12-20).
