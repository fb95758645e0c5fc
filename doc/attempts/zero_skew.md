# zero_skew

Each attempt ran `signoff sim CONFIG zero_fast --corner tt --samples 0` (no mismatch), reads at 0 ps and +2 ps with the 21.875 MHz tone.

| Date | Design | Options (reltol, chgtol) | Read at 0 ps (mV) | Read at +2 ps (mV) | residue_ps |
|---|---|---|---|---|---|
| 2026-12-19 | first cut, 40 um ISO | 1e-4, 1e-15 | 42.9 | 40.5 | 36.2 |
| 2026-12-19 | ISO at 10 um with dummies | 1e-5, 1e-16 | -0.207 | 0.365 | 0.65 |
| 2026-12-19 | same | 1e-5, 1e-15 | -0.272 | 0.281 | 0.92 |
| 2026-12-19 | bench channel sampled on its bottom plate | 1e-4, 1e-15 | 3.01 | 5.71 | 2.23 |

The limit is 0.5 ps with ten mismatch samples at each corner. The row stays open.
