# disturbance

Each attempt ran `signoff sim signoff/skewdet.toml disturb --corner tt --samples 0`: sixteen held samples of channel 0 with injection on against off.

| Date | Design | dv_held_mv |
|---|---|---|
| 2026-12-19 | plain NMOS channel switch, top-plate sampled | 16.7 |
| 2026-12-19 | channel sampled on its bottom plate, input switch 0.1 ns later | 43.2 |

The channel's NMOS input switch changes its bandwidth with the injected common mode in both. The limit is 0.4 mV. The row stays open.
