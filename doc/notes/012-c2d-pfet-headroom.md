# 012 c2d's pfet diodes (pfet_01v8) crushed its input pair
Seen: quick test of the replica-diode c2d, tt, 2026-12-20: the pair's drains sat at 0.58 V and alpha
stopped at 0.28 for vctrl above 1.1 V (the vctrl device in triode).
Cause: pfet_01v8 W=8 L=0.5 needs |Vgs| = 1.15 V at 40 uA (1.30 V at sf_cold), leaving the nfet pair no
drain headroom with its gate at up to 0.75 vdd.
Fix: pfet_01v8_lvt W=20 L=0.35 (|Vgs| 0.49 V tt, 0.72 V sf_cold at 40 uA): drains at 1.34 V at tt; alpha
falls linearly to 0.14 at 0.75 vdd.
