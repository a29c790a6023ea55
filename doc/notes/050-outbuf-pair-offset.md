# 050 outbuf's first cut missed the duty row under mismatch (receiver pair offset)
Seen: duty bench on the ideal ring-level source (sine, +-0.45 V differential), tt, 2026-12-20: nominal
49.5 % (800 MHz) / 49.8 % (400 MHz), but 20 mismatch samples gave 46.4-51.1 % (sigma 1.09 %);
duty_low_mm missed at sample 2 (46.39 %). The first cut was the nfet pair with res_high_po loads, AC
coupling into two inverters held at the trip point of a shorted replica, a weak cross-coupled pair and
the driver chain, with no loop.
Cause: the receiver pair (nfet_01v8 W=2 L=0.15, W*L = 0.3 um2, kept small for ~2.3 fF on rp/rn) has
~20 mV of input offset (1 sigma; scratch offset deck: d1 - d2 sigma 34 mV at a pair gain of 1.75); on the
ring's sine-like 0.45 V swing that is ~1.4 % of duty, and the first inverters' trip mismatch against the
replica adds ~0.5 %. An offset of 4 mV would need ~6 um2 a device, ~35 fF on rp/rn.
Fix: a duty loop. clk_out is averaged (res_high_po + MOS cap) against a vdd/2 divider by a 5T OTA
(nfet W=12 L=1.5, tail 10 uA from nbias) whose output current sets the DC bias of the x-path inverter
through its bias resistor (now 50 kOhm, note 052). 5 samples at tt on the stand-in: 49.67-50.15 %
(sigma 0.17 %); duty bench on the real ring, tt, 20 samples, 2026-12-20: 49.52-50.58 % (sigma 0.23 %).
