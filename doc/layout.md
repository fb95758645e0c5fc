# Layout

Each drawn block is built from source by a short Magic Tcl script in `layout/`, with the kit's own
PCells for every device and hand-drawn wires. `make layout` writes `build/layout/BLOCK.gds`, and
`signoff/BLOCK.toml` checks it (DRC in KLayout and Magic, LVS in Netgen) and simulates one row of
the specification on the extracted netlist.

## int_caps

`layout/int_caps.tcl` draws the block as one row of devices between two wiring channels, with the
two feedback caps above. Every transistor is a single-finger PCell with its diffusion bottom on the
same line. Sources and drains rise on metal1 into the upper channel and gates drop into the lower
one, where each net is one horizontal metal2 track. Each stub lands on its track through a via1, so
the wiring is a set of vertical stubs and straight tracks that can be read off the script.

From left to right the row holds the control part and then the switch core:

- the seven PMOS of the inverters and phase drivers in one n-well with its own tap, then their seven
  NMOS after a substrate tap;
- seven metal3 jumpers that carry CHOPI, POLI, PP, PPB, PC, PCB and RSTB from the drivers' outputs
  in the upper channel to the gate tracks in the lower channel;
- the P half of the core (MCO1, MCO4, MR1, MD1, MCI1, MCI3, MS1, MS4), a substrate tap on the axis,
  and the N half in mirror order (MS3, MS2, MCI4, MCI2, MD2, MR2, MCO3, MCO2), closed by a tap.

The core is mirrored about the axis with P and N swapped, so every switch has a twin on the same
gate phase at the same distance from the axis (MS1 and MS2 on PP, MCI3 and MCI4 on PC, MCO1 and
MCO2 on PCB, and so on). Their charge injection therefore reaches SUM_P and SUM_N through the same
geometry. SUM_P and SUM_N share one track, split at the axis, and so do OUTP and OUTN. The nets that
both halves use (REP and REF, AIP and AIN, AOP and AON) run on adjacent tracks and swap tracks over
the axis tap, so a stub on the N side lands on the same track as its P-side twin and has the same
length. In each swap the lower net steps up on metal3 and the upper one steps down and crosses it on
metal4, and there the wiring of the two halves is not mirrored.

Cf_P and Cf_N are two equal MIM PCells (3.73 x 3.73 um) above the core, Cf_N a mirror image of
Cf_P, 7.2 um apart centre to centre. Each top plate (SUM) drops through a via stack placed 1.25 um
clear of the bottom plate, and each bottom plate (OUT) drops on metal3 to its track, both at
mirrored positions. No dummy caps are drawn, because the pair is mirrored and each sees the other
on its inner side and open space on its outer side.

VCM_B and VOCM are ports of the schematic that nothing in the block uses. They are labelled on
their own metal2 pads below the lower channel.

| Item | Value |
|---|---|
| Size | 56.2 x 20.8 um |
| Area (signoff figure) | 1170.3 um² |
| Devices | 30 MOSFETs, 2 MIM caps, one layout device for each schematic device |
| Wiring capacitance (Magic, "c") | 134.0 fF |

The summing nodes match closely in the extracted wiring: 12.79 fF in all on SUM_P against 12.78 fF
on SUM_N. SUM_P's coupling to any net differs from SUM_N's coupling to the mirror net by at most
0.016 fF (1.621 fF from SUM_P to REP against 1.635 fF from SUM_N to REF, for example), and the
couplings to the gate phases PC, PCB, PP and PPB are 25 to 30 aF on either side, within 4 aF of
each other. The gate tracks run on past the N half to the far tap so that both halves lie over the
same tracks, and what is left of the difference comes from the control part on the P side. The
track swaps load the nets that cross on metal4 a little more, so AIN has 6.09 fF against 5.74 fF
on AIP, REF 5.43 fF against 5.09 fF on REP and AON 8.19 fF against 8.04 fF on AOP. OUTP and OUTN
have 9.42 and 9.37 fF.

Magic also extracts 2.85 fF between the plates of each Cf beside the MIM device itself, from its
metal4-over-metal3 overlap and fringe rules. We have not checked how much of it the MIM model
already holds. It adds about 9% to the feedback capacitance, and the extracted integrator's step
is 91.6 mV at tt against 99.6 mV on the schematic in the same bench. We expect the detection gain
to drop by about as much once int_caps is simulated as drawn.

