# 335 at -40 C Newton cycles in an nfet at the foot of a falling edge, started from a limit three points old
Seen: four kit inverters with outbuf's driver sizes (p/n W 2/1, 4/2, 12/6, 36/18 with nf 6/3, L 0.15), an
800 MHz sine into the first, 100 fF on the last, ff, -40 C, 1.89 V, trap, reltol 1e-3, klu, 50 ps largest
step, 20 ns (scratch decks, `ngspice -b`, 2026-12-22 00:01-00:11 UTC): 4291 iterations over 723 points (5.9 a
point, 0.35 CPU s); tt, 27 C: 2375 over 634 (3.7); ff, 27 C: 2550 over 680 (3.75). Every matrix load traced
through libngspice (an EXTERNAL source is asked its value at each load; its callback prints `@m.<fet>[vgs]`,
`[vds]`, `[vbs]` of every fet): at ff, -40 C, 15 steps of 26-49 ps run to the limit of 101 loads (1515
iterations, 35 %), each at the foot of a falling edge, 13 on the output and 2 on the third stage's output. In
each, the nfet pulling that node down alternates between vds -0.500 V and +0.42 to +0.49 V (the node between
-0.5 and +0.5 V) and the cycle settles to six digits; the retry at an eighth of the step converges. ff at
-20 C: 17 such steps; ff at 0 C, tt at -40 C and 27 C, and ff, -40 C driven by a PULSE (a breakpoint at each
corner): none. The ring run of the loop bench (ff_cold ring_4_0.sp of CI 23:07, 30 ns, 00:08 UTC): 10978
iterations over 1171 points, 7.93 CPU s, 794.0777 MHz as in CI; 47 steps of 36-50 ps run 101 loads (4747
iterations, 43 %), each with the same cycle in one nfet: outbuf XJ3n (21, on y3, the open output of the
dummy), XI5n (11, clk_out), pcount's flip-flops and clear (12), div2 (3) (00:13 UTC). The tt ring run
(ring_2_0.sp): 4384 iterations, none.
Cause: two steps. First, the machine's ngspice is built with --enable-predictor (`version -f`). That leaves
out each device's own predictor (in BSIM4v5 the block that sets the limiting reference state0 to the last
accepted point), and the node predictor writes into the right-hand side, which the first load does not read.
So a time point's first load evaluates each fet at the previous solution but limits it against state0, which
after the four state vectors rotate (trap) holds the point three accepted points back. A fet that was off then
gets vgs clamped to von + 0.5 V and, with vgd held, vds moved by the same: at 3.7146 ns the output nfet went
from vgs 1.827, vds -0.066 to 1.238 (von 0.738 + 0.5) and -0.655, held at -0.500 by DEVlimvds; a pfet's vgd
went to von - 0.5 at 3.6845 ns. Such moves over 0.2 V come at 174 of the chain's 723 points at ff, -40 C (174
at tt, 148 at ff, 27 C); every failing step is one of them. Second, from vds -0.5 V (reverse mode) the nfet at
the foot of the edge (vgs 1.8-1.97 V) is linearised so that the solve lands in saturation (+0.45 V), and from
there below -0.5 V, where DEVlimvds holds it: a two-cycle. At -40 C the nfet's knee is steep: the output nfet
at vgs 1.89 V gives 40.6 mS at vds 0 and 4.7 mS at 0.45 V at ff, -40 C, against 26.6 and 7.5 at ff, 27 C and
24.5 and 7.2 at tt; the node's capacitance adds 2C/h of about 8 mS at 30 ps (trap), 30 mS at 4 ps (Euler).
Nothing in the model is discontinuous there: the I-V is smooth through vds 0 (40.5-40.7 mS within 10 mV), the
junction passes 0.5 nA at 0.5 V forward at -40 C, GIDL and gate tunnelling are off in the kit's cards (agidl
0, igcmod 0, igbmod 0). The length of the failing step does not decide it: it is the first step whose previous
solution is past the foot while its stale reference is before the edge. The step before it, rejected by
truncation, began before the foot; the eighth after it limits against the failed step's last iterate and, at
3-6 ps and first order, the node's capacitance (about 30 mS) is on a par with the nfet. (Note 307's 3-6 ps
step is that retry: it converges and fails the truncation test; the step that fails Newton is the 26-50 ps
one.)
Fix: none by an option. The chain at ff, -40 C (iterations, failing steps): maxord 3 4116, 13; maxord 6 4410,
12 (with trap the order stays at most 2: maxord only deepens the stale reference); gear 3997 over 1100 points,
none, and maxord 1 (Euler, 4297 points) change the integration, as the step, gear, xmu and trtol of note 307
do. The ring run at ff_cold: maxord 3 11847 iterations, 793.8839 MHz (-0.024 %); 4 13545, 794.0408 (-0.005 %);
6 15157, 794.0888 (+0.001 %). A change of the Newton path alone moves the asked figures by their accuracy:
reltol 1.001e-3 and 0.999e-3 give the ring 794.0215 and 794.0070 MHz (-0.007, -0.009 %; 11167 and 10820
iterations, 00:10 UTC) and move the chain's edge crossings by up to 16.6 ps on its output and 2.6 ps on the
first stage (mean 0.05 ps; maxord 3 alike, 15.2 ps): 0.1 ps at every crossing is met only by a run that keeps
every step.
Open: a build without --enable-predictor limits against the last accepted point; untested here. Its device
predictor extrapolates instead, and for the 3.7146 ns step its own formula gives vds -0.50 V, vgs 2.03 V,
again reverse mode at the limit, so whether it cycles is open. The operating point goes to gmin stepping at
ff, -40 C (356 loads in the chain, 11 at tt; 1408 in the ff_cold ring run, 903 in the tt one), not traced.
Run: none adopted; the loop bench is unchanged.
