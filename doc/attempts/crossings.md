# Crossed corners

The locked corners pair slow transistors with cold, low supply and high resistors and caps, and
fast transistors with hot, high supply and low resistors and caps. We ran each block's shortest
bench once at the other combinations that the specification's ranges allow, outside CI, through
`benches/dev/crossings.toml`:

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and caps |
|---|---|---|---|---|
| ss_n40C_1v98 | ss | 1.98 | −40 | high |
| ff_125C_1v62 | ff | 1.62 | 125 | low |
| ss_n40C_1v62_rclow | ss | 1.62 | −40 | low |
| ff_125C_1v98_rchigh | ff | 1.98 | 125 | high |

Each run is `signoff sim benches/dev/crossings.toml BENCH --corner C --samples 0` of 2026-12-21,
at reltol 1e-4; the locked corners of the same configuration give the comparison. The blocks and their benches are the OTA (ota_loop), int_caps with the OTA
(int_step), the bias cell (startup), sw_array (`benches/dev/sw_timing.sp`) and inj_net
(`benches/dev/inj_ramp.sp`). The sequencer has no corner.

## What failed

One case failed, and it was mended. With the OTA's new low-threshold input pair, startup at
ss_n40C_1v62_rclow stopped (ngspice exit code 1): the fast OTA latched with both outputs at
1.03 V, since its pfet_01v8 input-range clamps no longer turned on before the pair turned off
at −40 C. The clamps now use the pair's device type and body, and the same run starts in
0.59 us (failure note on the input pair at the slow corner). That run stays a development run:
a crossed corner added to signoff/skewdet.toml would also run every locked row that names no
corner there, among them sign_fast with a whole-circuit transient, so the case is kept in this
configuration and in the review table (row F2).

## OTA, integrator and bias

With the final OTA (schematic). Limits: margins at least 60 deg, settle_ns at most 80, startup
at most 2 us.

| Corner | PM fast / slow (deg) | CM PM fast / slow (deg) | DC gain fast (dB) | settle_ns | startup (us) |
|---|---|---|---|---|---|
| ss_n40C_1v98 | 80.9 / 78.6 | 80.8 / 79.7 | 70.9 | 44.2 | 1.25 |
| ff_125C_1v62 | 80.0 / 78.7 | 80.8 / 80.2 | 63.9 | 67.7 | 0.73 |
| ss_n40C_1v62_rclow | 79.0 / 78.5 | 76.2 / 76.2 | 70.0 | 41.4 | 0.59 |
| ff_125C_1v98_rchigh | 80.9 / 78.6 | 82.5 / 79.9 | 67.8 | 71.4 | 1.51 |

Every row holds at the crossed corners. The slowest settling (71.4 ns) and start-up (1.51 us) are
at fast transistors with high resistors and caps, and the lowest DC gain (63.9 dB) at fast, hot and
low supply, where the pair's drain has the least room.

## Switch array and injection network

These benches judge no locked row. Their figures are compared with the locked corners of the
same configuration.

| Corner | track delay (ps) | tracking tau (ps) | gate edge (mV/ps) | ramp centre against t_s, rise / fall (ps) | tap slope at t_s, rise / fall (mV/ns) | tap step (mV) |
|---|---|---|---|---|---|---|
| tt | 27.7 | 17.6 | 26.0 | 86 / 21 | 45.2 / −30.7 | 135 |
| ss_n40C_1v62 | 39.2 | 23.9 | 20.5 | 1026 / 838 | 28.0 / −27.7 | 131 |
| ff_125C_1v98 | 22.3 | 15.1 | 28.3 | −107 / −54 | 12.2 / −54.6 | 150 |
| ss_n40C_1v98 | 26.6 | 15.7 | 32.7 | 686 / 194 | 34.5 / −71.7 | 149 |
| ff_125C_1v62 | 28.4 | 20.4 | 19.7 | −246 / −25 | 33.4 / −40.9 | 121 |
| ss_n40C_1v62_rclow | 39.2 | 20.7 | 20.5 | 133 / −48 | 51.2 / −40.1 | 130 |
| ff_125C_1v98_rchigh | 22.4 | 17.5 | 28.3 | 823 / 975 | 28.5 / −28.5 | 151 |

The switch array tracks and opens at every crossing, with its tracking time constant between
15 and 24 ps (the plan's 10 ps is a pending row), and the slow corners are its worst, as at the
locked corners. The injection ramp works at every crossing, but its centre moves against t_s by
−0.25 to +1.03 ns over the corners and crossings, more than the ±0.3 ns of the INJ sweep, so the
slope at t_s ranges from 12 to 72 mV/ns in this bench (45 and −31 at tt) (cells idle). The whole-circuit reads at the
locked corners see tap slopes of 21.5 to 82.3 mV/ns. The INJ timing therefore follows the corner
more than the plan assumed; this is noted under the pending row inj-sweep.
