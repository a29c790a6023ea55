# 280 model bench: over its 10-minute time-out on a slower machine; where its time goes
Seen: model bench, tt and ff_cold, signoff sim of 2026-12-21 13:52 UTC (8-core 2.0 GHz Xeon, load 14):
both killed at 10 minutes, tt in its pump deck and ff_cold in its ring deck. The same bench run step by
step at tt (same day, 14:06-14:23 UTC, load 7-14), wall seconds: ring deck 530 (16 bands x 9 points),
pump deck 100, detector deck 48, preset deck 387, trim law 2, cold starts 25, relocks 19, jitter sources
434 (ISF kicks 2 x 97, the nbias gain 2 x 40, pump noise for 15 codes about 130). CPU: 821 s without
the ring, about 1200 s in all. The preset deck alone at ff_cold: 519 s of CPU (717 s wall).
Cause: the ring deck and the preset deck run the ring for about 900 and 2000 periods at 50 and 16 steps a
period, 6-10 ms a step; the jitter's kicks ran at 200 steps a cycle and its pump noise for every code
while the loop uses one.
Fix: the jitter sources (benches/jitter_meas.py): ISF kicks and the unkicked run at 100 steps of the
800 MHz cycle (the unkicked run must share the kick runs' step, or the kicks land 0.1 rad off their
phase), the nbias gain at 10 ps steps, the detector's overlap at 5 ps, the pump's noise for the loop's
code and its two neighbours. Model bench (runs of 14:55-15:23 UTC): jitter_ps 6.348 against 6.362 at tt
and 6.380 against 6.41 at ff_cold, every other figure and every table as before; the jitter sources
142 s wall at tt and 174 s at ff_cold; the whole bench 959 s of CPU at tt (1158 s wall) and 1373 s at
ff_cold (1682 s wall): ring deck 349 / 638 s, preset deck 486 / 657 s, pump 76 / 106 s, detector 38 s.
Jitter bench at sf_cold: 8.289 against 8.308 ps, 203 against 362 s of CPU.
Tried and left: ring table on 5 to 7 points (bw_min_mhz 1.825-1.941 against 1.900 at tt: the curves
bend), 26 steps a period (every frequency 0.3 % low), one period from crossings 1 to 3 in a 1.5-period
window (12 % off the ring deck; points move up to 0.09 %, bw_min_mhz 1.891, two codes of 153 move),
bands from their bits (1/f off by up to 1.6 %), pump deck at abstol 1e-12 (same tables, faster at tt,
not at ff_cold), detector deck at 50 or 100 ps steps (t_rst 1.2 % and 9 % off), preset deck at 12 steps
a period or trtol 20 (326 and 354 s of CPU at tt, no faster; 12 steps moves v25's window by 0.006 %).
