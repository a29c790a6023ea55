# 292 A BAND write three bands away ended in FAIL
Seen: logic bench, r27_band_write_far: locked at N = 16 in band 1, BAND = 4 written: the trim stepped to band 3, found the target count above c75 again and stopped in FAIL with STICKY.search_fail (path TRIM-FAIL; the six new logic cases on the RTL before the repairs, 2026-12-21 14:40 UTC: 6 failures).
Cause: the trim moves the band one step at most, which serves a search's result, never a band written by hand; past that step it went to FAIL as if no band could reach the target.
Fix: a trim that can't bring the target between c25 and c75 after its step searches again, once after each BAND write (searched, set by every search, cleared by a BAND write); a trim that follows a search and misses goes to FAIL as before. r27_band_write_far: TRIM-SEARCH-TRIM-CALC-PRESET-CLOSE-LOCKED in band 1, code 14, as the cold start; r27_band_write_bounded (ring at half speed): TRIM-SEARCH-TRIM-FAIL, one search, STICKY.search_fail (make logic, 2026-12-21 14:56 UTC: tests = 53, failures = 0).
