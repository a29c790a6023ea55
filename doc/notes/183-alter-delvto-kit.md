# 183 jitter bench: altering a fet's delvto loses the kit's corner values
Seen: jitter bench, ss_hot and ff_cold, 2026-12-21: after the operating points that found each device's
flicker sign (its delvto moved by 1 mV and back), the ISF's gains from ap and an had the same sign, and its
Kvco read 1198 MHz/V against 396 MHz/V from the secant runs (ss_hot).
Cause: the kit sets each fet's delvto for the corner and the mismatch sample (0.0226 V for nfet_01v8 at ss);
'alter ... delvto' replaced it, and even a restore to the value read back did not return the device (its vth
went from 0.5915 to 0.5690 V). At tt the kit's value is near 0, so tt looked right.
Fix: no device parameter is altered: a 1 uA source beside each device (drain to source, or along the
resistor; terminals from 'listing expand') gives the sign. Kvco from the ISF 384.5 against 396.0 MHz/V at
ss_hot and 644.5 against 639.4 MHz/V at ff_cold (runs of 2026-12-21).
