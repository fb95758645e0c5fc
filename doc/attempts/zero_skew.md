# zero_skew

Each attempt ran `signoff sim CONFIG zero_fast --corner tt --samples 0` (no mismatch), reads at 0 ps and +2 ps with the 21.875 MHz tone.

| Date | Design | Options (reltol, chgtol) | Read at 0 ps (mV) | Read at +2 ps (mV) | residue_ps |
|---|---|---|---|---|---|
| 2026-12-19 | first cut, 40 um ISO | 1e-4, 1e-15 | 42.9 | 40.5 | 36.2 |
| 2026-12-19 | ISO at 10 um with dummies | 1e-5, 1e-16 | -0.207 | 0.365 | 0.65 |
| 2026-12-19 | same | 1e-5, 1e-15 | -0.272 | 0.281 | 0.92 |
| 2026-12-19 | bench channel sampled on its bottom plate | 1e-4, 1e-15 | 3.01 | 5.71 | 2.23 |
| 2026-12-20 | second revision, sampling-switch dummy 3 um | 1e-4, 1e-15 | 0.508 | 0.466 | 25.2 |
| 2026-12-20 | local sampling reference in every cell, no J-bus tracking, RC-delayed injection driver | 1e-4, 1e-15 | 1.878 | 2.999 | 3.46 |
| 2026-12-20 | track-switch gate passed by EN, W held while ISO is open, no sampling-switch dummy | 1e-4, 1e-15 | 0.772 | 1.560 | 2.04 |
| 2026-12-20 | CHOP in step with POL | 1e-4, 1e-15 | -0.0007 | 0.794 | 0.007 |

The limit is 0.5 ps with ten mismatch samples at each corner. The last row meets it at tt without mismatch; the mismatch samples and the other corners have not been run on the second revision, so the row stays open.

Under mismatch (the clean-clone CI runs, `signoff run signoff/skewdet.toml`, ten fixed-seed samples a corner):

| Date | Design | tt samples (ps) | ss_n40C_1v62 samples (ps) | ff_125C_1v98 samples (ps) |
|---|---|---|---|---|
| 2026-12-20 | CHOP in step with POL (commit f166e2c) | 0.77 to 16 | up to 44 | up to 23 |
| 2026-12-20 | J bus tracking CMT_F, 20 pF local references, idle clock load, 129 mV ramp (commit 1cdd98b) | 0.021 to 23.7 | 0.48 to 54.6 (nine samples; the run was stopped) | not reached |
| 2026-12-21 | low-threshold OTA pair, grid window 80.05 to 80.55 ns, int_caps drawn (commit 58457a3) | 1.29 to 49.2 | 0.569 to 47.8 | 0.747 to 48.7 |

The mismatch terms that the review tables list (rows C and E) have not been mended yet, so the row stays open.

## Which block's mismatch makes the residue

The kit draws every device's mismatch from `AGAUSS` scaled by the parameter `mismatch_factor`. A
`.param mismatch_factor=0` inside one subcircuit zeroes the draws of every device below it while the
draws themselves, and so every other device's value, stay the same (a four-transistor deck checked
that the threshold voltages of the other devices did not move). We ran the first two tt samples of
zero_fast (seeds 1 and 2, `signoff sim signoff/skewdet.toml zero_fast --corner tt --samples 2` on
copies of the project with the OTA's schematic, int_caps drawn and the sign-off options, 2026-12-21)
with the mismatch of one part switched off at a time.

| Mismatch switched off in | sample 1 (ps) | sample 2 (ps) |
|---|---|---|
| nothing | 21.5 | 1.36 |
| the OTA | 23.3 | 1.04 |
| sw_array | 20.9 | 1.19 |
| inj_net | 19.7 | 1.14 |
| the bench's channels and clock drivers | 26.4 | 3.28 |
| the whole IP (everything inside skewdet) | 0.40 | 0.57 |

With the IP free of mismatch the two residues are 0.40 and 0.57 ps, so nearly all of the residue
comes from mismatch inside the IP, but from none of the OTA, sw_array and inj_net on its own. What
is left inside skewdet is int_caps (its polarity switches, choppers and reset switches), the bias
cell and the 26 kit phase buffers. POL and CHOP toggle together every cycle, so a mismatch in the
charge of the polarity switches or the choppers keeps its sign from cycle to cycle and adds up like
the signal; that is the first suspect. The next runs switch the mismatch on in one of those three
alone.
