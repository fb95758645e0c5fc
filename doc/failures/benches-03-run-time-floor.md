# Whole-circuit run time is set by the devices' body nodes

detect_fast at tt took 537 CPU-seconds with the Sparse solver (`signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0`, 2026-12-20), against an aim of 240. The run accepted 55,937 time points and rejected 18,729, and 72% of the analysis time went into loading the device equations. About 110 points fall in every 5 ns slot. Nearly all of them sit in the first nanosecond after the edge where one PHI_SH rises, the previous one falls and CLK_MAIN rises, with steps of about 7 ps over the first 300 ps. The falling edge of CLK_MAIN costs about ten points.

We saved every node of a 126 ns slice and ranked them by an estimate of their truncation error. The steps are limited by the internal body nodes of the kit transistors (the `#body`, `#dbody` and `#sbody` nodes of the BSIM4 substrate network), which the drain swing kicks at every clock edge. The worst are the bench's clock drivers for the idle channels, the inverter chain and bootstrap devices of each channel, and the sampling switches of the cells. As a measure of their weight, a 200 ns slice without the five channel loads took 23 CPU-seconds against 38 with them.

KLU gives the same figures as Sparse to four digits, and the decks now select it. Every other change we tried moved the reads by far more than the numerical noise, so none of them was kept. To find that noise we capped the step at 0.5 ns, which moves only the quiet stretches of the grid: the reads moved by up to 0.03 mV (6% of read_b) and the skews by under 0.001 ps. All rows are full detect_fast runs at tt without mismatch. The first ran through `signoff/skewdet.toml` and the others through development copies of the deck under their own configuration name. The machine was shared with other runs, and the same deck took from 286 to 436 CPU-seconds with KLU depending on the load. The first two rows ran while it was busy and the next two while it was lighter, so each pair compares well.

| change | CPU s | gain (mV/ps/cycle) | read_a_mv | read_b_mv | skew_a_ps | sign_ok |
|---|---|---|---|---|---|---|
| none, Sparse | 537 | 0.0917 | 1.002 | -0.477 | 2.027 | 1 |
| KLU | 436 | 0.0917 | 1.002 | -0.477 | 2.027 | 1 |
| none, Sparse, lighter load | 347 | 0.0917 | 1.002 | -0.477 | 2.027 | 1 |
| KLU, step capped at 0.5 ns | 286 | 0.0935 | 1.006 | -0.503 | 2.027 | 1 |
| KLU, xtrtol 14 in place of 7 | 340 | 0.0958 | 1.319 | -0.193 | 1.915 | 1 |
| KLU, `bypass=1` | 297 | 0.0401 | 1.474 | 0.825 | 2.042 | 0 |
| KLU, idle channels on one inverter each | 340 | 0.0375 | -0.161 | -0.760 | 2.003 | 0 |

The skew figures are read by linear interpolation between the saved points, so the coarser grid of xtrtol 14 moved them by about 0.1 ps. The single-inverter drivers also changed the tap figures (delta_fall_mv -37.81 against -38.23), because the cells of the idle channels see the sharper edges. Gear integration, a larger `itl4` and a digital clock for the sequencer were tried on 200 ns slices. Gear took a third more points. `itl4` changed nothing, so the rejected points come from truncation error rather than from Newton failures. A `d_osc` clock stopped at the first edge with a time reversal in the Icarus interface, because the co-simulation can't step back when the analog side rejects a step.

With KLU, detect_fast, zero_fast and detect_slow took 286, 290 and 706 CPU-seconds at tt (`signoff sim signoff/skewdet.toml BENCH --corner tt --samples 0`, lighter load), still above the aims of 240, 150 and 480. We found no further cut in the bench that leaves the figures where they were. The rest of the gap would have to come from looser truncation control, which should wait for the zero_fast comparison at reltol=1e-5, because the reads already carry numerical error of a few percent.
