# Integrator step at low supply and heat

The specification asks for the integrator step to settle to 0.1% within 80 ns in the fast setting,
extracted, at every corner. At 1.62 V and 125 C, a crossing of its supply and temperature ranges,
the OTA of commit e3bab5d missed it. With int_caps and the OTA drawn, int_step read 91.2 ns at
ss_125C_1v62 and 81.1 ns at tt_125C_1v62, against 61.7, 55.4 and 70.0 ns at the three locked
corners (`signoff sim signoff/int_caps.toml int_step --corner C --samples 0` on a copy of e3bab5d
with the configuration's two new corners, 2026-12-22).

Cause. In the transfer state the fast loop crossed over at 11.7 MHz at ss_125C_1v62
(xover_transfer_fast_mhz of `signoff sim benches/dev/crossings_drawn.toml ota_loop --corner
ss_125C_1v62 --samples 0` on the same copy). A single-pole loop needs ln(1000) time constants to
settle to 0.1%, 6.9 / (2 pi 11.7 MHz) = 94 ns, close to the 91.2 ns measured.

Why the benches passed. CI ran int_step at the three locked corners only, and the crossed-corner
runs had taken ff_125C_1v62 but neither ss_125C_1v62 nor tt_125C_1v62.

Fix. The bench first: `signoff/int_caps.toml` now runs int_step at ss_125C_1v62 and tt_125C_1v62
besides the locked corners, with the OTA drawn as well as int_caps (it took the OTA's schematic
before). On the copy of e3bab5d it reports the row missed at both. The circuit is the OTA of the
failure note on the phase margin in reset. Of its changes, the smaller Miller caps (7 x 7 um against
8 x 8) and the smaller input pair, whose gate capacitance on the summing nodes lowers the transfer's
feedback factor, shortened the step at tt on the schematic from 63.1 to 48.5 and 41.2 ns (the trial
table in that note). With that OTA and the fixed loads of the failure note on the output common mode
when hot, the transfer loop crosses over at 18.6 MHz at ss_125C_1v62 (ota_loop as above, on the
present circuit), and the step settles in 61.6 ns at ss_125C_1v62 and 58.9 ns at tt_125C_1v62
(`signoff run signoff/int_caps.toml`, 2026-12-22). The reset-state margins there are 71.4 / 67.2 and
69.3 / 66.1 deg, fast / slow (doc/attempts/crossings.md), and the fast current at tt stays under the
400 uA allowed (README). The cost is DC gain: 52.1 dB fast at ss_125C_1v62 against 59.5 dB before
(pending row ota-dc-gain).
