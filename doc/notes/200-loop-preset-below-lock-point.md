# 200 the loop bench started C1 9 mV below the lock point
Seen: loop bench, tt (scratch runs of benches/loop.py, 2026-12-21, 00:28-00:40 UTC): the closed run locked at
vctrl = 1.0091 V, 9.4 mV above its own V800 = 0.9997 V (the .ic of vctrl and C1's plate), and its phase error
stayed positive to the end (settle_ns = 378.4, pe_late_ps = 101.8, still falling); the sampled model on the
run's own tables, which starts at the lock point, crossed zero near 250 ns and undershot to -240 ps.
Cause: the gain runs held kagero_top and read V800 against their .ic, but the code write (pump off) drives
the pump's settling current into vctrl (note 004), which lifts vctrl by that current times R while C1 keeps
its charge: in the open run at V800 vctrl rose 15 mV by 38 ns and fell 24 mV below by 80 ns. Over the
25-80 ns window the runs' mean vctrl was 8 mV above the .ic, so the ring's 800 MHz point lay 9 mV above the
V800 found. C1 thus started 9 mV low: the closed run was a 4.9 MHz frequency step as well as the 2 ns phase
step, and the pump's 290 fC to lift C1 (the sum of the phase errors, 17.9 ns at 16.8 uA) made the long
positive tail.
Fix: the gain runs hold kagero_osc, as the secant runs do (no pump, no kick); only the run at V800, which
gives the closing edges, holds kagero_top with the closed run's code (benches/loop.py). Scratch run of
2026-12-21, 01:05 UTC, tt: V800 = 1.0093 V, vctrl 1.0100 V at 0.8 us and still settling, settle_ns = 178.0,
pe_late_ps = 103.2; the phase error undershoots to -194 ps at 420 ns beside the model's -226 ps, and the
bench took 3.7 min instead of 5.5. The kick itself, 15-35 mV on vctrl in the first 100 ns after the
code write, was then the largest model-transistor difference (agree_err_pct = 30.1, at 78 ns, where the
transistor's phase error was 600 ps below the model's). With the smaller-Iunit pump (blocks/cp.spice of
2026-12-21 01:05 UTC, RHO = 0.0178) it is 0.2 mV (open_vctrl_dev_mv), and at tt agree_err_pct = 6.9,
settle_ns = 178.5, pe_late_ps = 92.8 (scratch run, 01:22 UTC).
