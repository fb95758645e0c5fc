# A grid window that moved onto a clock edge stopped the transient

The 2 ps sampling-window grid covers 80.0 to 80.3 ns of every fast cycle. PHI_CH crosses mid-supply
at 80.28 ns at tt, 80.23 ns at ff_125C_1v98 and 80.40 ns at ss_n40C_1v62 (`signoff sim
benches/dev/cpu.toml profile_fast --corner C --samples 0`, 2026-12-20), so at the slow corner the
sampling edges fall after the grid. We lengthened the window to 80.15 to 80.55 ns. A short run at tt
stepped through the new window as planned, but in the CI run detect_fast at tt stopped at 560.34 ns
with "timestep too small" at the output of the channel clock's and2 gate, whose falling edge lies
inside the window, and printed no figure.

The window went back to 80.0 to 80.3 ns, which has run at all three corners. The ss reads are taken
without the grid, and the pending list says so. Why the solver failed at that forced point has not
been found. A window that reaches the slow corner's edges needs that cause found first, and a run of
every whole-circuit bench at every corner before it goes into CI.
