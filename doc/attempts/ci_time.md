# CI time

The whole `.ci/run` must stay under 200 CPU-minutes, and CI ends after 120 minutes. Nearly all of
its time goes into the whole-circuit transients: three detect_fast and three detect_slow runs and
thirty zero_fast samples, besides thirty disturb samples of the front end.

| Date | Change | whole `.ci/run` | Run |
|---|---|---|---|
| 2026-12-20 | first complete cut | 451 CPU-minutes | clean-clone CI of the first cut |
| 2026-12-20 | KLU, tolerances tightened for aC charges, 2 ps sampling-window grid | did not end within 120 minutes | project CI of 1cdd98b |
| 2026-12-20 | reltol 3e-4 for the whole-circuit benches (failure note on the CI time-out) | 925 CPU-minutes, 134.8 minutes wall | clean-clone CI of 908632d, shared machine |
| 2026-12-21 | slow corner working, grid window 80.05 to 80.55 ns | 1024 CPU-minutes, 135.9 minutes wall | clean-clone CI of 58457a3, 8 cores, nothing else running |

## Where the time of a whole-circuit run goes

The first 1.1 us of detect_fast at tt (one read frame), each change on its own, ran through
`signoff sim` on a development copy of the configuration with the sign-off options (reltol 3e-4,
KLU), ten runs sharing the 8 cores, 2026-12-21. The time is user CPU from `/usr/bin/time`.

| Change | CPU s | accepted / rejected time points | Newton iterations |
|---|---|---|---|
| none | 555 | 27,694 / 5,194 | 115,653 |
| no sampling-window grid | 470 | 20,253 / 5,335 | 94,266 |
| the three idle channels' loads left out | 431 | 24,497 / 3,838 | 96,778 |
| all five channel loads left out | 348 | 22,600 / 3,015 | 84,336 |
| reltol 1e-3 | 420 | 21,149 / 2,176 | 82,703 |
| Gear integration | 698 | 34,657 / 8,667 | 148,948 |
| bootstrap of every channel replaced by an ideal gate source, switch kept | 557 | 31,006 / 7,407 | 136,368 |
| sequencer outputs from pulse sources in place of the Icarus co-simulation | 542 | 27,745 / 5,258 | 114,500 |

Nothing in the bench's models or in the co-simulation dominates. Without any channel the run still
takes 63% of its time, and the channels' cost lies in the tracking transients of their 500 fF
samples rather than in the bootstrap circuits. The grid took 15% and the tolerances the rest of
what can be moved, and the earlier note on the CI time-out shows what looser truncation control
does to the reads.

## Grid on the judged cycles only

The grid's purpose is to resolve the two sampling edges on equal fine steps in every cycle whose
charge reaches a read. It used to repeat every 160 ns from the start, so it also covered the
cycles before the first frame, the reset and warm-up cycles of each frame, and in the slow setting
three of every four 160 ns slots, where nothing samples. It now covers the eight judged cycles of a
fast transient and the four of a slow one, and `scripts/read_figures.py` refuses a read whose
sampling edges fall outside it.
