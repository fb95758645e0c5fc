# Fast OTA starved at ss_n40C_1v62

At ss_n40C_1v62 the fast OTA had no gain. The `.op` of `benches/dev/int_margins.sp` there (2026-12-21, before the change) put the fast copy's tail at 1.596 V with both tail devices in triode (V_DS 24 mV), the pair off, FP and FN at 31 mV and the outputs at 1.12 V. The slow copy worked with its tail at 1.457 V. In the whole circuit this gave detect_fast a gain of −0.179 mV/ps/cycle, a common-mode margin of −41 degrees, a settling time of 290 ns, and a start-up bench that ngspice could not finish.

The pfet_01v8 pair needs about 1.1 V of source-gate voltage at −40 C, and the fast setting puts four times the slow current through it. With the inputs at VDDA/4 (0.405 V) the tail must sit near 1.55 V, which leaves the tail devices nothing of a 1.62 V supply.

A low-threshold pair fixes the slow corner but not the fast one on its own. The pair's drains sit at the gate voltage of the NMOS drivers (0.64 to 0.74 V with nfet_01v8), while a pfet_01v8_lvt tail at ff_125C_1v98 is only 0.21 to 0.27 V above the inputs. Pair and cascode then shared 0.07 V at ff_125C_1v98 and 0.31 V at ss_n40C_1v62, and the DC gain fell to 50 dB. Moving the cascode to a low-threshold device did not help, since its source follows the same low threshold.

We changed three things, so that the stack fits at both ends:

| Device | Before | After | Why |
|---|---|---|---|
| MIP, MIN | pfet_01v8 30/0.5 um, body on TAIL | pfet_01v8_lvt 30/1 um, body on VDDA | tail headroom at ss; body effect lifts the threshold most at ff, where the supply is highest |
| MDP, MDN | nfet_01v8 20/1 um | nfet_01v8_lvt 20/1 um | FP and FN fall to 0.52 to 0.64 V, under the pair's drain limit |
| MCAP, MCAN | pfet_01v8 15/0.5 um cascodes, gates on VSSA | removed | no room for a cascode at ff_125C_1v98 |
| MCL1, MCL2 | pfet_01v8 2/0.5 um, body on TAIL | pfet_01v8_lvt 2/1 um, body on VDDA | the clamps must follow the pair's threshold (see below) |

The input-range clamps first kept their pfet_01v8 devices. Their gates sit at VOCM, so they take the tail only when TAIL rises a pfet_01v8 threshold above VOCM, which at −40 C is more than the low-threshold pair allows before it turns off. The startup bench at the crossed corner of ss transistors with low resistors and caps (doc/attempts/crossings.md) then found the fast OTA latched with both outputs at 1.03 V. Clamps of the pair's own device type and body take 5% of the tail in normal use and start that corner in 0.59 us.

`signoff sim signoff/skewdet.toml ota_loop`, `int_step` and `startup` at each corner on the final schematic (2026-12-21) gave:

| Corner | PM fast / slow (deg) | CM PM fast / slow (deg) | DC gain fast / slow (dB) | GBW fast / slow (MHz) | settle_ns | startup (us) |
|---|---|---|---|---|---|---|
| tt | 80.2 / 79.0 | 78.9 / 76.6 | 69.3 / 68.3 | 125 / 41 | 54.4 | 0.96 |
| ss_n40C_1v62 | 80.7 / 78.8 | 79.5 / 79.0 | 70.0 / 68.3 | 136 / 43 | 48.9 | 1.18 |
| ff_125C_1v98 | 79.8 / 78.4 | 80.0 / 77.4 | 67.8 / 68.1 | 117 / 39 | 61.5 | 0.78 |

The `.op` at ss_n40C_1v62 leaves at least 223 mV of V_DS − V_DSAT on every OTA device in both speeds, the least on the CMFB sense pairs, with the tail at 1.21 V fast and 1.14 V slow (`signoff sim benches/dev/int_dev.toml int_margins --corner ss_n40C_1v62 --schematic`, 2026-12-21). The CMFB sense pairs keep less at tt (57 mV fast) and none at ff_125C_1v98, as before the change.

The DC gain is now 68 to 70 dB against the 80 dB that the plan aimed at. A pair of 30/2 um gave 74 dB but settled in 82 to 112 ns, and wider 40/2 um drivers gave 72 dB with 67 degrees of margin and 89 MHz at ff_125C_1v98. At 70 dB and a noise gain near 7 a transfer loses about 0.2% of its charge, which is small against the ±40% gain spread. The shortfall is listed in signoff/pending as ota-dc-gain.
