# 245 m on the kit's fixed-width resistors is ignored
Seen: c2d scaled 4x with m=4 on every device (scratch op, tt, 2026-12-21): the replica diodes' common
source sat at 0.82 V instead of 0.24 V and alpha flattened above v50. An op of res_high_po_0p69 L=5.25
read 2998 Ohm with m=4, with mult=4 and with neither.
Cause: the kit's fixed-width resistors (res_high_po_0p35 ... 5p73) are subcircuits around the generic
resistor, whose body ignores mult, and ngspice's m on that instance does not reach it; m on fets and on
cap_mim_m3_1 does scale (lpf's C1 reads 29.9 pF with m=4).
Fix: no m on a resistor: c2d's Rd is one res_high_po_1p41 L=9.6 (2.49 kOhm) and Rcs one 2p85 L=5.32
(750 Ohm), the ring's loads one 1p41 L=4.86 (1.40 kOhm), lengths from an op of each (tt, 2026-12-21).
