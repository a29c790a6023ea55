# 103 The pump closed on the detector's held up pulse
Seen: logic bench with the sampled loop (tt table), standby exit: 1.90-1.98 us to |pe| <= 250 ps, against 0.52 us of bias and preset; vctrl jumped from 0.787 V to 1.061 V in the first cycle of CLOSE (run of 2026-12-21, relock cases and a scratch trace of the exit).
Cause: through PRESET div_hold keeps fb low while the reference edges keep setting the tri-state detector's up; nothing resets it. CLOSE enabled the pump at the same edge that released the dividers, so the pump drove up for the whole first period (about 20 ns at code 7) until the first fb edge, and the loop spent about 1.4 us recovering from the kick.
Fix: CLOSE releases the dividers at its first edge and enables the pump one edge later, when the held up pulse ends at the first fb edge: relock 0.54 us from the kept tap and 1.22 us with vctrl at VDD; cold start 7.6-8.6 us from 8.8-9.1 us (run of 2026-12-21). When the ring at the kept tap runs fast (fb leads), the first fb edge still resets up before the reference edge and the detector starts a cycle off: relock 0.8-2.1 us for the ring scaled 1.0-1.01 after lock (scratch sweep); a detector reset held with div_hold would remove that case.