### Results

`signoff run signoff/int_caps.toml -j 1` on 2026-12-21, with the OTA of the failure note on the
input pair at the slow corner (3.4 CPU-minutes, 5.3 minutes wall on a shared machine), gave no DRC
violation in KLayout or Magic, an LVS match of 32 devices and 17 ports, and the extracted figures
below. The bench is `benches/int_step.sp`, whose OTA and bias cell come from their schematics
through `[spice] include`. The step sizes are from the first run of this configuration, with the
OTA before that change, when the slow corner's step did not reach the output.

| Figure | Limit | tt | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| int_step.settle_ns, extracted int_caps (ns) | at most 80 | 55.2 | 49.8 | 61.8 |
| int_step.step_mv, extracted (mV), first run | | -91.6 | | -91.3 |
| int_step.step_mv, schematic (mV), first run | | -99.6 | | -100.7 |

## OTA

The OTA (`layout/ota.tcl`, built by `make layout` into `build/layout/ota.gds`) is drawn from the kit's Magic PCells in two rows around one routing channel. The PMOS sit in a row above the channel and the NMOS hang below it, each device in its own guard ring. Every diffusion strip, gate and guard ring drops straight into the channel in metal1 and lands with a via on its net's metal2 track, so the fingers of one device are joined on their track. The Miller caps and nulling resistors form a third row under the NMOS and reach the channel in metal3. VDDA runs along the top and VSSA along the bottom, both in metal3, and each is strapped to its channel track at both ends. The block is 132.4 by 54.4 um (7196 um²).

Both rows are built outwards from one vertical axis. In the PMOS row the input pair MIP and MIN sit on either side of the axis, MIN drawn flipped so that the pair is a mirror image and both gates leave toward the axis. They are followed outwards by the clamps, the tails (MT1 on the left, MT2 on the right) and the output loads. The speed-select devices are at the left end of both rows and the CMFB sense pairs and their tails at the right end, with each sense pair in its own well on CS1 or CS2. In the NMOS row the first-stage loads sit on the axis (MLP3, MLP1, MLP2 to the left, their MLN copies to the right) with the drivers outside them and the CMFB diodes at the right end. The two caps and the two resistors are mirror images about the axis, and every track runs in the channel, so the two halves see the same wiring.

The channel holds 25 metal2 tracks at a 0.6 um pitch. From the PMOS side down they are:

| Track | Nets |
|---|---|
| 1 to 3 | VDDA, FAST, FASTB |
| 4 | VDDA shield |
| 5 | TAIL |
| 6 | VDDA shield |
| 7, 8 | INP, INN, only between the two gate drops of the pair |
| 9 | VDDA shield |
| 10 to 14 | VOCM, CS1, CS2, PBF, PB |
| 15 | VSSA shield |
| 16, 17 | OUTP, OUTN |
| 18 | VSSA shield |
| 19, 20 | FP and FN, ZP and ZN, each pair on one track split at the axis |
| 21 to 25 | NB, NBF, CMC, CY, VSSA |

The input tracks are 1.7 um long. They run only between the gate drops of MIP and MIN at the axis, where the INP and INN ports are labelled, and the neighbours above and below are VDDA shields, so the two inputs see the same wiring. INP has 8.06 fF and INN 8.11 fF of extracted capacitance, most of it inside the pair's own PCells, and the two differ by no more than 0.04 fF towards any net. The other ports are labelled at the left end of their tracks.

FAST is the one net that a testbench with several OTA copies shares, so it runs at the top between VDDA and FASTB, well away from every differential net. Its gates at the left end reach it through metal1 drops that cross the P and N tracks alike, and it couples 161.2 aF to OUTP and 161.3 aF to OUTN. The outputs lie between two VSSA shields, so they have the same neighbours and stay off PB and PBF. FP and FN, and ZP and ZN, never cross the axis, so each pair shares one track and the two halves see the same neighbours. The shields are strapped to their rails at both ends of the channel. CMC runs between NBF and CY, and still crosses the block from MLP3 and MLN3 on the axis to the sense pairs at the right end (19.5 fF, 9.0 fF of it to VSSA).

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

