# 241 c2d's split tails and small scale put their noise straight into alpha
Seen: jitter bench at tt (scratch run of 2026-12-21): c2d 11.0 ps of 22.2; referred to vctrl (c2d with the
bias, .noise of v(ap, an), scratch of 2026-12-21) 110 nV/rtHz at 1 MHz and 68 nV/rtHz at 10 MHz, led by the
tails XM3/XM4 (W=1 L=0.5 m=4, flicker up to 1 MHz and beyond), then the replica diodes' and the pfet
mirrors' thermal noise.
Cause: each tail's current splits unequally between the pair (Rd between the sources), so its noise is a
differential current, alpha noise, on 2 um2 of gate; and at 40 uA a branch the signal current is small
against the thermal noise of the mirrors and replicas.
Fix: each tail a stack of four bias units (W=1 L=0.5) in series, 72 wide: 144 um2 of gate a tail. A single
W=4 L=4 device did as well for noise but carried 4.1x the former tail current at tt and 5.3x at fs_cold, where
alpha's top end moved by 0.06; the stacks keep the units' threshold and carry 4.0-4.2x at every corner. With
them the whole block runs at 4x current and 1/4 impedance (pair, mirrors and replicas m=4, Rd 2.5 kOhm, Rcs
750 Ohm): 35 nV/rtHz at 1 MHz and 30 at 10 MHz at tt. alpha against vctrl within 0.011 of the former curve
at all nine points at all five corners (the mux pair as load, scratch ops of 2026-12-21). Jitter bench: see
the runs listed in note 242.
