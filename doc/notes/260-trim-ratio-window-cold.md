# 260 the trim's plausibility window rejected good counts at the cold corners
Seen: model bench, 2026-12-21 (scratch runs of benches/model.py at ff_cold, sf_cold, fs_cold, 02:24-02:55 UTC):
outside_middle_count 4, 3 and 3; N = 8 to 14 ended in FAIL after two rejected trims.
Cause: the trim rejected c75 / c25 outside 1.1-1.4 (R18), a window taken from the hand estimate of the
middle half (x1.22). The measured bands span 1.23-1.47 over the corners (ring tables of those runs: tt
1.27-1.35, ss_hot 1.23-1.32, ff_cold 1.32-1.44, sf_cold 1.34-1.46, fs_cold 1.36-1.47), so at the cold
corners every band near the top of that span read as implausible.
Fix: the window is 1.1-1.6 (rtl/kagero_seq.sv, ratio_ok), about 9 % above the widest band measured;
windows that overlap a reference gap are still discarded by the gap flag before this check. The logic
bench keeps r18_ratio_reject (1.05) and gains r18_ratio_reject_high (1.8); both end in FAIL with
STICKY.search_fail (logic bench, 2026-12-21).
