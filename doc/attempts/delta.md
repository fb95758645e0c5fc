# delta, the tap's offset at t_s

delta is the replica tap's level at t_s, extrapolated along its slope from the 0.5 ns before, less its
mean over t_s ± one cycle (`tap_record` in `scripts/read_figures.py`). It is printed for rising and
falling cycles by detect_fast and detect_slow, and the plan asks for at most 2.5 mV in both speeds.
Each attempt below ran `signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0` on the
schematic without mismatch.

| Date | Design | delta rise (mV) | delta fall (mV) | slope rise / fall (mV/ns) | gain | tap_step_uv |
|---|---|---|---|---|---|---|
| 2026-12-20 | RC-delayed driver, C_S 1.25 pF, C_INJ 8 pF, R_DLY 33 kΩ (clean-clone sign-off run) | +22.7 | +13.2 | +32.6 / −29.0 | 0.0959 | 50.2 |
| 2026-12-21 | same design, run again in this worktree | +22.74 | +13.21 | +32.63 / −29.00 | 0.0959 | 50.2 |
| 2026-12-21 | C_S 1.75 pF, C_INJ 12 pF, R_B 336 kΩ, R_DLY 18 kΩ | A1_RISE | A1_FALL | A1_SLOPES | A1_GAIN | A1_STEP |

## Where delta comes from

We split delta into the part common to both directions, (rise + fall)/2, and the part that
alternates, (rise − fall)/2. Only the alternating part is a difference between the levels at which
the cells sample on rising and falling cycles, because both cycles share one two-cycle mean. A common
part is the same every cycle and cancels with POL like every other fixed-sign charge.

The waveform of the replica tap in the second run (2.16 µs transient, read at 0.88 and 1.04 µs)
shows where each part comes from.

| Tap level (mV) | Rising cycle | Falling cycle |
|---|---|---|
| plateau with the cells idle | 405.2 | 496.9 |
| after EN rises (t_s − 15 ns) | 419.2 (+14.0) | 509.9 (+13.0) |
| after PHI_SH and PHI_REF rise (t_s − 5 ns) | 432.0 (+12.8) | 518.4 (+8.5) |
| at t_s (extrapolated) | 478.0 | 468.5 |
| after EN falls (t_s + 10 ns) | 500.3 | 406.4 |

The tap-side track switches (16 µm on EN) and the clock-gated track switches (16 µm on the cell's
clock) draw their channel charge from the taps when they turn on, so the taps stand 27 mV (rising)
and 21.5 mV (falling) above their idle plateau when the cells sample. The charge follows the
switches' overdrive, which is 91 mV smaller on the high plateau, hence the 5.3 mV between the two.
The bumps last 25 ns of a 160 ns cycle, so they raise the two-cycle mean by only about 2.5 mV.
With the cells idle (`signoff sim benches/dev/inj.toml inj_ramp --corner tt --samples 0`, same day)
delta is +3.3 and −7.6 mV.

On the rising cycle t_s sat 46 mV above the start of the ramp, half of its 92 mV, and on the
falling cycle 50 mV below it. The 4 mV between the two and the 5.3 mV of the bumps make the
alternating part (4.75 mV). The common part (18 mV) is the cells' charge, which no timing of the
ramp can remove: moving the ramp moves the two directions in opposite senses.

## The ramp window

The ramp at the taps begins with a step of about 22 mV, because the ramp's current flows through
C_CP into the 50 Ω source (25 Ω for the common mode), and ends with the same step down. A ramp of
slope S and amplitude A therefore takes A/S in all, and the levels at t_s on rising and falling
cycles agree only when the linear time before t_s on both ramps adds up to A/S − 2 × 22 mV/S minus
the bumps' difference over S. With A = 92 mV that is 1.4 ns, so t_s can have only about 0.7 ns of
linear ramp before it in each direction, not 1 ns. For 1.2 ns in each direction the ramp needs about
125 mV at the taps, which is what the second design aims at: C_S and C_INJ are raised so that the
same 1.3 mA and the same swing of D give a 1.37 times longer ramp at the same slope, R_B is scaled to
keep R_B C_INJ at 1.67 times R_CM C_S, and R_DLY is cut so that the ramps start about 1.3 ns before t_s.

## Cost

The larger step raises the disturbance of the held samples in proportion: `signoff sim
signoff/skewdet.toml disturb --corner tt --samples 0` gave 0.7245 mV with the second design
(2026-12-21) against 0.545 mV before, with the specification's limit at 0.4 mV.
