# sign_fast and the fast detection gain

Each attempt ran `signoff sim CONFIG detect_fast --corner tt` on the schematic without mismatch, with reads at about +2 ps and -2 ps.

| Date | Design | Options (reltol, chgtol) | Read at +2 ps (mV) | Read at -2 ps (mV) | gain | sign_ok |
|---|---|---|---|---|---|---|
| 2026-12-19 | first cut, 40 um ISO | 1e-4, 1e-15 | 42.0 | 43.3 | -0.080 | 0 |
| 2026-12-19 | ISO at 10 um, half-size dummies on the sampling switch, ISO and XFR | 1e-4, 1e-15 | -1.76 | 0.77 | -0.159 | 0 |
| 2026-12-19 | same | 1e-5, 1e-15 | -0.41 | 1.07 | -0.094 | 0 |
| 2026-12-19 | bench channel sampled on its bottom plate | 1e-4, 1e-15 | 5.74 | 3.24 | 0.158 | 0 |

The first attempt lost the summing-node common mode, the second and third saw the channel switch's kick cancel the ramp at t_s, and the fourth leaves an offset of several mV that differs between the two read frames of a run. The row stays open.
