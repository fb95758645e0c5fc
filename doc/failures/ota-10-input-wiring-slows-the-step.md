# Input wiring of the drawn OTA slows the integrator's step

With the drawn OTA in place of its schematic, int_step settled to 0.1% in 67.6 ns at tt, 59.9 ns at ss_n40C_1v62 and 97.5 ns at ff_125C_1v98, against at most 80 ns. The schematic OTA gives 55.2, 49.8 and 61.8 ns in the same bench, with int_caps drawn in both. The figures come from `signoff sim` of int_step on a copy of `signoff/skewdet.toml` with a `[[cell]]` table for the drawn OTA, and from `signoff sim signoff/skewdet.toml int_step`, all on 2026-12-21. The loop margins of ota_loop on the same layout were all above 72 deg, so the loop itself was sound.

We reran copies of those decks with groups of the OTA's extracted caps removed:

| OTA wiring in the deck | tt (ns) | ff_125C_1v98 (ns) |
|---|---|---|
| all, as extracted | 67.6 | 97.5 |
| without INN to VOCM and INP to VOCM | 65.2 | 69.9 |
| without every cap on INP and INN | 59.6 | 67.2 |
| without the caps on OUTP and OUTN | 64.5 | 95.1 |
| without any wiring | 57.2 | 64.0 |
| schematic OTA | 55.2 | 61.8 |

At ff_125C_1v98 the step had a slow tail. It was still 0.06% off its final value 150 ns after the step, where the schematic is within 0.001%. Both OTA inputs ran on adjacent metal2 tracks from the pair at the axis to the ports at the block's left edge, and INN, on the track next to VOCM, coupled 7.44 fF to it, while INP coupled 0.06 fF. The integrator holds the inputs' common mode only on its caps. After the step it fell by 0.9 mV at tt and kept falling at ff_125C_1v98 (1.0 mV at 150 ns, 1.8 mV at 400 ns). Through a coupling that only one input has, that move reaches the output as a differential error. We did not trace the drift at ff_125C_1v98 to its source, and leakage on the summing nodes at 125 C is the likely one. The rest of the loss came from the length of the two tracks, 19.7 fF on INP and 23.9 fF on INN in all, which lowers the loop's feedback factor.

We cut the input tracks down to the pair and labelled the INP and INN ports there. MIN is drawn flipped, so both gates leave toward the axis and each input track is 1.7 um long, with a VDDA shield above and below. INP now has 8.06 fF and INN 8.11 fF, most of it inside the pair's PCells, and the two differ by at most 0.04 fF towards any net. The drawn OTA then settles in 61.7, 55.4 and 70.0 ns, and the tail is gone (0.001% at 150 ns at ff_125C_1v98). `signoff run signoff/ota.toml -j 2` passes DRC and LVS, and every loop margin of ota_loop on the extracted OTA is at least 73.4 deg at the three corners, with int_caps drawn or not.

Note that the drawn OTA still settles 5.6 to 8.2 ns later than its schematic. At tt and at ff_125C_1v98 about half of that is the fringe that Magic extracts between the plates of each Miller cap (6.7 fF), which the layout cannot remove (OTA section of `doc/layout.md`).
