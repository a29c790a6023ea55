# 011 tails drawn as W=16 carried 25 % more than 16 bias units
Seen: ring quick test (scratch deck), tt, 2026-12-20: ring supply 0.92-1.0 mA for 5 tails meant as
5 x 160 uA = 0.8 mA.
Cause: the bias diode is nfet_01v8 W=1 L=0.5; sky130's narrow-width Vth shift makes a W=16 device carry
more current at the same gate voltage than 16 W=1 devices (the bias block's note reports the same for pfets).
Fix: every tail and sink is m copies of W=1 L=0.5 (m=16 ring tails, m=4 and m=3 in c2d); ring current
0.818 mA at band 0, v50 (vco bench, tt, 2026-12-20).
