# Crossed corners

The locked corners pair slow transistors with cold, low supply and high resistors and caps, and
fast transistors with hot, high supply and low resistors and caps. We ran each block's shortest
bench once at four other combinations that the specification's ranges allow, outside CI, through
`benches/dev/crossings.toml`; the OTA's and the integrator's benches also at ss_125C_1v62,
tt_125C_1v62, ss_125C_1v98 and ff_n40C_1v98, start-up and the OTA's DC levels at every crossing of
supply and temperature, and the injection network's bench at every crossing as well (last section):

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and caps |
|---|---|---|---|---|
| ss_n40C_1v98 | ss | 1.98 | −40 | high |
| ff_125C_1v62 | ff | 1.62 | 125 | low |
| ss_n40C_1v62_rclow | ss | 1.62 | −40 | low |
| ff_125C_1v98_rchigh | ff | 1.98 | 125 | high |

Each run is `signoff sim benches/dev/crossings.toml BENCH --corner C --samples 0` of 2026-12-21,
at reltol 1e-4, except those of the OTA section, which are of 2026-12-22 with the OTA and int_caps
drawn (`benches/dev/crossings_drawn.toml`); the locked corners of the same configuration give the comparison. The blocks and their benches are the OTA (ota_loop), int_caps with the OTA
(int_step), the bias cell (startup), sw_array (`benches/dev/sw_timing.sp`) and inj_net
(`benches/dev/inj_ramp.sp`). The sequencer has no corner.

## What failed

Four cases failed, and all were mended. With the OTA's new low-threshold input pair, startup at
ss_n40C_1v62_rclow stopped (ngspice exit code 1): the fast OTA latched with both outputs at
1.03 V, since its pfet_01v8 input-range clamps no longer turned on before the pair turned off
at −40 C. The clamps now use the pair's device type and body, and the same run starts in
0.59 us (failure note on the input pair at the slow corner). That run stays a development run:
a crossed corner added to signoff/skewdet.toml would also run every locked row that names no
corner there, among them sign_fast with a whole-circuit transient, so the case is kept in this
configuration and in the review table (row F2).

The integrator step at 1.62 V and 125 C, first run on commit e3bab5d with int_caps and the OTA
drawn, settled in 91.2 ns at ss_125C_1v62 and 81.1 ns at tt_125C_1v62, against 80. The OTA of the
failure note on the phase margin in reset mended it (failure note on the step at low supply and
heat, review row F12).

Start-up at ss_125C_1v62 and ss_125C_1v98 stopped on commit 71fbd25 at a wrong operating point: in
reset the fast OTA's output common mode sat 135 and 130 mV under VOCM, where the CMFB had run out of
range. The fast fixed loads were widened (failure note on the output common mode when hot, review
row F13). These three crossings are now corners of `signoff/int_caps.toml`, so CI judges the
integrator step and start-up there.

Once ota_loop held the reset state, two slow, cold crossings missed 60 deg with the OTA and int_caps
drawn, on intermediate circuits: ss_n40C_1v62_rclow read 57.2 deg fast and 58.7 slow, and
ss_n40C_1v98 59.0 deg fast. The reset switches, the OTA's wiring on FP and FN and the nulling
resistor were changed for them (failure note on the phase margin in reset, review row F11); the
table below is of the final circuit.

## OTA, integrator and bias

With the OTA and int_caps drawn: `signoff sim benches/dev/crossings_drawn.toml BENCH --corner C
--samples 0`, 2026-12-22, on the present circuit (the fixed loads of the failure note on the output
common mode when hot). The margins include the reset state. Limits: margins at least 60 deg,
settle_ns at most 80, startup at most 2 us.

