# OTA phase margin in reset

While RST is high, MR1 and MR2 short each Cf and the OTA is a unity-gain buffer through the
choppers and the reset switches, for the whole reset cycle and into the warm-up of every frame.
ota_loop held RST low in every copy, so it judged only the transfer and the hold. With the reset
copies added (RST high, both speeds, both CHOP states, the transfer cap between REP and REF), the
OTA as drawn until then gave pm_fast_deg 30.0 at tt, with the reset loop crossing over at 94.9 MHz,
and 36.2 deg in the slow setting (`signoff sim signoff/ota.toml ota_loop --corner tt --samples 0`,
2026-12-22, int_caps from its schematic), against 79 to 85 deg for the transfer and the hold.
On the schematic the fast reset margin was 26.7 to 34.9 deg over the six corners of the trials
below.

Cause. The Miller compensation was sized for the transfer, whose feedback factor is about 0.15.
Reset raises it to about 1, so the loop crosses over six times higher, near the second pole (the
20/1 um drivers' gate capacitance on FP and FN, the 40/1 um loads' drains on the outputs) and the
pole of the 30/1 um input pair's gate capacitance behind the reset and chopper switches.

## Trials on the schematic

We ran a reduced copy of ota_loop (CHOP 0 only) and int_step on netlist copies of the schematic OTA
and int_caps at tt, ss_n40C_1v62, ff_125C_1v98, ss_125C_1v62, tt_125C_1v62 and ff_n40C_1v98, or at
three of them (2026-12-22). The reset margin in the fast setting at tt, then at the worst corner
run, and the step at tt:

| OTA | reset margin (deg) | step (ns) |
|---|---|---|
| as drawn before | 31.5, 26.7 | 54.4 |
| nulling resistor 0.35 x 8 um in place of 0.35 x 2 | 43.0, 37.2 | |
| and drivers 15/0.5, loads 7.5/0.5 and 22.5/0.5 um | 70.9, 67.1 | 63.1 |
| and Miller caps 7 x 7 um | 59.7, 54.9 | 48.5 |
| and input pair 18/0.6 um | 75.9, 72.4 | 41.2 |
| input pair 15/0.5 um instead | 79.3, 76.3 | 40.2 |

The shorter drivers and loads move the second pole up; their larger current (85 uA a side fast
and 22 uA slow at tt, from 37.5 and 9.7) raises it further. The longer nulling resistor puts a
left-half-plane zero near the reset crossover. Those alone slowed the transfer's step, because the
zero flattens the loop gain below crossover, so the Miller caps went from 8 x 8 to 7 x 7 um. The
shorter input pair cuts the gate capacitance that the switches drive. The 15/0.5 um pair gave
more margin, but its step at ss_125C_1v62 overshot by 0.12% and came back with a slow tail
(73.7 ns), which we did not trace; its DC gain there was 45.8 dB. The pair is therefore 18/0.6 um.

## Drawn

With both cells drawn, the crossings showed what the schematic had hidden. At ss_n40C_1v62_rclow
(slow transistors, cold, low supply, low resistors and caps) the reset margin was 57.2 deg fast and
58.7 slow, against 67.5 and 64.7 on the schematic (`signoff sim` of a copy of
`benches/dev/crossings.toml` with the two cells' layout tables). Extraction took 8 to 13 deg. On
the extracted OTA at tt, removing the wiring caps on FP and FN alone gave back 7 deg, those on
OUTP and OUTN 2 deg. Three changes followed:

- MR1 and MR2 from 1 to 3 um, with their half-size dummies MD1 and MD2 from 0.5 to 1.5 um, for
  less resistance in the reset loop where the switches are weakest (+4.4 deg fast at
  ss_n40C_1v62_rclow on the schematic). Widening the input choppers as well added about 2 deg on
  the first OTA, but their charge mismatch is a suspect of the zero-skew residue (review row F8),
  so they stay at 1 um.
- In `layout/ota.tcl` the input pair is drawn as two fingers of 9 um instead of six of 3 um, so
  each drain reaches FP or FN in one drop, and FP and FN take the nulling resistor's upper head,
  whose riser is the shorter. The wiring on FP fell from 24.4 to 19.9 fF.
- The nulling resistor from 0.35 x 8 to 0.35 x 7 um. Its best length depends on the resistor
  corner: on the schematic with the wide reset switches, the fast reset margin at ss_n40C_1v98 and
  at ss_n40C_1v62_rclow was 80.5 / 68.8 deg at 6 um, 77.5 / 70.7 at 7, 71.9 / 71.9 at 8 and
  65.5 / 71.9 at 9. At 8 um the drawn ss_n40C_1v98 read 59.0 deg.

The drawn figures of the final circuit are in the README and in the crossed-corner record.

Costs: the OTA's DC gain on the schematic falls from 62 to 71 dB to 48 to 60 dB over the six corners
(the shorter pair and drivers have less output resistance), and the OTA draws about 95 uA more in
the fast setting and 24 uA more in the slow one. The wider reset switches move the integrator's
output after the release little: in int_step of signoff/int_caps.toml at tt, X settles at -2.60 mV
(the bench's offset is 2 mV) and comes within 0.1 mV of that level 11.2 ns after RST falls, against
-2.54 mV and 10.2 ns with the 1 um switches (the same run on a copy of the circuit before that
change). The reset-state margin with both cells drawn is lowest at ss_n40C_1v62_rclow, 61.6 deg fast
and 60.7 slow.
