# 141 a pump-code change with the pump off moves vctrl by tens of millivolts
Seen: note 004 (15 mV at tt, 21 mV at fs_cold in the loop bench). The pump alone on the filter, cp_en = 0,
code 0 -> 10 at 20 ns, vctrl at 0.5 vdd (scratch deck, 2026-12-21): vctrl moved 63.6 mV (tt) and 59.6 mV
(ss_hot) within 400 ns.
Cause: the code step switches the sources' and sinks' units on at different rates, so for some tens of
nanoseconds up and down differ and the difference flows into the dummy node d. The buffer holding d at
vctrl then moves its input pairs' tails, and its input devices (nfet_lvt W=8 L=4, pfet_lvt W=16 L=4, about
0.7 pF of gate on vctrl) couple that move into vctrl; the replica loop, kicked through the sinks' gates,
rang on top (note 140).
Fix: the follower's inputs are 4 and 8 um2 (nfet_lvt W=4 L=1, pfet_lvt W=8 L=1), and d carries 4 pF so
a transient mismatch moves it less; no replica loop is left to ring (note 140). Code 0 -> 15, the worst
step, on the filter for 400 ns (scratch decks, 2026-12-21): 0.59 mV (tt), 0.47 (ss_hot), 0.78 (ff_cold),
0.38 (sf_cold), 0.59 (fs_cold); code 8 -> 7, all four bits switching: 0.04-0.10 mV. The loop bench's open
run reads open_vctrl_dev_mv = 0.3 (ss_hot) and 0.5 (tt). With 1 pF on d the 0 -> 15 step gave 1.0-1.9 mV.
