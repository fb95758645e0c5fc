# Layout

## OTA

The OTA (`layout/ota.tcl`, built by `make layout` into `build/layout/ota.gds`) is drawn from the kit's Magic PCells in two rows around one routing channel. The PMOS sit in a row above the channel and the NMOS hang below it, each device in its own guard ring. Every diffusion strip, gate and guard ring drops straight into the channel in metal1 and lands with a via on its net's metal2 track, so the fingers of one device are joined on their track. The Miller caps and nulling resistors form a third row under the NMOS and reach the channel in metal3. VDDA runs along the top and VSSA along the bottom, both in metal3, and each is strapped to its channel track at both ends. The block is 132.4 by 52.6 um (6958 um²).

Both rows are built outwards from one vertical axis. In the PMOS row the input pair MIP and MIN sit on either side of the axis, followed outwards by the clamps, the tails (MT1 on the left, MT2 on the right) and the output loads. The speed-select devices are at the left end of both rows and the CMFB sense pairs and their tails at the right end, with each sense pair in its own well on CS1 or CS2. In the NMOS row the first-stage loads sit on the axis (MLP3, MLP1, MLP2 to the left, their MLN copies to the right) with the drivers outside them and the CMFB diodes at the right end. The two caps and the two resistors are mirror images about the axis, and every track runs in the channel, so the two halves see the same wiring.

| Device | Drawn as |
|---|---|
| MIP, MIN (30/1) | 6 fingers of 5 um each, one PCell a device, side by side about the axis |
| MOP2, MON2 (30/1) | 6 fingers of 5 um |
| MDP, MDN (20/1) | 4 fingers of 5 um |
| MOP1, MON1 (10/1) | 2 fingers of 5 um |
| MT2 (15/1) | one 15 um finger, as in the schematic |
| all others | one finger, as in the schematic |
| CCP, CCN | one 8 by 8 um MIM each, bottom plate on the output |
| RZP, RZN | res_high_po, 0.35 by 2 um |

The input pair is not in common centroid. A kit PCell holds one device, so the fingers of MIP and MIN cannot be interleaved without splitting each into separate devices, which the schematic would have to show. The pair is matched by mirror symmetry about the axis only, and a gradient across the pair appears as offset. The NMOS mirrors and loads are placed the same way.

MT2 keeps its single 15 um finger because three 5 um fingers made the fast first stage lose its output common mode at ff_125C_1v98 (failure note ota-07).

### Results

`signoff run signoff/ota.toml -j 2` on 2026-12-21 ended SIGNOFF PASS in 2.6 minutes wall and 4.6 CPU-minutes.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic | no violation |
| LVS | 40 devices and 10 ports match |
| Wiring capacitance | 399.5 fF |

| Figure | Limit | tt | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| ota_loop.pm_fast_deg, extracted OTA (deg) | at least 60 | 81.3 | 81.4 | 80.9 |

The same runs print the other loop figures of `benches/ota_loop.sp` on the extracted OTA. The common-mode margins fall with the layout: pm_cm_fast_deg is 55.6, 43.6 and 84.7 deg and pm_cm_slow_deg is 67.2, 71.1 and 59.6 deg at tt, ss_n40C_1v62 and ff_125C_1v98. The schematic gave 78.9 and 76.6 deg at tt. The CMC net carries 18.4 fF of wiring (CY 12.2 fF), since it runs from the sense pairs at the right end to MLP3 and MLN3 on the axis.
