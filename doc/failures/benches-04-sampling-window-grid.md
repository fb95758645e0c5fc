# Reads at the sign-off tolerances depended on the time grid at the sampling edges

The tolerance check of the review table ran detect_fast at tt without mismatch with four option sets
(`signoff sim benches/dev/tight.toml detect_fast`, `tol_a.toml` and `tol_b.toml`, 2026-12-20). The
zero-skew read was robust, but the reads at +-2 ps were not:

| reltol, chgtol | gain (mV/ps/cycle) | read at +2 ps (mV) | read at -2 ps (mV) | CPU minutes |
|---|---|---|---|---|
| 1e-4, 1e-15 (sign-off) | 0.0756 | 0.615 | -0.609 | 5.6 |
| 1e-4, 1e-16 | 0.150 | 1.082 | -1.315 | 14.5 |
| 1e-5, 1e-15 | 0.0958 | 0.784 | -0.748 | 19.4 |
| 1e-5, 1e-16 | 0.1015 | 0.801 | -0.817 | 18.4 |
| 1e-4, 1e-15 with the 2 ps grid | 0.0959 | 0.759 | -0.768 | 10.7 |

The same +2 ps read came to 0.615 mV in detect_fast and 0.81 mV in a deck whose only difference was a
second reference train with edges a few ps away, so the cause was where the solver put its steps
around the two sampling edges, which are 2 ps apart and take about 50 ps each. The signal is a few aC
a cycle against tens of fC of switch charge, so a step in the wrong place moves it.

The harness now adds a voltage source whose piecewise-linear corners fall every 2 ps over 300 ps
around each sampling edge, once a fast cycle. Every run then steps through the sampling window on the
same grid, and the reads at the sign-off tolerances agree with reltol 1e-5 within 5%.

The CPU minutes in the table were taken with different numbers of runs sharing the machine, and the
load alone moves a run's CPU time by a factor of 1.6, so the table does not show what the grid
costs. Counted on a 170 ns slice of detect_fast (`signoff sim benches/dev/cpu.toml profile_fast`,
2026-12-20), the grid adds 15% more accepted time points and 8.8% more Newton iterations. The window
runs from 80.0 to 80.3 ns of every fast cycle, and at tt the sampling edges cross mid-supply at about
80.28 ns, so the slower corners' edges may fall after it; that is not checked yet.