The input pair is not in common centroid. A kit PCell holds one device, so the fingers of MIP and MIN cannot be interleaved without splitting each into separate devices, which the schematic would have to show. The pair is matched by mirror symmetry about the axis only, and a gradient across the pair appears as offset. The NMOS mirrors and loads are placed the same way. Each device of the pair has an even number of fingers with TAIL on the outer strips, so the flipped MIN has the same strip order as MIP and only its gate and ring contacts change sides.

MT2 keeps its single 15 um finger because three 5 um fingers made the fast first stage lose its output common mode at ff_125C_1v98 (failure note on the fingered tail).

### Results

`signoff run signoff/ota.toml -j 2` on 2026-12-21, on the layout with the short input tracks and the bench whose OTA copies each buffer their own FAST and CHOP, ended SIGNOFF PASS in 2.7 minutes wall and 4.8 CPU-minutes.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic | no violation |
| LVS | 40 devices and 10 ports match |
| Wiring capacitance | 458.3 fF |

The signoff row is pm_fast_deg. The same runs print every loop figure of `benches/ota_loop.sp` on the extracted OTA:

| Figure | Limit | tt | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| pm_fast_deg (deg), signoff row | at least 60 | 80.2 | 80.7 | 79.9 |
| pm_slow_deg (deg) | at least 60 | 78.9 | 79.0 | 78.4 |
| pm_cm_fast_deg (deg) | at least 60 | 73.6 | 74.0 | 74.5 |
| pm_cm_slow_deg (deg) | at least 60 | 75.0 | 78.6 | 75.5 |
| dc_gain_fast_db / dc_gain_slow_db (dB) | | 67.4 / 67.0 | 68.1 / 66.8 | 65.4 / 66.5 |
| gbw_fast_mhz / gbw_slow_mhz (MHz) | | 114 / 38 | 126 / 40 | 106 / 36 |

The schematic gives 78.9 / 76.6 deg of common-mode margin at tt in the same bench. Most of the drop comes from the wiring on the outputs, PB and PBF, and CMC. We cut the ss_n40C_1v62 deck down to its common-mode copies and reran it on the layout before the track change (2026-12-21). It gave 72.9 deg of fast common-mode margin, 80.3 deg with all of the OTA's extracted wiring removed, and 78.8, 76.9 and 75.9 deg with only the caps on OUTP and OUTN, on PB and PBF or on CMC removed.

The common-mode figures of the first layout (55.6, 43.6 and 84.7 deg fast, 67.2, 71.1 and 59.6 deg slow) were not the OTA's own. The bench's copies shared FAST, which ran beside OUTP, and the differential copies' current injection reached the common-mode copies through it (failure note on the shared FAST line).

### Settling in the detector

The drawn OTA replaces the schematic in the detector's benches through a `[[cell]]` table for "ota" with `layout = "build/layout/{cell}.gds"` and `parasitics = "c"`, beside the one for int_caps. In a copy of `signoff/skewdet.toml` with that table, `signoff sim COPY int_step` and `signoff sim COPY ota_loop` at each corner (2026-12-21) gave the figures below. The schematic row is `signoff sim signoff/skewdet.toml int_step` on the same day, with int_caps drawn in both.

| Figure | Limit | tt | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| int_step.settle_ns, OTA drawn (ns) | at most 80 | 61.7 | 55.4 | 70.0 |
| int_step.settle_ns, OTA schematic (ns) | at most 80 | 55.2 | 49.8 | 61.8 |
| int_step.settle_ns, first layout with the long input tracks (ns) | at most 80 | 67.6 | 59.9 | 97.5 |
| ota_loop, least of the four margins, OTA drawn (deg) | at least 60 | 73.4 | 73.8 | 74.3 |

The drawn OTA settles 5.6 to 8.2 ns later than its schematic. We removed groups of the extracted caps in a copy of the tt deck and found 3.3 ns in the 6.7 fF that Magic extracts between the plates of each Miller cap beside the MIM device, 2.2 ns in the wiring on INP and INN, which lies mostly inside the pair's PCells, and 2.0 ns in the extracted devices themselves (their fingers and junction areas), with no wiring at all. Magic finds 6.2 fF of it on a bare 8 by 8 um MIM PCell, and the kit's MIM model has only an area term, so the extracted Miller cap is about 5% larger than the 128 fF of the schematic. As with the feedback caps of int_caps, we have not checked how much of this fringe the model already holds. Why the first layout was slower, and the slow tail at ff_125C_1v98, is in the failure note on the input wiring.

