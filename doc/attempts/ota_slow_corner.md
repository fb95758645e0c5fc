# OTA rows at ss_n40C_1v62

`signoff sim signoff/skewdet.toml ota_loop --corner ss_n40C_1v62` on 2026-12-19.

| Design | Result |
|---|---|
| pfet_01v8 input pair 30/0.5 um, body on the tail | no figure: the fast copy has no crossover (DC gain about -90 dB) |
| pfet_01v8_lvt input pair, same size | the fast copy works but the slow one has no crossover; DC gain at tt falls to 63 dB and at ff_125C_1v98 to 44 dB |

We kept pfet_01v8. The phase-margin, settling and start-up rows stay open at this corner.
