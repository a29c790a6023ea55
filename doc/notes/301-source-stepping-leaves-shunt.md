# 301 after source stepping ngspice keeps 1 TOhm on every node for the next operating points
Seen: pfdcp at ss_hot with the start of note 300, Newton first and gmin stepping in 10x steps (scratch run,
2026-12-21 20:36 UTC): code 4 at 0.5 and 0.625 vdd reached their operating points by source stepping, and
the later points solved by Newton moved: code 8 at 0.375 vdd phi0 16.98 ps against 17.66 (q0 -0.2134 fC
against -0.2255), dead_zone_ps 0.269 against 0.439. That point alone, in a fresh deck from the same start,
gave -0.2255 fC. Its operating point differed in the reset NAND's stack node (xp.xna.m 0.0149 V against
0.0238) and the preset buffer's off nodes (xcp.g2 0.72 V against 0.41), nodes held only by leakage.
Cause: ngspice 45's source stepping (gillespie_src in cktop.c) ends with `CKTdiagGmin = CKTgmin`, 1e-12 S
from every node to ground, and it stays for every later analysis until a dynamic gmin stepping sets it back
to gshunt (0). A Newton operating point after it solves the shunted circuit. Shown in one deck: a tran
forced to source stepping (`optran 0 0 1 ...`), then code 8 at 0.375 vdd by Newton: -0.2134 fC; with a
dynamic gmin stepping before the second (noopiter, gminfactor 1e10): -0.2255 fC. `option gshunt=0` and
`option gmin=1e-12` in between do not clear it.
Fix: the pfdcp deck avoids source stepping: gmin stepping in 100x steps after Newton reached every operating
point without it in the runs of note 300 (five corners, ff at 1.71 V and 105 C, tt samples 1-3, ss_hot
samples 1-2, the three faults at tt, two at sf_cold and ff_cold). The deck before was not hit: its gmin
stepping before every operating point set the shunt back; only the transient right after a source stepping
ran with it (about 1 ms on a 1 fF node, nothing in 10 ns).
Open: any deck that mixes Newton-first operating points with a possible source stepping can carry the shunt
from one point to the next; the shared tool notes do not say so yet.
