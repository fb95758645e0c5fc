# Simulator tolerances against run time

The plan asked for reltol=1e-5, vntol=1e-7, abstol=1e-15 and chgtol=1e-18. With those options the first whole-circuit run of detect_fast stopped at the first clock edge (10 ns) with "Timestep too small", naming an OTA node, and the first disturb run stopped in the same way at a control edge. With abstol=1e-12 the transient runs.

The second problem was run time. A 100 ns slice of detect_fast took 21,000 time points and about 290 s of CPU, so a whole read pair would have needed well over an hour. Three causes added up:
- the `tran` step of 20 ps also set the largest step to 20 ps, so we now give a 1 ns step;
- chgtol=1e-18 held the truncation error of every charge in the kit cells to 1 aC, so each clock edge took 300 to 500 points; chgtol=1e-16 halves the points in a disturb slice (3186 against 6000 per 100 ns);
- the co-simulation wrapper buffered each of its 26 outputs with a kit buf_2, three quarters of the cost of the logic. The IP's own phase drivers are now the first transistor stage.

We also drive the channels that are not under test through a lighter clock driver, size the IP's phase drivers to their loads (buf_1, and buf_2 for ISO), and give the reference strobe one pulse a cycle.

The tolerance still sets the run time, and the run time sets what CI can afford: zero_fast alone is 30 runs. The same zero_fast at tt without mismatch, before the channel model was made bottom-plate sampled, read as follows (`signoff sim ... zero_fast --corner tt --samples 0` with three option sets):

| reltol, chgtol | read at 0 ps (mV) | read at +2 ps (mV) | CPU, 8 runs sharing the machine |
|---|---|---|---|
| 1e-5, 1e-16 | -0.207 | 0.365 | about 20 min |
| 1e-5, 1e-15 | -0.272 | 0.281 | about 15 min |
| 1e-4, 1e-15 | -0.423 | 0.931 | about 7 min |

The reads move by up to 0.6 mV between the loosest and the tightest set, which is more than a picosecond of skew at the planned gain. CI runs at reltol=1e-4 vntol=1e-7 abstol=1e-12 chgtol=1e-15 so that it finishes, and the zero-skew and gain figures it prints carry this numerical error. The symmetric check (zero skew without mismatch under 0.05 ps) is not met at any of the three sets yet, because the circuit's own residue is larger still.