| Corner | PM fast / slow (deg) | CM PM fast / slow (deg) | DC gain fast (dB) | settle_ns | startup (us) |
|---|---|---|---|---|---|
| ss_n40C_1v98 | 66.7 / 71.0 | 77.7 / 83.6 | 60.8 | 41.7 | 1.25 |
| ff_125C_1v62 | 67.0 / 65.9 | 70.6 / 79.4 | 46.4 | 58.4 | 0.73 |
| ss_n40C_1v62_rclow | 62.0 / 60.6 | 65.4 / 77.4 | 59.5 | 36.7 | 0.59 |
| ff_125C_1v98_rchigh | 78.1 / 74.1 | 77.6 / 81.5 | 54.9 | 64.8 | 1.51 |
| ss_125C_1v62 | 71.4 / 67.2 | 76.1 / 81.2 | 52.1 | 61.6 | 1.31 |
| tt_125C_1v62 | 69.3 / 66.1 | 73.5 / 80.4 | 50.2 | 58.9 | 1.00 |
| ss_125C_1v98 | 71.7 / 68.6 | 77.2 / 80.5 | 56.8 | 57.6 | 1.39 |
| ff_n40C_1v98 | 69.6 / 67.4 | 69.4 / 75.4 | 60.0 | 37.6 | 0.69 |

Every row holds at these crossings. The reset-state margin is lowest at slow transistors and cold
with low resistors and caps (62.0 and 60.6 deg), where the reset and chopper switches are weakest
and the nulling resistor lowest; the slowest step (64.8 ns) and start-up (1.51 us) are at fast
transistors with high resistors and caps, and the lowest DC gain (46.4 dB) at fast, hot and low
supply. Start-up also holds at the other four crossings of supply and temperature: 0.65 us at
ff_n40C_1v62, 0.90 at tt_n40C_1v62, 0.96 at tt_n40C_1v98 and 1.07 at tt_125C_1v98 (0.96, 1.18 and
0.78 us at the locked corners in the same configuration).

