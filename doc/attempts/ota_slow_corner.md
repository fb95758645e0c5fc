# OTA rows at ss_n40C_1v62

`signoff sim signoff/skewdet.toml ota_loop --corner ss_n40C_1v62` on 2026-12-19.

| Design | Result |
|---|---|
| pfet_01v8 input pair 30/0.5 um, body on the tail | no figure: the fast copy has no crossover (DC gain about -90 dB) |
| pfet_01v8_lvt input pair, same size | the fast copy works but the slow one has no crossover; DC gain at tt falls to 63 dB and at ff_125C_1v98 to 44 dB |

We kept pfet_01v8. The phase-margin, settling and start-up rows stay open at this corner.

In the clean-clone CI run of 908632d (2026-12-20) the differential margins of both copies (75.2 and
74.1 deg) and the slow copy's common-mode margin (70.1 deg) are met at this corner; the fast copy's
common-mode margin (-41.2 deg), its settling (290.2 ns) and start-up (ngspice stops) stay open.
