# OTA input pair starved in the fast setting

The first sizing used a 16/1 um PMOS input pair. In the first ota_loop operating point the fast OTA sat with both outputs at VDDA and the first-stage outputs near 0.13 V, while the slow copy was fine.

Two things added up. The bench tied the floating summing nodes to VCM_B through 10 GOhm, and switch leakage lifted them to 0.6 V. The pfet_01v8 also needs about 1.1 V of source-gate voltage at 0.6 uA/um and L = 1, so the 20 uA tail ran out of drain voltage. We changed the bench resistors to 100 MOhm (the summing nodes now sit within 1 mV of VCM_B) and redrew the pair at 30/0.5 um with its body on the tail node, which puts the tail at 1.45 V at tt.

The margin is still thin. At ss_n40C_1v62 the fast OTA has no gain at all in ota_loop (dc gain -90 dB, no crossover), while the slow one works, so the input stage needs more headroom before the corner runs can pass.

A low-threshold input pair (pfet_01v8_lvt, same size) was tried for the slow corner. ota_loop then measured the fast setting at ss_n40C_1v62 but lost the slow one there, and the DC gain fell to 63 dB at tt and 44 dB at ff_125C_1v98 (`signoff sim signoff/skewdet.toml ota_loop --corner C`), so we went back to pfet_01v8. The corner redesign of the OTA is still to come.
