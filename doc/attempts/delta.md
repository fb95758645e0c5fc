# delta, the tap's offset at t_s

delta is the replica tap's level at t_s, extrapolated along its slope from the 0.5 ns before, less its
mean over t_s ± one cycle (`tap_record` in `scripts/read_figures.py`). It is printed for rising and
falling cycles by detect_fast and detect_slow, and the plan asks for at most 2.5 mV in both speeds.
Each attempt below ran `signoff sim signoff/skewdet.toml detect_fast --corner tt --samples 0` on the
schematic without mismatch.

| Date | Design | delta rise (mV) | delta fall (mV) | slope rise / fall (mV/ns) | gain | tap_step_uv |
|---|---|---|---|---|---|---|
| 2026-12-20 | RC-delayed driver, C_S 1.25 pF, C_INJ 8 pF, R_DLY 33 kΩ (clean-clone sign-off run) | +22.7 | +13.2 | +32.6 / −29.0 | 0.0959 | 50.2 |
| 2026-12-20 | same design, run again on the same commit | +22.74 | +13.21 | +32.63 / −29.00 | 0.0959 | 50.2 |
| 2026-12-20 | C_S 1.75 pF, C_INJ 12 pF, R_B 336 kΩ, R_DLY 18 kΩ | +22.87 | +14.56 | +32.48 / −29.50 | 0.0976 | 46.2 |
| 2026-12-20 | as above with R_DLY 22 kΩ, both ramps about 0.13 ns later | +18.83 | +18.17 | +32.60 / −29.58 | 0.0961 | 46.2 |
| 2026-12-20 | with the J bus tracking CMT_F, 20 pF local references and the summing-node refresh | +19.63 | +18.99 | +32.89 / −28.57 | 0.0978 | 83.7 |
| 2026-12-20 | trial, not kept: a full-size dummy on the complement of EN beside each tap-side track switch, copies on CMT_F | +8.40 | +8.33 | +33.58 / −23.52 | 0.0899, sign_ok 0 | 45.0 |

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
signoff/skewdet.toml disturb --corner tt --samples 0` gave 0.7245 mV with R_DLY at 18 kΩ and
0.706 mV at 22 kΩ (2026-12-20) against 0.545 mV before, with the specification's limit at 0.4 mV.

## The longer ramp

With C_S 1.75 pF and C_INJ 12 pF the idle plateaus of the replica tap are 386.5 and 515.3 mV, a
swing of 129 mV. The rising ramp starts 1.5 ns and the falling one 1.6 ns before t_s, and both run
linear from about t_s − 1.25 ns to t_s + 2.5 ns, so t_s has more than 1 ns of linear ramp on both
sides. delta did not move, because the cells' bumps grew with the swing: +28.0 mV on the low plateau
and +20.2 mV on the high one, 7.8 mV apart. The levels at t_s were 478.0 and 469.7 mV, so the
alternating part was 4.2 mV and the common part 18.7 mV.

To bring the two levels together, R_DLY went from 18 to 22 kΩ, which moves both ramps about 0.13 ns
later. The levels at t_s were then 474.0 and 473.3 mV, an alternating part of 0.33 mV, and the common
part stayed at 18.5 mV. The rising ramp now starts 1.35 ns and the falling one 1.45 ns before t_s.
The slope is within about +15% and −11% of its value at t_s from t_s − 1 ns to t_s + 1 ns, leaving
out the cells' own kick in the first 0.5 ns after t_s.

## What is left

The common part, about 18.7 mV, is the charge of the cells' track switches and is outside the
injection network. Four tap-side switches (16 µm each on EN) raise both taps by 13 to 14 mV, about
25 fC a switch against the taps' capacitance, and the clock-gated switches add 8 to 13 mV more. An
equal dummy on each tap driven by the complement of EN, and a half-size dummy on the mid node MP and
MN driven by the clock's complement, would cancel most of it. Smaller tap-side switches would shrink
it in proportion but lengthen the tracking lag, which is already above its budget. With those
dummies the level dependence of the charge, which now makes 3.9 mV of the alternating part, would
shrink with it.

## Tap settling

tap_step_uv was 50.2 µV before and 46.2 µV with the longer ramp, against 10 µV. Starting the taps at
VCM_B does not remove it, because the taps' settled mean is not VCM_B. With the cells running, the
two-cycle mean of the replica tap is 455.3 mV within the first cycle of injection, about 5 mV above
VCM_B, mostly from the cells' bumps, and it then falls by 0.03 to 0.07 mV a cycle pair with a rate
that changes over the read frames. In the front end alone with the cells tracking (`signoff sim
benches/dev/inj.toml inj_fast --corner tt --samples 0`, 2026-12-20) the tap's mean falls by
0.42 mV/µs and the common mode of VINP and VINN, 3.8 mV above VCM_IN, by 0.16 mV/µs, so part of the
drift is the input network's 30 µs settling. The settled levels depend on the cells' net charge and
on the cycle, which is four times longer in the slow setting, so one set of initial conditions cannot
serve both speeds. No initial condition for the taps or the input network was tried. The cells'
dummies above would also remove most of the offset that the taps have to settle out.

## INJ sweep

`signoff sim benches/dev/review.toml inj_early_fast --corner tt --samples 0` (INJ 0.3 ns earlier
against t_s, 2026-12-20, run with R_DLY at 18 kΩ) gave a gain of 0.1000 mV/ps/cycle against 0.0976
for the same design at nominal timing, 2.5% apart, with delta at +32.1 and +5.5 mV. Before the longer
ramp the same sweep gave 0.148 against 0.0756.

`inj_late_fast` (INJ 0.3 ns later, run with R_DLY at 22 kΩ) gave 0.0916 against 0.0961 at nominal
timing, 4.7% lower, with delta at +9.5 and +27.3 mV (0.089 against 0.0756 before the longer ramp).
The early case was not run again at 22 kΩ, nor the slow cases.

## Tap-side dummies

The last row tried the cells' side of the common part. Each cell got a 16 µm NMOS with drain and
source on the tap and its gate on the complement of EN beside each tap-side track switch, and CMT_F
got copies of the three idle replicas' dummies with their channels on. delta fell to +8.4 and
+8.3 mV, but the read at -2 ps came out at +0.95 mV against +2.39 mV at +2 ps (sign_ok 0, 4.6 ps of
offset), and the two taps' slopes at t_s differed by 9.1% against 0.5% before. The dummies were not
kept. Why the slopes parted has not been found; the dummies turn on and off 15 ns before and 10 ns
after t_s, not at it, so the likelier cause is a load that differs between the taps during the ramp.
