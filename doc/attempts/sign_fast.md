# sign_fast and the fast detection gain

Each attempt ran `signoff sim CONFIG detect_fast --corner tt` on the schematic without mismatch, with reads at about +2 ps and -2 ps.

| Date | Design | Options (reltol, chgtol) | Read at +2 ps (mV) | Read at -2 ps (mV) | gain | sign_ok |
|---|---|---|---|---|---|---|
| 2026-12-19 | first cut, 40 um ISO | 1e-4, 1e-15 | 42.0 | 43.3 | -0.080 | 0 |
| 2026-12-19 | ISO at 10 um, half-size dummies on the sampling switch, ISO and XFR | 1e-4, 1e-15 | -1.76 | 0.77 | -0.159 | 0 |
| 2026-12-19 | same | 1e-5, 1e-15 | -0.41 | 1.07 | -0.094 | 0 |
| 2026-12-19 | bench channel sampled on its bottom plate | 1e-4, 1e-15 | 5.74 | 3.24 | 0.158 | 0 |
| 2026-12-20 | second revision: cells on common-mode taps, POL following the injection, chopped OTA, read X(4) - X(0) | 1e-4, 1e-15 | 0.741 | -0.435 | 0.073 | 1 |
| 2026-12-20 | sampling-switch dummy cut to 3 um, plates started at VCM_B | 1e-4, 1e-15 | 0.208 | 0.586 | -0.023 | 0 |
| 2026-12-20 | local sampling reference in every cell, no J-bus tracking, RC-delayed injection driver | 1e-4, 1e-15 | 2.679 | 0.867 | 0.112 | 0 |
| 2026-12-20 | track-switch gate passed by EN, W held while ISO is open, no sampling-switch dummy | 1e-4, 1e-15 | 1.381 | 0.172 | 0.075 | 0 |
| 2026-12-20 | CHOP in step with POL | 1e-4, 1e-15 | 0.615 | -0.609 | 0.0756 | 1 |

The first attempt lost the summing-node common mode, the second and third saw the channel switch's kick cancel the ramp at t_s, and the fourth leaves an offset of several mV that differs between the two read frames of a run. The rows of 2026-12-20 are the second revision; their causes are in the failure notes on the sampling-switch dummy, on shared references and on the chop phase. The last meets the row at tt. The row stays open until it is run at ss_n40C_1v62 and ff_125C_1v98.

With the J bus tracking CMT_F, the 20 pF local references and the 129 mV ramp, the clean-clone CI run of commit 1cdd98b (2026-12-20) read +0.785 and -0.769 mV at tt (gain 0.0976), +0.917 and -0.784 mV at ff_125C_1v98 and -1.23 and +3.73 mV at ss_n40C_1v62, where the fast OTA copy has no input headroom. The row stays open for the slow corner.
