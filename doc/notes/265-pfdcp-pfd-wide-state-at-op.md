# 265 pfdcp: the charge near zero phase hung on pfd_wide's state at the operating point
Seen: pfdcp bench, tt (runs of 2026-12-21): pfd_wide's seen latch and sampling flop each hold either state
at dc, and each operating point took the one its Newton path reached. Gmin stepping from zero left seen = 1
with the flop's master at 0, so the master flipped at the first reference edge of every one-cycle run; a
start that reached master = 1 moved the crossing at code 8, 0.25 vdd from -4.35 to -9.08 ps (net charge
at zero phase 0.059 against 0.134 fC) and spe_max_ps from 33.25 to 32.36 ps.
Cause: the deck held only the detector's flip-flops by .ic. A locked loop never has seen = 1 (clr clears it
after every reference fall, and no lead reaches 0.5 ns), so the master never switches at a reference edge.
Fix: .ic holds seen = 0 and the master at 0, the locked state; the figures no longer follow the solver's
start (signoff sim pfdcp at the five corners and 30 samples of tt, runs of 2026-12-21). spe_max_ps /
dead_zone_ps, held against before: tt 32.46 / 0 (33.25 / 0.71), ss_hot 59.73 / 0.44 (the same), ff_cold
24.65 / 0 (27.08 / 0), fs_cold 32.87 / 0.01 (33.21 / 2.42), sf_cold 52.30 / 2.31 (52.46 / 0.46); samples
of tt 21.75-90.85 ps (22.05-90.59 in the CI run of 04:04 UTC).
