# Reads at the slow corner taken without the grid

Once the OTA worked at ss_n40C_1v62, detect_fast there still read the wrong sign: −1.81 mV at +2 ps and +1.28 mV at −2 ps, a gain of −0.194 mV/ps/cycle (`signoff sim signoff/skewdet.toml detect_fast --corner ss_n40C_1v62`, 2026-12-21). The taps' slopes at t_s were +82.7 and −21.5 mV/ns, so the common mode itself would have given a positive read.

The sampling edges at that corner cross mid-supply at 80.40 ns of the cycle, after the 2 ps grid, which then covered 80.0 to 80.3 ns. With the rising tap at 83 mV/ns, a sampling instant resolved by the solver's own steps to within a few picoseconds moves a cycle's charge by as much as the 2 ps skew. This is the 25% error of the failure note on the sampling-window grid, made larger by the steep slope.

The window now covers 80.05 to 80.55 ns, with its points on odd picoseconds, 1 ps off the 5 ps grid on which the bench's sources place their edges. The grid is written by `scripts/sampling_grid.py` into `benches/common/sampling_grid.spice`. The earlier attempt at a wider window (80.15 to 80.55 ns, points on even picoseconds) stopped a CI run of detect_fast at tt with "timestep too small" at the channel clock's and2 output, and its cause was not found (failure note on the grid window and the time step). With the new window the same bench gave:

| Corner | gain (mV/ps/cycle) | reads at +2 / −2 ps (mV) | residue_tone_ps | sum_cm_drift_mv |
|---|---|---|---|---|
| tt | 0.0973 | +0.672 / −0.839 | 0.20 | 18.8 |
| ss_n40C_1v62 | 0.0684 | +0.267 / −0.944 | 1.22 | 25.1 |

(`signoff sim signoff/skewdet.toml detect_fast --corner C --samples 0` on a copy of the project with the new window and the int_caps schematic, 2026-12-21.) The tt gain is the same as with the old window to 0.1%. Since the cause of the earlier stop is still unknown, every whole-circuit bench was run at every corner with the new window before it went into CI; the runs are listed in the review table.
