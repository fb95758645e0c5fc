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

## Input stage redrawn, 2026-12-21

Each variant was run as a development copy of the OTA netlist through `signoff sim` with
`benches/dev/int_dev.toml`'s settings: `int_margins` (with `--schematic`) and `ota_loop` at tt,
ss_n40C_1v62 and ff_125C_1v98.

| Variant | Result |
|---|---|
| pfet_01v8_lvt pair 30/0.5 um and pfet_01v8_lvt cascodes, gates on VSSA | cascodes in triode at every corner (V_DS 7 to 45 mV); pair at −0.13 V of margin at ff_125C_1v98 |
| pfet_01v8_lvt pair 30/0.5 um, no cascodes, nfet_01v8_lvt drivers | every OTA device with 100 mV at ss_n40C_1v62; DC gain 60.4 dB at tt and 50.0 dB fast at ff_125C_1v98, pair at −0.03 V of margin there |
| the same with the pair's body on VDDA | margins met at ss_n40C_1v62 and the pair saturated at ff_125C_1v98; DC gain 60.0 to 62.5 dB |
| the same with the pair at 30/1 um | DC gain 68.6 to 70.7 dB, margins 77.6 to 80.1 deg, settle_ns 46.8 / 52.2 / 59.2 (ss / tt / ff); kept |
| the same with the pair at 30/2 um | DC gain 72.1 to 74.6 dB, margins above 81 deg, but settle_ns 81.6 / 95.2 / 111.8 |
| pair at 30/1 um with nfet_01v8_lvt drivers at 40/2 um | DC gain 70.4 to 72.6 dB, differential margins 66 to 67 deg, GBW 89 MHz fast at ff_125C_1v98 |

The kept variant is in cells/ota.sch (failure note on the input pair at the slow corner). Its rows
with the repository's configuration are in that note.
