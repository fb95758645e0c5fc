# inj_net: ramp delay over the corners

With INJ reaching the IP's pins 2.5 ns before PHI_SH falls, as the timing table gives, the fast gain
at ss_n40C_1v62 was 0.194 mV/ps/cycle against 0.0894 at tt, 2.17 times typical, and 0.116 at
ff_n40C_1v98 (`signoff sim signoff/skewdet.toml detect_fast --corner C --samples 0` and the same run
of `benches/dev/whole.toml` at ff_n40C_1v98, with the corrected bench and the old driver,
2026-12-21).

The delay from INJ to the ramp inside the IP (its input buffer, R_DLY C_DLY into an inverter, the
gate chain and the current-starved switch) grows with slow transistors and with high resistors and
caps. In `benches/dev/inj_ramp.sp` with the old driver (start taken from its waveforms with the 2 mV
criterion that the deck now prints), the tap's ramp started 1.13 and 1.28 ns before t_s at tt
(rising and falling), but only 0.23 and 0.71 ns before it at ss_n40C_1v62 and 0.67 ns at
ss_125C_1v62. Every ramp begins with a step of about 25 mV, the driver's current through C_CP into
the 50 Ω source, so at ss_n40C_1v62 t_s fell on that step, where the rising tap moved at 106 mV/ns
instead of about 30. There the gain is a steep function of the exact timing.

The benches had hidden this. The whole-circuit harness passed PHI_SH and PHI_REF through an and2 and
a clock driver, but INJ through the and2 alone, so INJ reached the pins one clock driver's delay
early, which put t_s just past the step at ss_n40C_1v62.

We first gave INJ the same and2 and clock driver in `benches/common/harness.spice` and in
`benches/common/front_end.spice`, so that every whole-circuit and injection bench shows the fault.
The fix is a shorter R_DLY, 8.5 kΩ in place of 22 kΩ. The RC and the inverter that reads its slow
edge were the part of the delay that moved most with the corner. With the old driver the ramp
started about 0.5 ns later at ss_n40C_1v62 with high passives than with low ones, and about 0.4 ns
later at ff_125C_1v98. On copies of the netlist with R_DLY changed, at 11 kΩ the rising ramp at
ss_n40C_1v62 still started only 0.86 ns before t_s, and at 5.5 kΩ the falling ramp at ff_n40C_1v98
started 1.99 ns before it, which leaves t_s within about 1 ns of where that corner's shorter ramp
bends over, so 8.5 kΩ sits between the two. The dump window before each steer shrinks with the
delay, but PU still reaches its driving level (1.11 V) before the switch-over at tt with 5.5 kΩ.

With 8.5 kΩ the ramp starts 1.02 to 1.93 ns before t_s at the locked corners and every crossing of
supply, temperature and passives (doc/attempts/crossings.md), and the tap's slope 0.2 to 0.3 ns
before t_s is 25.7 to 37.7 mV/ns. The fast gains are 0.0937, 0.0656 and 0.0983 mV/ps/cycle at tt,
ss_n40C_1v62 and ff_125C_1v98 and 0.1088 at ff_n40C_1v98, and the slow gain at ss_n40C_1v62 is
0.0635 (single runs of detect_fast and detect_slow as above, 2026-12-21). With INJ moved 0.3 ns
early and late the fast gain changes by −6.9% and −3.9% at ss_n40C_1v62 and by −10.4% and +2.0% at
ff_125C_1v98 (`signoff sim benches/dev/whole.toml inj_early_fast` and `inj_late_fast`, reltol 3e-4).
At tt the same runs gave +17.7% and −3.0% with the tap's slope at t_s unchanged, but at reltol 1e-4
the early case reads 0.0949 against 0.0935 (+1.5%, `benches/dev/whole_tight.toml`), so the +17.7%
was the solver's error in the reads (pending row inj-sweep).

The cost of the shorter delay is the level match at tt. The ramp's midpoint now comes 0.15 to 0.24
ns before t_s there, and the tap sits +30.0 and +9.7 mV from its mean at rising and falling t_s,
against +15.3 and +22.7 mV with the old driver (pending row delta).
