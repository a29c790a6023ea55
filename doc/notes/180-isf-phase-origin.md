# 180 jitter bench: the ISF half a cycle off its phase origin
Seen: jitter bench, scratch runs at tt, 2026-12-21: the ISF put the ring's gain from nbias at -3.1 GHz/V and
from ap at +2.1 GHz/V, against +1.1 and -2.2 GHz/V from transients with the ring's nbias or ap moved by 1 mV.
Cause: each kick's phase was counted from the first edge of the fitted edge train of rp - rn, which in those
runs was a falling edge: every kick sat half a cycle off, so h_p took the place of h_n (the symmetry check,
which compares two kicks placed the same way, could not see it).
Fix: phases are counted from the train's first rising edge (benches/jitter_meas.py, _fit_kicks); the gain
from ap is then -2.157 GHz/V from the ISF against -2.158 GHz/V from the transients (tt, run of 2026-12-21).
