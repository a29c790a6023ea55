# 002 the loop's operating point fails with the transistor counter
Seen: loop bench, tt, 2026-12-20: every pre-run stopped in ngspice's operating point ("gmin stepping
failed", "source stepping failed", then a transient operating point that had not ended after 6 minutes).
A deck of bias, c2d, ring_core, div2 and outbuf alone found its operating point; adding pcount broke it
("singular matrix" near the counter's state nodes).
Cause: pcount's TSPC flip-flops hold their state on a dynamic node that floats while the clock is low, so
the counter has no DC state of its own; with three of them in a feedback loop the solver found none.
Fix: the loop deck gives the three state nodes an initial state by .ic (state 0; every state reaches the
terminal count within 8 clocks), and the operating point converges by dynamic gmin stepping
(benches/loop.py). The counter itself is unchanged: a dynamic counter needs no DC state in use.
