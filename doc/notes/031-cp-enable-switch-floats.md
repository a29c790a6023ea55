# 031 cp: a lone pfet enable switch floats and leaks charge into vctrl after each pulse
Seen: pfdcp bench (ideal PFD stand-in, tt, 2026-12-20), code 4 at vctrl = 0.25 vdd: +0.50 fC net per
cycle at zero phase (phi0 = -39 ps); 0.58 fC of it arrived after the pulse, decaying over ~10 ns;
the node between the up out-switch and the cp_en switch (pe) sat at 0.55-0.6 V, not at vctrl (0.45 V).
Cause: the cp_en switch in the up path was a pfet with its gate at 0 V; at vctrl < ~0.6 V it is off
(|Vgs| < |Vt|), so pe floated up during each pulse and bled back slowly; the down path's nfet does the
same at vctrl > ~1.2 V. The dummy-path copies had the same fault.
Fix: the enable switches and their dummy-path copies are transmission gates (XMpe/XMpen, XMne/XMnep,
XMpd2/XMpd2n, XMnd2/XMnd2p); pfdcp tt code 4: phi0 -1.8 ps at 0.25 vdd, -5.7 ps at 0.75 vdd.
