# 286 duty bench: the duty loop's settle sets the run's length
Seen: duty bench, tt, 800 MHz (band 1, vctrl 0.420 vdd; scratch transients of 2026-12-21, every clk_out
cycle timed): from sa = vdd/2 the duty reads 51.97 % at 11 ns, 50.27 % at 40 ns, 50.11 % at 60 ns, 50.097 %
at 70 ns (undershoot), 50.112 % at 100 ns and 50.120 % from 130 ns, cycle to cycle +-0.005 %. The duty
run (100 ns, then the window, 150 steps a cycle) is 83 % of a run's 25 thousand time points. A settle of
70 ns read duty_400_pct 50.025 % against 50.068 % at tt, -40 C; 75 and 100 steps a cycle read 0.024 and
0.026 % below 150 at 100-115 ns. With sa held by a source (the loop opened at its averaging node) the
duty still drifted 0.03 % over 20 ns after a 4 mV step of sa (likely vref's 13 ns).
Cause: the loop's closed-loop time constant (~30 ns at tt, note 052) and its second, slower mode; the
edges need 150 steps a cycle for 0.012 % (the deck's own check against 200).
Fix: the band and vctrl searches time one period (crossings 1 to 3) on shorter runs, and the window
holds 6 periods at both targets (10 at 800 MHz before); the duty run keeps 100 ns and 150 steps a cycle.
signoff sim duty at tt, ss_hot, ff_cold (each with its -40 C run) and 3 samples of tt (2026-12-21,
14:40-15:30 UTC): every duty within 0.011 % of the former deck's, ss_hot at -40 C no usable edges at
800 MHz in both (0 and 100 %); the two decks side by side at tt, 84 s of CPU against 95 s.
Open: a duty run several times shorter needs the loop started at its balance, which no run of the deck
knows beforehand.