The OTA's output common mode in reset, against VOCM, on its schematic (`signoff sim
benches/dev/crossings.toml int_margins --corner C --schematic --samples 0`, 2026-12-22; the start-up
bench rejects more than 100 mV), before and after the fast fixed loads were widened:

| Corner | fast, 4.1 um loads (mV) | fast, 4.4 um loads (mV) | slow (mV) |
|---|---|---|---|
| tt | -39 | -1 | -22 |
| ss_n40C_1v62 | -27 | 6 | -44 |
| ff_125C_1v98 | -51 | 15 | 24 |
| ss_n40C_1v98 | -50 | -16 | -51 |
| ff_125C_1v62 | -29 | 61 | 48 |
| ss_125C_1v62 | -140 | -51 | -34 |
| ss_125C_1v98 | -131 | -66 | -34 |
| ff_n40C_1v62 | 10 | 40 | -7 |
| ff_n40C_1v98 | -10 | 18 | -12 |
| tt_n40C_1v62 | -10 | 22 | -25 |
| tt_n40C_1v98 | -30 | 0 | -31 |
| tt_125C_1v62 | -94 | -3 | -4 |
| tt_125C_1v98 | -88 | -27 | -9 |

The DC levels do not depend on the resistor and cap corners (ss_n40C_1v62_rclow and
ff_125C_1v98_rchigh read as ss_n40C_1v62 and ff_125C_1v98).

## Switch array

This bench judges no locked row. Its figures are compared with the locked corners of the same
configuration.

| Corner | track delay (ps) | tracking tau (ps) | gate edge (mV/ps) |
|---|---|---|---|
| tt | 27.7 | 17.6 | 26.0 |
| ss_n40C_1v62 | 39.2 | 23.9 | 20.5 |
| ff_125C_1v98 | 22.3 | 15.1 | 28.3 |
| ss_n40C_1v98 | 26.6 | 15.7 | 32.7 |
| ff_125C_1v62 | 28.4 | 20.4 | 19.7 |
| ss_n40C_1v62_rclow | 39.2 | 20.7 | 20.5 |
| ff_125C_1v98_rchigh | 22.4 | 17.5 | 28.3 |

The switch array tracks and opens at every crossing, with its tracking time constant between
15 and 24 ps (the plan's 10 ps is a pending row), and the slow corners are its worst, as at the
locked corners.

## Injection network

`benches/dev/inj_ramp.sp` was run at the locked corners and at every crossing of supply,
temperature and passives in `benches/dev/crossings.toml`, eight more than the other blocks
(`signoff sim benches/dev/crossings.toml inj_ramp --corner C --samples 0`, 2026-12-21, with R_DLY
at 8.5 kOhm). The cells are idle and channel 0's PHI_SH falls at t_s. The INJ lead is taken after
the IP's input buffer, the ramp starts where the tap has moved 2 mV, the midpoint is where it
crosses halfway between its levels before and after the ramp, and the slope is taken 0.2 to 0.3 ns
before t_s, ahead of the channel's own kick. Pairs are rising / falling.

| Corner | INJ lead (ns) | start before t_s (ns) | midpoint against t_s (ns) | slope before t_s (mV/ns) | rising swing (mV) |
|---|---|---|---|---|---|
| tt | 2.31 / 2.39 | 1.59 / 1.70 | −0.24 / −0.15 | 33.5 / −32.6 | 135 |
| ss_n40C_1v62 | 2.18 / 2.35 | 1.02 / 1.34 | 0.51 / 0.32 | 29.2 / −25.8 | 131 |
| ff_125C_1v98 | 2.32 / 2.40 | 1.78 / 1.86 | −0.33 / −0.28 | 34.7 / −34.6 | 150 |
| ss_n40C_1v98 | 2.29 / 2.39 | 1.47 / 1.65 | 0.07 / −0.10 | 33.1 / −34.7 | 149 |
| ff_125C_1v62 | 2.30 / 2.38 | 1.66 / 1.74 | −0.43 / −0.20 | 32.6 / −30.6 | 121 |
| ss_n40C_1v62_rclow | 2.18 / 2.35 | 1.28 / 1.56 | −0.13 / −0.24 | 37.3 / −33.3 | 130 |
| ff_125C_1v98_rchigh | 2.32 / 2.40 | 1.60 / 1.68 | 0.42 / 0.17 | 28.8 / −27.5 | 151 |
| ss_125C_1v62 | 2.26 / 2.34 | 1.28 / 1.37 | 0.15 / 0.27 | 29.3 / −25.7 | 127 |
| ss_125C_1v98 | 2.32 / 2.37 | 1.52 / 1.57 | 0.08 / 0.20 | 31.9 / −30.4 | 148 |
| ff_n40C_1v62 | 2.29 / 2.39 | 1.60 / 1.77 | −0.37 / −0.41 | 33.5 / −32.0 | 122 |
| ff_n40C_1v98 | 2.34 / 2.41 | 1.82 / 1.93 | −0.40 / −0.68 | 37.7 / −37.7 | 154 |
| tt_n40C_1v62 | 2.25 / 2.37 | 1.36 / 1.57 | 0.06 / −0.05 | 31.3 / −29.0 | 126 |
| tt_n40C_1v98 | 2.32 / 2.40 | 1.67 / 1.80 | −0.16 / −0.42 | 35.2 / −36.8 | 153 |
| tt_125C_1v62 | 2.30 / 2.37 | 1.51 / 1.58 | −0.20 / −0.01 | 31.1 / −28.1 | 121 |
| tt_125C_1v98 | 2.34 / 2.39 | 1.68 / 1.73 | −0.12 / −0.04 | 33.7 / −32.5 | 151 |

The ramp starts 1.02 to 1.93 ns before t_s everywhere, so t_s lies past the step with which each
ramp begins and on its straight part, where the slope is 25.7 to 37.7 mV/ns. The latest start is
at slow transistors, cold and low supply, and the earliest at fast transistors, cold and high
supply, where the ramp is also shortest. The midpoint moves from −0.68 to +0.51 ns against t_s, so
the tap's level at t_s differs between rising and falling cycles (pending row delta). The injection driver's delay before R_DLY was cut is in the failure note on the ramp
delay over corners.
