# disturbance

Each attempt ran `signoff sim signoff/skewdet.toml disturb --corner tt --samples 0`: sixteen held samples of channel 0 with injection on against off (from 2026-12-20, the detector running against stopped, which adds the cells' kick).

| Date | Design | dv_held_mv |
|---|---|---|
| 2026-12-19 | plain NMOS channel switch, top-plate sampled | 16.7 |
| 2026-12-19 | channel sampled on its bottom plate, input switch 0.1 ns later | 43.2 |
| 2026-12-20 | second revision front end (taps, R_CM 1.38 MΩ, 100 mV step at VIN), bootstrapped channel switch lifted by a follower, running detector against stopped in one transient | 0.65 |
| 2026-12-20 | driver delayed by an RC with dump switches, 1.3 mA each way, 99 mV step at VIN; INJ through the sequencer's and2 and buf_1, INJ_EN rising with the cells' first cycle, switch-array plates started at VCM_B | 0.56 |
| 2026-12-20 | the whole second revision as it stands (cells with local references, CHOP with POL) | 0.545 |

The channel's NMOS input switch changes its bandwidth with the injected common mode in the first two. In the third the changes follow the tone and stay under 0.65 mV. The injection and the cells' kick have not yet been run apart, and the likely cause is the common-mode dependence left in the follower-lifted switch, whose gate drive is only about 0.8 V. The limit is 0.4 mV. The row stays open.

The fourth row was split in two development runs at tt without mismatch (2026-12-20). With the cells running and INJ_EN held low (`signoff sim benches/dev/inj.toml inj_disturb_cells --corner tt --samples 0`) the held samples change by at most 0.065 mV. With the injection running and the cells idle (`inj_disturb_inj`) they change by 0.57 mV. The injection causes the disturbance, and the cells' kick is small beside it.

The fifth row ran `signoff sim signoff/skewdet.toml disturb --corner tt --samples 0`. The row stays open.

A sixth attempt lengthened the injection ramp to 129 mV at the taps for the INJ sweep (failure note on the ramp window). `signoff sim signoff/skewdet.toml disturb --corner tt --samples 0` (2026-12-20) gave 0.725 mV with R_DLY at 18 kOhm and 0.706 mV at 22 kOhm, against 0.545 mV before, so the disturbance grows with the step at VIN. Row E3 of the review table estimates 0.28 to 0.37 mV for a 52 mV ramp at about 20 mV/ns. The row stays open.
