# 140 the pump's replica loop rings after every step of vctrl: the ss_hot limit cycle
Seen: loop bench, ss_hot (note 005): the phase error swings +-1 ns with a 240 ns period (pe_late_ps 1202);
vctrl drops 62-67 mV in each cycle where the phase error turns negative, about three times the charge of a
dn pulse of that width. The pump alone, ss_hot, code 9, vctrl forced 0.80 -> 0.84 -> 0.80 -> 0.76 V with
no pulses (scratch deck of 2026-12-21): the replica loop's gate ng swings 0.78-0.97 V about its 0.90 V and
rings with an 89 ns period; the dummy node d swings -70 to +124 mV about vctrl, and vctrl itself draws
+-1.2 uA through the dummy buffer's input gates. With the filter on vctrl and a train of up/dn pulses
(0.1-2 ns, one a cycle) each cycle's charge was off by -520 to +1300 % of code x Iunit x width.
Cause: the replica loop (nfet and pfet op-amps with tied outputs, Miller capacitor from ng to the replica
node r) is underdamped at ss_hot, and its Miller capacitor ties ng to r, which must follow every step of
vctrl: each 40-50 mV step of acquisition moves ng by tens of millivolts, so the down current departs from
the up current by tens of percent for some 100 ns, and the slow dummy buffer cannot hold d meanwhile. The
loop then sees a pump whose gain depends on the last cycles' steps.
Fix: no loop in the matching. Both the up sources and the down sinks are cascoded mirrors of the one
reference (a cascoded copy of Iref into four down units), so up and down agree within 1.6 % over
0.25-0.75 vdd, codes 4, 8, 15, at every corner (pfdcp, signoff sim, 2026-12-21) with no feedback; the
cascodes hide the units' drains from the steering nodes. The dummy node keeps a follower (both input
types, 2 x 20 uA, 4 pF). Loop bench with the new pump and RHO = 0.0178 (scratch runs of benches/loop.py
through build/tools/scratch_cmd.sh, 2026-12-21): pe_late_ps 97.1 (tt, code 10), 127.4 (ss_hot, code 14),
85.1 (ff_cold, code 8), 92.9 (sf_cold, code 8), 104.3 (fs_cold, code 10); settle_ns 176-183.
