# 297 one whole signoff run: 211 core-minutes on a 2.6 GHz machine, attempt 2
Seen: on an 8-core Xeon of 2.6 GHz (2026-12-21) the vco deck of 97a682d at tt alone took 51 s, against 220 s
on the 2.0 GHz machine of note 295. A whole `signoff run` of 953e007 (every change below but the loop's,
21:34-22:03 UTC, with two loop runs of the bench's own checks beside it) summed 213.1 core-minutes; CI 22:29
(`.ci/run` on a clean clone of 9147906) summed 211.0 over 142 runs: loop 61.0, pfdcp 41.8, model 33.3, duty
12.3, preset 9.7, vco 5.0, divider 3.3, logic 0.7, faults 43.9, in 31.3 min of wall time.
Cause: the loop's closed run (800 ns of kagero_top with the logic) is 85-90 % of each loop run and 18.4 min
at ff_cold, where a third of its Newton iterations go to steps that fail (note 307); its figures move more
than the bench's accuracy under any change of its numerics (note 306), so it stays as it is. A run's CPU time
here also depends on what runs beside it: the closed run at ff_cold took 931.6 s of CPU in CI 22:29 and
545.4 s beside one other run (22:11 UTC), with equal figures; eight vco decks side by side took 43.5-44.9 s
each against 43.2 s alone (23:05 UTC).
Fix, each change checked with every figure before and after at tt and the bench's slowest corner:
- pfdcp: Newton from a nodeset of the tt solution, gmin stepping only where it fails (note 300): a run 1.2-3.7
  times cheaper, every phi0 within 0.03 ps but the two ff_cold points the former fallback had wrong (302).
- vco and divider: band bits, M bits, vctrl's steps and the release altered into their sources with no
  reset (note 296): vco 64.6 -> 51.0 s, divider 53.0 -> 48.6 s at tt, figures within 0.01 %.
- preset: saves only what it reads, shorter static runs, ends one cycle past the last window (note 315):
  7-15 % cheaper, every figure to the last printed digit.
- duty: each run stops once the duty loop balances (notes 320-324): about a third cheaper at the corners,
  no cheaper where it never balances (ss, 1.71 V, -40 C and outbuf_skew); duty moved -0.001 to +0.035
  points, toward the 250 ns settle's value.
- model: the pump deck from a nodeset, every deck saves only what it reads, the nbias gain at 20 ps (notes
  310-313): 6-9 % cheaper; jitter_ps 6.348 as before at tt.
- loop: the open run ends at the feedback edge that closes (note 305): 2 %, every figure to the last digit.
Open (signoff/pending, ci/core_minutes): 100 core-minutes is not met. Left untried or left: the closed run's
failing steps at -40 C (cause not traced), the model's ring deck (its points drift 0.05 % a period after
their settle, so an earlier read moves codes, note 313), the 50 pfdcp samples (a sample needs only
spe_max_ps), running fewer benches at once where the large decks slow each other.
Run: CI 22:29 (`.ci/run` on a clean clone of 9147906, 2026-12-21, 22:29-23:01 UTC, 8 cores): exit 0, SIGNOFF
OPEN, nine faults caught, 187.2 core-minutes of CPU for the whole .ci/run (user 11157 s, system 77 s).
CI 23:07 (`.ci/run` on a clean clone of 108760a, the same benches, 23:07-23:33 UTC): exit 0, SIGNOFF OPEN, every
figure equal to CI 22:29's, 25.7 min of wall time, 173.6 core-minutes (rows 139.3, faults 34.4), 159.6 of CPU.
