# 181 jitter bench: ring gains 50 % off with only the stage outputs held
Seen: jitter bench, tt, 2026-12-21: with the ISF of the ten stage outputs only, and the nodes inside the
stages (the four tails, the mux's sf, ss, st) solved statically at each point of the cycle, the ring's gain
from nbias came out 1.65 GHz/V against 1.09 GHz/V from two transients (+51 %).
Cause: a statically solved inner node has no capacitive current, so a tail's change reached the outputs at
once, weighted by the outputs' ISF at the wrong moment of the cycle, and the devices sat at other bias points
than in the transient.
Fix: the ISF is measured on the inner nodes too (8 phases each over half a cycle, the other half by
symmetry), and at each cycle point every ring node is held at its transient value, so each device's noise
reaches the nodes it touches with their own ISF. The nbias gain from the ISF is then 0.95-0.99 GHz/V at tt
(-12 %; 1.17 with 32 phases: the tails' ISF is too sharp for 16), so the bench takes that one gain from two
short transients; the ISF's gains from ap and an agree with transients within 0.1 %, and its Kvco with the
secant runs within 0.5 % (tt, ff_cold) and 3 % (ss_hot) (runs of 2026-12-21).
