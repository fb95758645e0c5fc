# CI ran past its 120 minutes once the slow corner worked

The clean-clone `.ci/run` of 58457a3 took 1024 CPU-minutes and 135.9 minutes on 8 cores here, and the
project's CI of the next commit stopped at its 120-minute limit. The slow corner now ran every
whole-circuit bench to the end, the sampling-window grid had grown to 500 ps, and a whole-circuit
fast run cost 18 to 20 CPU-minutes.

The profile in `doc/attempts/ci_time.md` shows no single part of the bench or the co-simulation
that dominates, so the cut came from three places.

- The grid covered every 160 ns slot from the start. It now covers only the judged cycles, eight of
  a fast transient and four of a slow one, and `scripts/read_figures.py` refuses a read whose
  sampling edges fall outside it. The figures stayed within the numerical noise at all three corners
  (`signoff sim signoff/skewdet.toml BENCH --corner C --samples 0`, 2026-12-21): detect_fast gain
  0.0909, 0.0636 and 0.1002 against 0.0910, 0.0637 and 0.1008 at tt, ss_n40C_1v62 and ff_125C_1v98,
  detect_slow 0.0873, 0.0626 and 0.0950 against 0.0876, 0.0625 and 0.0943, zero_fast without
  mismatch 0.170, 1.008 and 0.293 ps against 0.168, 1.02 and 0.318 ps.
- disturb steps up to 1 ns between clock edges in place of 0.1 ns: 0.757 mV against 0.769 mV at tt
  (0.763 mV at reltol 1e-5), 11% less time.
- zero_fast and detect_slow run at reltol 1e-3. At tt detect_fast at 1e-3 gave a gain of 0.0915
  against 0.0909 at 3e-4, but reads of +0.800 and -0.806 mV against +0.759 and -0.653 mV, so the
  reads' common offset is not good to better than about 0.15 mV there. detect_fast keeps 3e-4,
  because its sign row rests on the reads themselves. Two zero_fast mismatch samples at tt read 26.3
  and 1.0 ps at 1e-3 against 21.5 and 1.4 ps at 3e-4 (each through `signoff sim --samples 2` on a
  copy of the project, 2026-12-21). The zero-skew row is tens of ps over its limit, and these
  figures say by how much to within about a quarter; a residue near 0.5 ps must be confirmed at
  reltol 1e-4.

A whole-circuit run still costs 12 to 17 CPU-minutes, and the locked rows need 36 of them besides 30
disturb samples, so CI stays several times over 200 CPU-minutes (pending row ci-time). Only a
cheaper circuit or bench at the same accuracy can close that.
